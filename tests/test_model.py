# ------------------------------------------------------------------------------
# test_model.py: known answers of the error model
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import photocount_model as model  # noqa: E402

PACKET = 540e-15
C_INT, C_HOLD = 4.5e-12, 2.0e-12
STEP = PACKET / 64 / (C_INT + C_HOLD)


def ideal(**changes):
    params = model.Parameters(packet=PACKET, packet_slope=0.0, c_int=C_INT, c_hold=C_HOLD, vth=0.40,
                              taps=0.29 + STEP * np.arange(208))
    for name, value in changes.items():
        setattr(params, name, value)
    return params


def test_ideal_code_is_the_input_in_64ths_of_a_packet():
    codes = model.convert(ideal(), 500e-9)
    assert codes[1] == pytest.approx(64 * 500e-9 * 50e-6 / PACKET, abs=1)
    assert model.convert(ideal(), 0.0)[1] == 0


def test_inl_is_a_magnitude_for_either_sign():
    currents = np.linspace(0, 1, 11)
    bowed_up = 1000 * currents + 10 * currents * (1 - currents)
    bowed_down = 1000 * currents - 10 * currents * (1 - currents)
    assert model.inl_pct(currents, bowed_up) > 0
    assert model.inl_pct(currents, bowed_up) == pytest.approx(model.inl_pct(currents, bowed_down), rel=0.01)
    assert model.inl_pct(currents, 1000 * currents) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        model.inl_pct(currents[:2], bowed_up[:2])


def test_packet_slope_bends_the_curve_whatever_its_sign():
    flat = model.figures(ideal(), points=11)["inl_pct"]
    falling = model.figures(ideal(packet_slope=-0.07), points=11)["inl_pct"]
    rising = model.figures(ideal(packet_slope=0.07), points=11)["inl_pct"]
    assert flat < 0.02
    assert falling > 3 * flat and rising > 3 * flat


def test_dnl_counts_one_wide_or_narrow_step_in_lsb():
    taps = 0.29 + STEP * np.arange(208)
    wide, narrow = taps.copy(), taps.copy()
    wide[101:] += 0.3 * STEP
    narrow[101:] -= 0.3 * STEP
    assert model.step_dnl_lsb(ideal()) == pytest.approx(0, abs=1e-9)
    assert model.step_dnl_lsb(ideal(taps=wide)) == pytest.approx(0.3, rel=0.01)
    assert model.step_dnl_lsb(ideal(taps=narrow)) == pytest.approx(0.3, rel=0.01)
    assert model.dnl_lsb(ideal(taps=wide)) >= 0.29


def test_ratio_error_of_one_percent_is_a_seam_of_064_lsb():
    assert model.seam_lsb(ideal()) == pytest.approx(0, abs=1e-9)
    assert model.seam_lsb(ideal(packet=1.01 * PACKET)) == pytest.approx(0.64, rel=1e-6)
    assert model.seam_lsb(ideal(packet=0.99 * PACKET)) == pytest.approx(-0.64, rel=1e-6)
    assert model.sweep_dnl_lsb(ideal()) == pytest.approx(0, abs=0.01)
    assert model.dnl_lsb(ideal(packet=1.01 * PACKET)) == pytest.approx(0.64, abs=0.02)
    assert model.dnl_lsb(ideal(packet=0.99 * PACKET)) == pytest.approx(0.64, abs=0.02)
    assert model.dnl_lsb(ideal(packet=1.07 * PACKET)) > 4


def test_dynamic_range_of_the_quantization_floor():
    step_e = STEP * (C_INT + C_HOLD) / model.ELECTRON
    expected = 20 * math.log10(100e-12 / model.ELECTRON / (step_e / math.sqrt(6)))
    assert model.dynamic_range_db(ideal()) == pytest.approx(expected, rel=1e-9)
    assert model.dynamic_range_db(ideal(noise_e=8000)) < expected


def test_kicks_of_a_read_land_on_int_as_a_code_offset():
    plain = model.convert(ideal(), 500e-9)[1]
    kick = 20e-6
    lsb_charge = PACKET / 64
    expected = C_HOLD * 36 * kick / lsb_charge
    raised = model.convert(ideal(kick_high=kick, kick_low=kick), 500e-9)[1]
    lowered = model.convert(ideal(kick_high=-kick, kick_low=-kick), 500e-9)[1]
    assert raised - plain == pytest.approx(-expected, abs=1.5)
    assert lowered - plain == pytest.approx(expected, abs=1.5)


def test_carried_kick_follows_the_36_evaluations():
    params = ideal(kick_high=20e-6, kick_low=20e-6)
    for hold in (0.25, params.taps[100] + STEP / 2, 0.60):
        for read in (model.residue(params, hold), model.residue_place(params, hold)):
            assert read.hold - hold == pytest.approx(36 * 20e-6)

    # Whole packets a conversion keep HOLD's place from conversion to
    # conversion, so unquantized residues show the offset below one code.
    current = 40 * PACKET / 50e-6
    kick = 30e-6
    expected = C_HOLD * 36 * kick / (PACKET / 64)
    plain = model.convert(ideal(), current, read=model.residue_place)[1]
    raised = model.convert(ideal(kick_high=kick, kick_low=kick), current, read=model.residue_place)[1]
    assert raised - plain == pytest.approx(-expected, rel=0.05)


def test_read_counts_taps_below_hold_with_its_kicks():
    params = ideal()
    hold = params.taps[100] + STEP / 2
    read = model.residue(params, hold)
    assert (read.residue, read.outside) == (101, False)
    assert read.hold == pytest.approx(hold)
    pushed = ideal(kick_high=STEP / 4, kick_low=-STEP / 8)
    read = model.residue(pushed, hold)
    highs = sum(read.decisions)
    assert read.residue > 101
    assert read.hold == pytest.approx(hold + highs * STEP / 4 - (36 - highs) * STEP / 8)


def test_hold_at_a_known_tap_gives_its_residue():
    params = ideal()
    read = model.residue(params, params.taps[100] + STEP / 2)
    assert read.taps[:4] == (128, 64, 96, 112)
    assert read.taps[4:] == tuple(range(88, 120))
    assert read.residue == 101
    for known in range(1, 208):
        hold = params.taps[known - 1] + STEP / 2
        read = model.residue(params, hold)
        assert read.residue == known == np.count_nonzero(params.taps < hold)
        assert not read.outside


def test_coarse_decision_wrong_by_a_few_taps_is_taken_up_by_the_window():
    params = ideal()
    hold = params.taps[97] + STEP / 2
    right = model.residue(params, hold)
    wrong = model.residue(params, hold, coarse_offset=3 * STEP)
    assert right.taps[4] == 88 and wrong.taps[4] == 72
    assert right.residue == wrong.residue == 98
    assert not wrong.outside
    for known in range(1, 208):
        hold = params.taps[known - 1] + STEP / 2
        for error in range(-7, 8):
            read = model.residue(params, hold, coarse_offset=error * STEP)
            assert (read.residue, read.outside) == (known, False)


def test_hold_outside_the_window_is_flagged():
    params = ideal()
    above = model.residue(params, params.taps[109] + STEP / 2, coarse_offset=14 * STEP)
    assert above.taps[4] == 72
    assert (above.residue, above.outside) == (104, True)
    below = model.residue(params, params.taps[84] + STEP / 2, coarse_offset=-12 * STEP)
    assert (below.residue, below.outside) == (88, True)
    bottom = model.residue(params, params.taps[0] - STEP / 2)
    top = model.residue(params, params.taps[-1] + STEP / 2)
    assert (bottom.residue, bottom.outside) == (0, True)
    assert (top.residue, top.outside) == (208, True)


def test_every_read_makes_36_evaluations():
    params = ideal()
    assert model.EVALUATIONS == 36
    for hold in np.linspace(params.taps[0] - 0.01, params.taps[-1] + 0.01, 301):
        for read in (model.residue(params, hold), model.residue_place(params, hold)):
            assert len(read.taps) == len(read.decisions) == 36
            assert read.taps[0] == 128
            assert all(tap % 16 == 0 and 16 <= tap <= 192 for tap in read.taps[:4])
            assert np.all(np.diff(read.taps[4:]) == 1)
    top = model.residue(params, params.taps[-1] + STEP / 2)
    assert top.taps[:4] == (128, 192, 192, 192)
    assert top.taps[4:] == tuple(range(176, 208))


def test_count_range_of_each_mode():
    assert model.MODES == {0: 250, 1: 125, 2: 500, 3: 250}
    for clocks in set(model.MODES.values()):
        idle = model.run(ideal(), 0.0, clocks=clocks)[1]
        assert (idle.code, idle.count, idle.ovr) == (0, 0, False)
        full = model.run(ideal(), 2e-6, clocks=clocks)[1]
        assert full.count < clocks and not full.ovr
        assert full.code == pytest.approx(64 * 2e-6 * clocks * 200e-9 / PACKET, abs=1)
        over = model.run(ideal(), 3e-6, clocks=clocks)[1]
        assert over.count == clocks and over.ovr
        assert over.code < 2 ** 15


def test_mode_figures_scale_with_the_conversion_time():
    found = model.figures(ideal(), points=11)
    for name in ("inl_pct", "dr_db"):
        for mode in ("_25us", "_100us"):
            assert name + mode in found
    assert found["inl_pct_25us"] < 0.05 and found["inl_pct_100us"] < 0.05
    assert found["dr_db_100us"] - found["dr_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert found["dr_db"] - found["dr_db_25us"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert found["ovr_codes"] == 0
    noisy = ideal(noise_e=8000, noise_by_clocks={125: 7000, 500: 10000})
    assert model.dynamic_range_db(noisy, 125) < model.dynamic_range_db(ideal(), 125)
    assert model.figures(noisy, points=11)["noise_e_100us"] == 10000


def test_injection_efficiency_scales_the_code():
    lossy = ideal(efficiency=((10e-9, 2e-6), (0.98, 0.98)))
    assert model.convert(lossy, 1e-6)[1] == pytest.approx(0.98 * model.convert(ideal(), 1e-6)[1], abs=2)
    bent = ideal(efficiency=((10e-9, 2e-6), (0.96, 1.0)))
    assert model.figures(bent, points=11)["inl_pct"] > 3 * model.figures(ideal(), points=11)["inl_pct"]


def test_decision_offset_moves_int_not_the_code():
    shifted = ideal(decision_offset=20e-3)
    assert model.convert(shifted, 500e-9)[1] == pytest.approx(model.convert(ideal(), 500e-9)[1], abs=1)

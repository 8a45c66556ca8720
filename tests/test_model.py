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
    expected = C_HOLD * 208 * kick / lsb_charge
    raised = model.convert(ideal(kick_high=kick, kick_low=kick), 500e-9)[1]
    lowered = model.convert(ideal(kick_high=-kick, kick_low=-kick), 500e-9)[1]
    assert raised - plain == pytest.approx(-expected, abs=1.5)
    assert lowered - plain == pytest.approx(expected, abs=1.5)


def test_read_counts_taps_below_hold_with_its_kicks():
    params = ideal()
    hold = params.taps[100] + STEP / 2
    assert model.residue(params, hold) == (101, pytest.approx(hold))
    pushed = ideal(kick_high=STEP / 4, kick_low=-STEP / 8)
    count, after = model.residue(pushed, hold)
    assert count > 101
    assert after == pytest.approx(hold + count * STEP / 4 - (208 - count) * STEP / 8)


def test_injection_efficiency_scales_the_code():
    lossy = ideal(efficiency=((10e-9, 2e-6), (0.98, 0.98)))
    assert model.convert(lossy, 1e-6)[1] == pytest.approx(0.98 * model.convert(ideal(), 1e-6)[1], abs=2)
    bent = ideal(efficiency=((10e-9, 2e-6), (0.96, 1.0)))
    assert model.figures(bent, points=11)["inl_pct"] > 3 * model.figures(ideal(), points=11)["inl_pct"]


def test_decision_offset_moves_int_not_the_code():
    shifted = ideal(decision_offset=20e-3)
    assert model.convert(shifted, 500e-9)[1] == pytest.approx(model.convert(ideal(), 500e-9)[1], abs=1)

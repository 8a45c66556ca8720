# ------------------------------------------------------------------------------
# test_measure.py: known answers of the waveform measurements
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import (MeasureError, agreement_pct, bits_to_code, crossings, error_pct, group_reads,  # noqa: E402
                     int_packets, mean_over, pattern_window, read_table, residue_error, selected_taps, window_residue,
                     wrong_decisions)


def test_crossings_find_each_edge_and_direction():
    time = np.linspace(0, 0.99e-6, 991)
    clock = np.where((time % 200e-9) < 100e-9, 1.8, 0.0)
    rising = crossings(time, clock, 0.9)
    falling = crossings(time, clock, 0.9, rising=False)
    assert np.allclose(rising, [200e-9, 400e-9, 600e-9, 800e-9], atol=1e-9)
    assert np.allclose(falling, [100e-9, 300e-9, 500e-9, 700e-9, 900e-9], atol=1e-9)


def test_code_is_signed_and_most_significant_first():
    assert bits_to_code([0] * 15 + [1]) == 1
    assert bits_to_code([1] + [0] * 15) == -32768
    assert bits_to_code([0, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1]) == 2963
    with pytest.raises(MeasureError):
        bits_to_code([1] * 15)


def test_error_sign_and_scale():
    packet = 540e-15
    assert error_pct(2963, 25e-12, packet) == pytest.approx(100 * (2963 / (64 * 25e-12 / packet) - 1))
    assert error_pct(3000, 25e-12, packet) > 0
    assert error_pct(2900, 25e-12, packet) < 0
    assert error_pct(2963 * 2, 50e-12, packet) == pytest.approx(error_pct(2963, 25e-12, packet))
    with pytest.raises(MeasureError):
        error_pct(2963, 25e-12, 0)


def test_residue_error_removes_a_common_offset_only():
    taps = [0.29 + 1.2e-3 * np.arange(208)] * 3
    holds = [0.29 + 1.2e-3 * value for value in (40.0, 100.0, 150.0)]
    exact = [40, 100, 150]
    shifted = [value + 3 for value in exact]
    assert residue_error(exact, holds, taps)[0] == pytest.approx(0, abs=1e-6)
    assert residue_error(shifted, holds, taps)[0] == pytest.approx(0, abs=1e-6)
    assert residue_error([40, 103, 150], holds, taps)[0] == pytest.approx(2, abs=1e-6)
    halved = [20, 50, 75]
    assert residue_error(halved, holds, taps)[0] > 20
    assert residue_error(list(reversed(halved)), list(reversed(holds)), taps)[0] > 20


def test_residue_error_rejects_mismatched_or_falling_taps():
    taps = [0.29 + 1.2e-3 * np.arange(208)]
    with pytest.raises(MeasureError):
        residue_error([1, 2], [0.3], taps)
    with pytest.raises(MeasureError):
        residue_error([1], [0.3], [taps[0][::-1]])


def test_table_must_be_whole(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) qref\n 0 1 2\n 1 3 4\n")
    assert list(read_table(good, ["time", "v(a)"])["v(a)"]) == [1, 3]
    with pytest.raises(MeasureError):
        read_table(good, ["time", "v(b)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1 x\n")
    with pytest.raises(MeasureError):
        read_table(garbled, ["time", "v(a)"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.dat", ["time"])


def test_packets_from_int_steps_and_photocharge():
    capacitance, packet, photo = 4.6e-12, 552e-15, 100e-15
    transfers = np.array([0, 1, 0, 0, 1, 1, 0, 1], dtype=bool)
    steps = (packet * transfers - photo) / capacitance
    volts = np.concatenate([[0.4], 0.4 + np.cumsum(steps)])
    charge = photo * np.arange(len(volts))
    found, each = int_packets(volts, charge, transfers)
    assert found == pytest.approx(packet, rel=1e-9)
    assert np.allclose(each[~transfers], 0, atol=1e-20)
    assert int_packets(volts, 2 * charge, transfers)[0] == pytest.approx(2 * packet, rel=1e-9)
    with pytest.raises(MeasureError):
        int_packets(volts, charge, transfers[:-1])


def test_wrong_decisions_beyond_the_margin_of_either_sign():
    overdrive = np.array([0.05, -0.05, 0.02, -0.02, 0.005, -0.005])
    right = overdrive > 0
    assert wrong_decisions(overdrive, right, 0.01)[0] == 0
    count, found = wrong_decisions(overdrive, ~right, 0.01)
    assert count == 4
    assert sorted(found) == [-0.05, -0.02, 0.02, 0.05]
    assert wrong_decisions(overdrive, np.ones(6, dtype=bool), 0.01)[0] == 2
    assert wrong_decisions(overdrive, np.zeros(6, dtype=bool), 0.01)[0] == 2
    assert wrong_decisions(overdrive, ~right, 0.03)[0] == 2


def test_wrong_decisions_need_one_finite_input_each():
    with pytest.raises(MeasureError):
        wrong_decisions([0.1, 0.2], [True], 0.01)
    with pytest.raises(MeasureError):
        wrong_decisions([], [], 0.01)
    with pytest.raises(MeasureError):
        wrong_decisions([np.nan], [True], 0.01)


def test_reads_are_whole_runs_of_evaluations():
    period = 200e-9
    first = 1e-6 + period * np.arange(208)
    second = 60e-6 + period * np.arange(208)
    cut = 110e-6 + period * np.arange(50)
    reads = group_reads(np.concatenate([first, second, cut]), period, 208)
    assert len(reads) == 2
    assert reads[1][0] == pytest.approx(60e-6)
    assert group_reads([], period, 208) == []
    with pytest.raises(MeasureError):
        group_reads(np.concatenate([first[:207], second]), period, 208)


def test_agreement_is_a_magnitude_of_either_sign():
    assert agreement_pct(2880, 2859) == pytest.approx(100 * 21 / 2859)
    assert agreement_pct(2838, 2859) == pytest.approx(100 * 21 / 2859)
    assert agreement_pct(2859, 2859) == 0
    assert agreement_pct(2900, 2000) > agreement_pct(2900, 2859)


def test_agreement_needs_both_codes():
    for model_code, converter_code in [(None, 2859), (2859, None), ("2,859", 2859), (float("nan"), 2859),
                                       (2859, 0), (2859, -12)]:
        with pytest.raises(MeasureError):
            agreement_pct(model_code, converter_code)


def modulator_int(clocks, photo=5.0, packet=7.0, threshold=0.0):
    """INT of a first-order modulator in charge units, a packet when it falls below threshold."""
    level, levels = -2.0, []
    for _ in range(clocks):
        levels.append(level)
        level += -photo + (packet if level < threshold else 0.0)
    return np.array(levels)


def test_pattern_window_closes_whole_periods():
    # Five units of photocharge a clock against packets of seven repeat every seven clocks
    levels = modulator_int(60)
    end = pattern_window(levels, 20)
    assert end % 7 == 0 and end >= 20
    assert levels[end] == pytest.approx(levels[0])
    assert pattern_window(levels[3:], 20) % 7 == 0


def test_pattern_window_needs_enough_clocks():
    with pytest.raises(MeasureError):
        pattern_window(modulator_int(10), 10)
    with pytest.raises(MeasureError):
        pattern_window(np.array([0.1, np.nan, 0.2, 0.3]), 1)


def test_mean_over_a_window_and_its_limits():
    time = np.linspace(0, 1e-6, 101)
    ramp = 3e-6 * time / 1e-6
    assert mean_over(time, ramp, 0.2e-6, 0.6e-6) == pytest.approx(1.2e-6)
    step = np.where(time < 0.5e-6, 1.0, 3.0)
    assert mean_over(time, step, 0.3e-6, 0.7e-6) == pytest.approx(2.0, rel=0.03)
    with pytest.raises(MeasureError):
        mean_over(time, ramp, 0.6e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        mean_over(time, ramp, 0.5e-6, 1.2e-6)


def test_coarse_fine_reads_group_by_their_gaps():
    period = 200e-9
    clocks = np.array([2, 6, 10, 14] + list(range(20, 52)))
    first, second = clocks * period, (clocks + 250) * period
    reads = group_reads(np.concatenate([first, second, second[:10] + 50e-6]), period, 36, gap=10)
    assert len(reads) == 2 and reads[1][0] == pytest.approx(252 * period)
    with pytest.raises(MeasureError):
        group_reads(np.concatenate([first[:35], second]), period, 36, gap=10)


def test_selected_taps_from_one_hot_lines():
    coarse = np.zeros((13, 3), dtype=bool)
    fine = np.zeros((16, 3), dtype=bool)
    coarse[[8, 0, 12], [0, 1, 2]] = True
    fine[[0, 5, 15], [0, 1, 2]] = True
    assert list(selected_taps(coarse, fine)) == [128, 5, 207]
    fine[3, 1] = True
    with pytest.raises(MeasureError):
        selected_taps(coarse, fine)


def test_window_residue_counts_from_its_first_tap():
    taps = np.arange(40, 72)
    assert window_residue(taps, taps < 57) == (57, False)
    assert window_residue(taps, taps < 41) == (41, False)
    assert window_residue(taps, taps < 30) == (40, True)
    assert window_residue(taps, taps < 90) == (72, True)
    with pytest.raises(MeasureError):
        window_residue(np.array([40, 41, 43]), [True, True, False])
    with pytest.raises(MeasureError):
        window_residue(taps, [True])

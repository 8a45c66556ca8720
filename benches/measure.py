# ------------------------------------------------------------------------------
# measure.py: waveform measurements of the converter benches
# ------------------------------------------------------------------------------
"""Edges, per-clock charges and residue reads from sampled waveforms."""


import numpy as np


class MeasureError(Exception):
    """A waveform does not hold what the measurement needs."""


def read_table(path, names):
    """Columns of a wrdata file (single scale, with vector names) as arrays."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    found = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, when):
    """The signal at the given times."""
    when = np.asarray(when, dtype=float)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the run")
    return np.interp(when, time, signal)


def bits_to_code(bits):
    """A signed 16-bit code from its bits, most significant first."""
    if len(bits) != 16:
        raise MeasureError(f"a code has 16 bits, not {len(bits)}")
    value = 0
    for bit in bits:
        value = 2 * value + int(bit)
    return value - 65536 if value >= 32768 else value


def int_packets(int_volts, photo_charge, transfers):
    """Average packet, and each clock's charge into INT, from INT's own steps.

    int_volts and photo_charge are INT and the cumulative photocharge at the
    same instant of successive clocks, and transfers[k] tells whether a
    packet landed in clock k. The quiet clocks give C_INT as photocharge over
    droop, and each clock's charge is C_INT times its step plus its
    photocharge.
    """
    step = np.diff(np.asarray(int_volts, dtype=float))
    photo = np.diff(np.asarray(photo_charge, dtype=float))
    transfers = np.asarray(transfers, dtype=bool)
    if len(transfers) != len(step) or len(photo) != len(step):
        raise MeasureError("one transfer flag and one photocharge a clock are needed")
    quiet = ~transfers & (step < 0)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(transfers) < 2:
        raise MeasureError("too few clocks with and without a packet to size it")
    capacitance = float(np.median(-photo[quiet] / step[quiet]))
    charge = capacitance * step + photo
    return float(np.mean(charge[transfers])), charge


def wrong_decisions(overdrive, decided, margin):
    """Decisions whose sign disagrees with their simulated input by more than margin.

    overdrive: the comparator's input difference at each decision, positive
    where the decision should be high. decided: the decisions taken.
    """
    overdrive = np.asarray(overdrive, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if overdrive.shape != decided.shape or overdrive.size == 0 or not np.all(np.isfinite(overdrive)):
        raise MeasureError("each decision needs one finite input difference")
    wrong = (overdrive > margin) & ~decided | (overdrive < -margin) & decided
    return int(np.count_nonzero(wrong)), overdrive[wrong]


def group_reads(times, period, evaluations, gap=1.5):
    """Evaluation times split into whole residue reads of a fixed number of evaluations each.

    A read is a run of evaluations less than gap periods apart. The last run
    may be cut by the end of the simulation and is dropped; any other run of
    another length is an error, because every read makes the same evaluations.
    """
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(times) > gap * period) + 1
    runs = np.split(times, breaks)
    if len(runs[-1]) < evaluations:
        runs = runs[:-1]
    for run in runs:
        if len(run) != evaluations:
            raise MeasureError(f"a read made {len(run)} evaluations, not {evaluations}")
    return runs


def selected_taps(coarse, fine):
    """Tap index 16 c + f of each instant from the one-hot select levels.

    coarse and fine hold one row a select line (13 and 16 rows) and one
    column an instant, as booleans.
    """
    coarse, fine = np.asarray(coarse, dtype=bool), np.asarray(fine, dtype=bool)
    if coarse.ndim != 2 or fine.ndim != 2 or coarse.shape[1] != fine.shape[1]:
        raise MeasureError("the selects need one row a line and one column an instant")
    if np.any(coarse.sum(axis=0) != 1) or np.any(fine.sum(axis=0) != 1):
        raise MeasureError("a select group is not one-hot at an evaluation")
    return fine.shape[0] * np.argmax(coarse, axis=0) + np.argmax(fine, axis=0)


def window_residue(taps, highs):
    """Residue of a window read: its first tap plus the window taps read below HOLD.

    taps are the tap indices of the window's evaluations, which must be
    consecutive, and highs the decisions (HOLD above the tap). Returns the
    residue and whether HOLD lay outside the window (no tap or every tap below
    HOLD).
    """
    taps, highs = np.asarray(taps, dtype=int), np.asarray(highs, dtype=bool)
    if taps.size == 0 or taps.size != highs.size:
        raise MeasureError("a window needs one decision a tap")
    if np.any(np.diff(taps) != 1):
        raise MeasureError(f"the window's taps {taps[0]} .. {taps[-1]} are not consecutive")
    below = int(np.count_nonzero(highs))
    return int(taps[0]) + below, below in (0, taps.size)


def residue_error(reads, holds, taps):
    """Residue reads against the held voltage on the tap scale, in steps.

    reads: residues that the controller summed. holds: the held voltages.
    taps: for each read, the RAMP voltage of each tap as compared. The
    comparator offset is common to every read, so it is taken out.
    """
    if not reads or len(reads) != len(holds) or len(reads) != len(taps):
        raise MeasureError("each residue read needs its held voltage and its taps")
    errors = []
    for read, hold, levels in zip(reads, holds, taps):
        levels = np.asarray(levels, dtype=float)
        slope, offset = np.polyfit(np.arange(len(levels)), levels, 1)
        if not slope > 0:
            raise MeasureError("the taps do not rise")
        errors.append(read - ((hold - offset) / slope + 0.5))
    errors = np.asarray(errors)
    return float(np.max(np.abs(errors - errors.mean()))), errors


def pattern_window(int_volts, shortest):
    """Clocks that close whole periods of the packet pattern.

    int_volts holds INT at the same instant of successive clocks from the
    window's first clock on. The window ends at the clock, at least shortest
    clocks on, whose INT comes nearest its first, so the packets it holds
    balance its photocharge.
    """
    int_volts = np.asarray(int_volts, dtype=float)
    if shortest < 1 or len(int_volts) <= shortest:
        raise MeasureError(f"{len(int_volts)} clocks cannot hold a window of {shortest} or more")
    if not np.all(np.isfinite(int_volts)):
        raise MeasureError("INT is not finite in every clock")
    distance = np.abs(int_volts[shortest:] - int_volts[0])
    return shortest + int(np.argmin(distance))


def mean_over(time, signal, begin, end):
    """Time average of a sampled signal between two instants, by the trapezoid rule."""
    if not end > begin:
        raise MeasureError("a window must end after it begins")
    if begin < time[0] or end > time[-1]:
        raise MeasureError("the window lies outside the run")
    inside = (time > begin) & (time < end)
    times = np.concatenate([[begin], time[inside], [end]])
    values = np.concatenate([[np.interp(begin, time, signal)], signal[inside], [np.interp(end, time, signal)]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - begin))


def error_pct(code, charge, packet):
    """Code against the input charge counted in 64ths of the packet."""
    if not packet > 0 or not charge > 0:
        raise MeasureError("the packet and the input charge must be positive")
    ideal = 64 * charge / packet
    return 100 * (code - ideal) / ideal


def agreement_pct(model_code, converter_code):
    """Difference of the model's code from the converter's, in percent of the converter's, as a magnitude."""
    try:
        model_code, converter_code = float(model_code), float(converter_code)
    except (TypeError, ValueError):
        raise MeasureError(f"codes {model_code!r} and {converter_code!r} are not numbers") from None
    if not (np.isfinite(model_code) and np.isfinite(converter_code)) or converter_code <= 0:
        raise MeasureError(f"codes {model_code} and {converter_code} cannot be compared")
    return abs(model_code - converter_code) / converter_code * 100

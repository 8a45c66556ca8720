# ------------------------------------------------------------------------------
# photocount_model.py: behavioural error and noise model of the converter
# ------------------------------------------------------------------------------
"""Clock-by-clock charge balance of the modulator, and its figures.

INT moves by -I T / C in a clock and by Q(v) / C when a packet lands, where
C is C_INT, or C_INT + C_HOLD in the clock that samples. The packet follows
INT to first order, Q(v) = Q_P (1 + slope (v - VTH)). A residue is the
number of taps below HOLD, and a code is 64 N + r(start) - r(end).

A residue step holds the tap step times C_INT + C_HOLD in charge, so a
packet that differs from 64 of them by a ratio error e makes the code jump
by 64 e at every count step. That seam is printed, and the fine-step DNL is
taken from the transfer over a fine sweep with unquantized residues.
"""

import dataclasses
import math

import numpy as np

ELECTRON = 1.602176634e-19
PERIOD = 200e-9
CLOCKS = 250
FULL_SCALE = 2e-6
LOW_END = 10e-9


@dataclasses.dataclass
class Parameters:
    packet: float                  # C, at INT = VTH
    packet_slope: float            # 1/V, relative change of the packet with INT
    c_int: float                   # F
    c_hold: float                  # F
    vth: float                     # V
    taps: np.ndarray               # V, as compared
    decision_offset: float = 0.0   # V, input-referred
    residue_offset: float = 0.0    # V, input-referred
    efficiency: float = 1.0        # injected over photocurrent
    noise_e: float = 0.0           # readout and front-end noise of a code, e- rms


def residue(params, hold):
    return int(np.count_nonzero(params.taps < hold - params.residue_offset))


def residue_place(params, hold):
    """HOLD's place on the tap ladder in steps, unquantized, for the fine transfer."""
    return float(np.interp(hold - params.residue_offset, params.taps, np.arange(len(params.taps))))


def convert(params, current, conversions=3, read=residue):
    """Codes of successive conversions from a start with INT and HOLD at VTH."""
    v = params.vth
    hold = v
    start = read(params, hold)
    pkt = False
    codes = []
    for _ in range(conversions):
        count = 0
        for clock in range(CLOCKS):
            sampling = clock == CLOCKS - 1
            if sampling:
                v = (params.c_int * v + params.c_hold * hold) / (params.c_int + params.c_hold)
            node = params.c_int + (params.c_hold if sampling else 0.0)
            decision = v < params.vth + params.decision_offset
            v -= params.efficiency * current * PERIOD / 2 / node
            pkt = decision
            if pkt:
                v += params.packet * (1 + params.packet_slope * (v - params.vth)) / node
                count += 1
            v -= params.efficiency * current * PERIOD / 2 / node
        hold = v
        end = read(params, hold)
        codes.append(64 * count + start - end)
        start = end
    return codes


def transfer(params, currents):
    """Code of the second conversion at each input current."""
    return np.array([convert(params, current)[1] for current in currents], dtype=float)


def inl_pct(currents, codes):
    """Largest absolute deviation from the best-fit line, in percent of full scale."""
    currents = np.asarray(currents, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(currents) < 3 or len(currents) != len(codes):
        raise ValueError("a transfer curve needs three points or more")
    slope, offset = np.polyfit(currents, codes, 1)
    span = slope * currents.max() + offset
    if not span > 0:
        raise ValueError("the transfer curve does not rise")
    return float(100 * np.max(np.abs(codes - (slope * currents + offset))) / span)


def seam_lsb(params):
    """Code jump at every count step, 64 times the ratio error of a packet against 64 residue steps."""
    step = float(np.mean(np.diff(params.taps)))
    return 64 * (params.packet / (64 * step * (params.c_int + params.c_hold)) - 1)


def sweep_dnl_lsb(params, centre=1e-6, count_steps=4, points=4):
    """Largest deviation of the code's rise over one LSB of input from one LSB.

    The input is swept in 1/points of an LSB across count_steps count steps,
    with unquantized residues, so every seam between the count and the
    residue scale shows as a jump.
    """
    lsb = params.packet / 64 / (CLOCKS * PERIOD)
    currents = centre + lsb / points * np.arange(64 * count_steps * points + points)
    codes = np.array([convert(params, current, 1, residue_place)[0] for current in currents])
    gain = np.polyfit(currents, codes, 1)[0]
    if not gain > 0:
        raise ValueError("the fine transfer does not rise")
    rise = (codes[points:] - codes[:-points]) / (gain * lsb)
    return float(np.max(np.abs(rise - 1)))


def step_dnl_lsb(params):
    """Largest deviation of one tap step from the mean step, in steps."""
    steps = np.diff(params.taps)
    return float(np.max(np.abs(steps / steps.mean() - 1)))


def dnl_lsb(params):
    """Fine-step DNL in LSB: the seam from the fine transfer, or the widest or narrowest tap."""
    return max(sweep_dnl_lsb(params), step_dnl_lsb(params))


def dynamic_range_db(params):
    """Full-scale charge over the noise of a code, with the quantization of two readings."""
    step = float(np.mean(np.diff(params.taps))) * (params.c_int + params.c_hold) / ELECTRON
    floor = math.sqrt(params.noise_e ** 2 + step ** 2 / 6)
    return 20 * math.log10(FULL_SCALE * CLOCKS * PERIOD / ELECTRON / floor)


def figures(params, points=41):
    currents = np.linspace(LOW_END, FULL_SCALE, points)
    return {
        "inl_pct": inl_pct(currents, transfer(params, currents)),
        "dnl_lsb": dnl_lsb(params),
        "seam_lsb": seam_lsb(params),
        "dr_db": dynamic_range_db(params),
    }

# ------------------------------------------------------------------------------
# photocount_model.py: behavioural error and noise model of the converter
# ------------------------------------------------------------------------------
"""Clock-by-clock charge balance of the modulator, and its figures.

INT moves by -I T / C in a clock and by Q(v) / C when a packet lands, where
C is C_INT, or C_INT + C_HOLD in the clock that samples. The packet follows
INT to first order, Q(v) = Q_P (1 + slope (v - VTH)). A residue is the
number of taps below HOLD, and a code is 64 N + r(start) - r(end).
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


def convert(params, current, conversions=3):
    """Codes of successive conversions from a start with INT and HOLD at VTH."""
    v = params.vth
    hold = v
    start = residue(params, hold)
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
        end = residue(params, hold)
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


def dnl_lsb(params):
    """Largest absolute deviation of a fine step from a 64th of the packet, in LSB.

    A residue step is worth its tap step on INT plus HOLD, in charge.
    """
    steps = np.diff(params.taps) * (params.c_int + params.c_hold)
    return float(np.max(np.abs(steps * 64 / params.packet - 1)))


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
        "dr_db": dynamic_range_db(params),
    }

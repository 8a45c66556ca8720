# ------------------------------------------------------------------------------
# photocount_model.py: behavioural error and noise model of the converter
# ------------------------------------------------------------------------------
"""Clock-by-clock charge balance of the modulator, and its figures.

INT moves by -e(I) I T / C in a clock and by Q(v) / C when a packet lands,
where C is C_INT, or C_INT + C_HOLD in the clock that samples, and e(I) is
the front end's injection efficiency. The packet follows INT to first order,
Q(v) = Q_P (1 + slope (v - VTH)), with v at the end of the packet's own
step, where the transfer stops. A packet is requested when INT is below
VTH less the decision comparator's offset. A residue is the number of taps
that the residue comparator finds below HOLD, one tap a clock, each decision
leaving its kick on HOLD, and HOLD carries the kicks of its read into INT at
the next sample. A code is 64 N + r(start) - r(end).

A residue step holds the tap step times C_INT + C_HOLD in charge, so a
packet that differs from 64 of them by a ratio error e makes the code jump
by 64 e at every count step. That seam is printed, and the fine-step DNL is
taken from the transfer over a fine sweep with unquantized residues.

Left out, each with the figure that bounds it:

- Comparator noise and kT/C. They enter the noise of a code (noise_e), not
  its mean. The estimate at 10 nA is about 8,000 e- against 39,000 e- in one
  LSB at full scale.
- Packet spread from clock to clock. Packets taken from INT's steps in a
  whole-converter run spread by 0.24 % sd, which averages over the 180
  packets of a full-scale conversion.
- RAMP settling and the back-to-back packet. Both are rows of their own
  benches (ramp_settling, packet_back_to_back), at most 0.46 steps and 0.52 %
  in the last sign-off run, and both repeat in every conversion.
- Leakage of INT and HOLD. The photodiode's 350 MOhm shunt at the 15 mV
  held across it is 43 pA, 0.4 % of the 10 nA low end.
- The decision comparator's kick on INT, below 300 uV (decision_kickback),
  lands before the packet and moves no charge through the loop.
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
    decision_offset: float = 0.0   # V, INT below VTH at which a packet is requested
    residue_offset: float = 0.0    # V, HOLD above a tap at which it reads high
    kick_high: float = 0.0         # V on HOLD after a decision that reads high
    kick_low: float = 0.0          # V on HOLD after a decision that reads low
    efficiency: tuple = ((0.0,), (1.0,))  # injected over photocurrent, against current
    noise_e: float = 0.0           # readout and front-end noise of a code, e- rms

    def injected(self, current):
        currents, values = self.efficiency
        return float(np.interp(current, currents, values)) * current


def residue(params, hold):
    """Taps read below HOLD one a clock, and HOLD after the kicks of the read."""
    count = 0
    for tap in params.taps:
        high = tap < hold - params.residue_offset
        count += int(high)
        hold += params.kick_high if high else params.kick_low
    return count, hold


def residue_place(params, hold):
    """HOLD's place on the tap ladder in steps, unquantized, for the fine transfer.

    Every decision before the crossing reads high, so tap t is compared with
    HOLD plus t kicks.
    """
    ladder = params.taps - params.kick_high * np.arange(len(params.taps))
    place = float(np.interp(hold - params.residue_offset, ladder, np.arange(len(ladder))))
    return place, hold + place * params.kick_high + (len(ladder) - place) * params.kick_low


def packet_charge(params, v, node):
    """Packet landing on a node that starts at v and rises while it lands.

    The transfer stops where the cascode's stop level, which follows INT,
    meets the plate, so the packet is taken at INT after its own step.
    """
    first = params.packet * (1 + params.packet_slope * (v - params.vth))
    return params.packet * (1 + params.packet_slope * (v + first / node - params.vth))


def convert(params, current, conversions=3, read=residue):
    """Codes of successive conversions from a start with INT and HOLD at VTH."""
    v = params.vth
    start, hold = read(params, v)
    injected = params.injected(current)
    codes = []
    for _ in range(conversions):
        count = 0
        for clock in range(CLOCKS):
            sampling = clock == CLOCKS - 1
            if sampling:
                v = (params.c_int * v + params.c_hold * hold) / (params.c_int + params.c_hold)
            node = params.c_int + (params.c_hold if sampling else 0.0)
            pkt = v < params.vth - params.decision_offset
            v -= injected * PERIOD / 2 / node
            if pkt:
                v += packet_charge(params, v, node) / node
                count += 1
            v -= injected * PERIOD / 2 / node
        end, hold = read(params, v)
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

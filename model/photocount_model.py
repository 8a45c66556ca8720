# ------------------------------------------------------------------------------
# photocount_model.py: behavioural error and noise model of the converter
# ------------------------------------------------------------------------------
"""Clock-by-clock charge balance of the modulator, and its figures.

INT moves by -e(I) I T / C in a clock and by Q(v) / C when a packet lands,
where C is C_INT, or C_INT + C_HOLD in the clock that samples, and e(I) is
the front end's injection efficiency. The packet follows INT to first order,
Q(v) = Q_P (1 + slope (v - VTH)), with v at the end of the packet's own
step, where the transfer stops. A packet is requested when INT is below
VTH less the decision comparator's offset. A conversion is 250, 125 or 500
clocks (MODE 0, 1, 2), and a code is 64 N + r(start) - r(end).

A residue is read in 36 evaluations of the residue comparator. Four
successive-approximation decisions on the group boundaries (taps 16k)
find the group g that holds HOLD, and 32 taps from w0 = 16g - 8, clamped
to the string, are read in order. The residue is w0 plus the window taps
read high, and a window read all low or all high flags the code. Every
evaluation is made with the comparator's offset on HOLD as its earlier
kicks left it, and HOLD carries the kicks of its read into INT at the next
sample. The high kicks scale the residue only within the window, which
starts afresh at w0 in every read, so at tt they leave 0.035 LSB of
fine-step DNL against 0.12 LSB for a read of all 208 taps (model, tt
parameters of the extracted cells, packet slope and seam set to zero).

A residue step holds the tap step times C_INT + C_HOLD in charge, so a
packet that differs from 64 of them by a ratio error e makes the code jump
by 64 e at every count step. That seam is printed, and the fine-step DNL is
taken from the transfer over a fine sweep with unquantized residues.

Left out, each with the figure that bounds it:

- Comparator noise and kT/C. They enter the noise of a code (noise_e), not
  its mean. The estimate at 10 nA is about 8,000 e- against 39,000 e- in one
  LSB at full scale. A coarse decision made wrongly by noise is taken up by
  the window, which reaches 8 taps (about 10 mV) beyond its group.
- Packet spread from clock to clock. Packets taken from INT's steps in a
  whole-converter run spread by 0.24 % sd, which averages over the 180
  packets of a full-scale conversion (90 and 350 in the 25 and 100 us
  modes).
- RAMP settling and the back-to-back packet. Both are rows of their own
  benches (ramp_settling, packet_back_to_back), at most 0.46 steps and 0.52 %
  in the last sign-off run, and both repeat in every conversion. A window
  tap is reached in one-tap steps, the case that ramp_settling judges. A
  coarse decision comes 500 ns after its select, so RAMP's time constant of
  90 to 130 ns leaves about 1.4 taps of its largest jump (64 taps), well
  inside the window's 8.
- The read's timing. It ends in clock 61, before the next sample even in
  the 125-clock mode, so its kicks reach INT at the sample that follows it.
- A change of MODE. Each mode is run on its own from INT at VTH. The
  controller loads a new length only at a conversion boundary, and the
  residue carried across it keeps the charge.
- Leakage of INT and HOLD. The photodiode's 350 MOhm shunt at the 15 mV
  held across it is 43 pA, 0.4 % of the 10 nA low end.
- The decision comparator's kick on INT, below 300 uV (decision_kickback),
  lands before the packet and moves no charge through the loop.
"""

import dataclasses
import math
import typing

import numpy as np

ELECTRON = 1.602176634e-19
PERIOD = 200e-9
CLOCKS = 250
MODES = {0: 250, 1: 125, 2: 500, 3: 250}
FULL_SCALE = 2e-6
LOW_END = 10e-9

# Residue read
TAPS = 208
GROUP = 16
GROUPS = 12
COARSE_BITS = (8, 4, 2, 1)
WINDOW = 32
MARGIN = 8
EVALUATIONS = len(COARSE_BITS) + WINDOW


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
    noise_e: float = 0.0           # readout and front-end noise of a 250-clock code, e- rms
    noise_by_clocks: dict = dataclasses.field(default_factory=dict)  # e- rms of other lengths

    def injected(self, current):
        currents, values = self.efficiency
        return float(np.interp(current, currents, values)) * current

    def noise(self, clocks=CLOCKS):
        return self.noise_by_clocks.get(clocks, self.noise_e)


class Read(typing.NamedTuple):
    residue: float       # taps below HOLD
    hold: float          # V, HOLD after the kicks of the read
    outside: bool        # HOLD outside the window, the code carries OVR
    taps: tuple          # taps evaluated, in order
    decisions: tuple     # RES of each evaluation


class Conversion(typing.NamedTuple):
    code: float
    count: int
    ovr: bool


def coarse(params, hold, offset=0.0):
    """Group boundaries below HOLD by successive approximation, and HOLD after its kicks.

    A trial beyond the last boundary is still evaluated, on tap 192, and
    taken as low, so that every read makes the same evaluations.
    """
    groups, taps, decisions = 0, [], []
    for bit in COARSE_BITS:
        trial = groups + bit
        tap = GROUP * min(trial, GROUPS)
        high = bool(params.taps[tap] < hold - params.residue_offset - offset)
        hold += params.kick_high if high else params.kick_low
        taps.append(tap)
        decisions.append(high)
        if high and trial <= GROUPS:
            groups = trial
    return groups, hold, taps, decisions


def window_start(groups):
    return min(max(GROUP * groups - MARGIN, 0), TAPS - WINDOW)


def residue(params, hold, coarse_offset=0.0):
    """Coarse-fine read of HOLD, each evaluation leaving its kick on HOLD.

    coarse_offset adds to the comparator's offset in the coarse decisions
    alone, as a RAMP still settling from a coarse jump would.
    """
    groups, hold, taps, decisions = coarse(params, hold, coarse_offset)
    first = window_start(groups)
    count = 0
    for tap in range(first, first + WINDOW):
        high = bool(params.taps[tap] < hold - params.residue_offset)
        count += int(high)
        hold += params.kick_high if high else params.kick_low
        taps.append(tap)
        decisions.append(high)
    return Read(first + count, hold, count in (0, WINDOW), tuple(taps), tuple(decisions))


def residue_place(params, hold, coarse_offset=0.0):
    """HOLD's place on the window's taps in steps, unquantized, for the fine transfer.

    Every window decision before the crossing reads high, so window tap j
    is compared with HOLD plus the coarse kicks and j high kicks.
    """
    groups, hold, taps, decisions = coarse(params, hold, coarse_offset)
    first = window_start(groups)
    window = np.arange(first, first + WINDOW)
    ladder = params.taps[window] - params.kick_high * np.arange(WINDOW)
    level = hold - params.residue_offset
    place = float(np.interp(level, ladder, window))
    above = place - first
    after = hold + above * params.kick_high + (WINDOW - above) * params.kick_low
    outside = bool(level <= ladder[0] or level >= ladder[-1])
    decisions += (ladder < level).tolist()
    return Read(place, after, outside, tuple(taps) + tuple(window.tolist()), tuple(decisions))


def packet_charge(params, v, node):
    """Packet landing on a node that starts at v and rises while it lands.

    The transfer stops where the cascode's stop level, which follows INT,
    meets the plate, so the packet is taken at INT after its own step.
    """
    first = params.packet * (1 + params.packet_slope * (v - params.vth))
    return params.packet * (1 + params.packet_slope * (v + first / node - params.vth))


def run(params, current, conversions=3, read=residue, clocks=CLOCKS):
    """Successive conversions from a start with INT and HOLD at VTH, with count and OVR."""
    v = params.vth
    start = read(params, v)
    hold = start.hold
    injected = params.injected(current)
    results = []
    for _ in range(conversions):
        count = 0
        for clock in range(clocks):
            sampling = clock == clocks - 1
            if sampling:
                v = (params.c_int * v + params.c_hold * hold) / (params.c_int + params.c_hold)
            node = params.c_int + (params.c_hold if sampling else 0.0)
            pkt = v < params.vth - params.decision_offset
            v -= injected * PERIOD / 2 / node
            if pkt:
                v += packet_charge(params, v, node) / node
                count += 1
            v -= injected * PERIOD / 2 / node
        end = read(params, v)
        hold = end.hold
        ovr = count == clocks or start.outside or end.outside
        results.append(Conversion(64 * count + start.residue - end.residue, count, ovr))
        start = end
    return results


def convert(params, current, conversions=3, read=residue, clocks=CLOCKS):
    """Codes of successive conversions from a start with INT and HOLD at VTH."""
    return [result.code for result in run(params, current, conversions, read, clocks)]


def sweep(params, currents, clocks=CLOCKS):
    """Code of the second conversion at each input current, and how many of them carry OVR."""
    results = [run(params, current, clocks=clocks)[1] for current in currents]
    return np.array([result.code for result in results], dtype=float), sum(result.ovr for result in results)


def transfer(params, currents, clocks=CLOCKS):
    """Code of the second conversion at each input current."""
    return sweep(params, currents, clocks)[0]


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


def dynamic_range_db(params, clocks=CLOCKS):
    """Full-scale charge over the noise of a code, with the quantization of two readings."""
    step = float(np.mean(np.diff(params.taps))) * (params.c_int + params.c_hold) / ELECTRON
    floor = math.sqrt(params.noise(clocks) ** 2 + step ** 2 / 6)
    return 20 * math.log10(FULL_SCALE * clocks * PERIOD / ELECTRON / floor)


def suffix(clocks):
    """Name suffix of a mode's figures, its conversion time."""
    return f"_{clocks * PERIOD * 1e6:.0f}us"


def figures(params, points=41):
    """Figures of the 250-clock mode under their own names, INL, DR and noise of the others with a suffix."""
    currents = np.linspace(LOW_END, FULL_SCALE, points)
    codes, flagged = sweep(params, currents)
    found = {
        "inl_pct": inl_pct(currents, codes),
        "dnl_lsb": dnl_lsb(params),
        "seam_lsb": seam_lsb(params),
        "dr_db": dynamic_range_db(params),
    }
    for clocks in (MODES[1], MODES[2]):
        codes, more = sweep(params, currents, clocks)
        flagged += more
        found[f"inl_pct{suffix(clocks)}"] = inl_pct(currents, codes)
        found[f"dr_db{suffix(clocks)}"] = dynamic_range_db(params, clocks)
        found[f"noise_e{suffix(clocks)}"] = params.noise(clocks)
    found["ovr_codes"] = flagged
    return found

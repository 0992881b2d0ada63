"""Conversion schedules of the transient testbenches.

A cycle starts when the bench clock rises (sample phase, phi1) and its hold
phase (phi2) starts when the clock falls. The residue of a conversion is held
by the next-stage sampler during the sample phase of the following cycle.
"""

from dataclasses import dataclass

WARMUP_CYCLES = 30
# the default tolerance leaves about 0.2 mV of error in the held residue, which
# takes about four cycles at 1e-4 to decay
TIGHT_LEAD_CYCLES = 6
RESET_CYCLES = 4
EDGE = 200e-12
CODE_SETTLE = 0.5e-9
INPUT_DELAY = 5e-9
INPUT_EDGE = 1e-9
STRETCHED_HOLD = 2e-6
LEVELS = 7
FULL_SCALE = 1.0


def period(mode):
    return 100e-9 if int(mode) == 1 else 400e-9


@dataclass(frozen=True)
class Conversion:
    vin: float
    code: int
    hold: float | None = None
    label: str = ""
    mode: int | None = None


@dataclass(frozen=True)
class Time:
    """A time a * period + b, so one stimulus file serves both modes."""

    cycles: float
    seconds: float = 0.0

    def __add__(self, seconds):
        return Time(self.cycles, self.seconds + seconds)

    def value(self, period_s):
        return self.cycles * period_s + self.seconds

    def spice(self):
        return f"{{{self.cycles:.6g}*per+{self.seconds:.6g}}}"


def ideal_residue(vin, code, vref=1.0):
    return 4.0 * vin - (code - 3) * vref


def thermometer(code):
    return [1 if line < code else 0 for line in range(LEVELS - 1)]


def code_for(vin):
    thresholds = [-5 / 8, -3 / 8, -1 / 8, 1 / 8, 3 / 8, 5 / 8]
    return sum(1 for threshold in thresholds if vin > threshold)


def warmup(vin=0.0, code=3):
    return [Conversion(vin, code, label="warmup") for _ in range(WARMUP_CYCLES)]


def transfer():
    points = []
    for code in range(LEVELS):
        centre = (code - 3) / 4
        for name, vin in (("low", centre - 1 / 8), ("centre", centre), ("high", centre + 1 / 8)):
            points.append(Conversion(vin, code, label=f"k{code}_{name}"))
    # alternate the sign of the residue so that the next-stage capacitor
    # never starts a conversion already charged towards its answer
    positive = [p for p in points if ideal_residue(p.vin, p.code) >= 0]
    negative = [p for p in points if ideal_residue(p.vin, p.code) < 0]
    ordered = []
    while positive or negative:
        if positive:
            ordered.append(positive.pop(0))
        if negative:
            ordered.append(negative.pop(0))

    # full scale straight after the opposite full scale, both ways
    ordered += [
        Conversion(FULL_SCALE, LEVELS - 1, label="k6_full"),
        Conversion(-FULL_SCALE, 0, label="k0_full"),
        Conversion(FULL_SCALE, LEVELS - 1, label="k6_full_again"),
    ]
    return warmup() + ordered


def settle():
    low = Conversion(-FULL_SCALE, 0)
    high = Conversion(FULL_SCALE, LEVELS - 1)
    steps = []

    def convert(source, label, hold=None):
        steps.append(Conversion(source.vin, source.code, hold=hold, label=label))

    for name, step, opposite in (("rise", high, low), ("fall", low, high)):
        # each step after a conversion of the opposite sign and after one of its own sign
        convert(opposite, f"{name}_before")
        convert(step, name)
        convert(step, f"{name}_same")

        # repeats after the same conversion, only the measured hold stretched
        convert(opposite, f"{name}_final_before")
        convert(step, f"{name}_final", STRETCHED_HOLD)
        convert(opposite, f"{name}_same_final_lead")
        convert(step, f"{name}_same_final_before")
        convert(step, f"{name}_same_final", STRETCHED_HOLD)
    return warmup() + steps


STARTUP_CYCLES = 60
STARTUP_INPUT = Conversion(0.45, 5, label="startup")


def startup():
    return [STARTUP_INPUT] * STARTUP_CYCLES


def clgain():
    pairs = []
    for repeat in range(2):
        pairs.append(Conversion(0.25, 3, label=f"plus{repeat}"))
        pairs.append(Conversion(-0.25, 3, label=f"minus{repeat}"))
    return warmup() + pairs


POWER_CYCLES = 10


def power():
    busy = []
    for cycle in range(POWER_CYCLES):
        vin = 0.3 if cycle % 2 == 0 else -0.3
        busy.append(Conversion(vin, code_for(vin), label=f"power{cycle}"))
    return warmup() + busy


def loop():
    return warmup() + [
        Conversion(-FULL_SCALE, 0, label="minus"),
        Conversion(0.0, 3, label="zero"),
        Conversion(FULL_SCALE, LEVELS - 1, label="plus"),
    ]


def noise():
    return warmup() + [Conversion(0.0, 3, label="hold")]


MODE_PHASES = ((1, "warmup", WARMUP_CYCLES), (0, "monitor", 48), (1, "imaging", 48))
# the pin moves three quarters into a cycle, in the hold phase, and that hold
# ends half a period of the new mode later
MODE_CHANGE_POINT = 0.75
MODE_INPUTS = (Conversion(0.45, 5), Conversion(-0.45, 1))


def modeswitch():
    conversions = []
    for mode, name, count in MODE_PHASES:
        for number in range(count):
            # residues of both signs in turn, so that each is settled afresh
            source = MODE_INPUTS[number % 2]
            label = name if name == "warmup" else f"{name}{number}"
            conversions.append(Conversion(source.vin, source.code, label=label, mode=mode))
    return conversions


SCHEDULES = {
    "transfer": transfer,
    "settle": settle,
    "startup": startup,
    "clgain": clgain,
    "power": power,
    "loop": loop,
    "noise": noise,
    "modeswitch": modeswitch,
}


@dataclass(frozen=True)
class Cycle:
    index: int
    conversion: Conversion
    rise: Time
    fall: Time
    end: Time


def cycles(conversions):
    """Clock edges of every cycle, with one closing cycle to read the last residue."""
    timeline = []
    start = Time(0.0)
    for index, conversion in enumerate(list(conversions) + [None]):
        fall = Time(start.cycles + 0.5, start.seconds)
        if conversion is not None and conversion.hold is not None:
            end = Time(start.cycles + 0.5, start.seconds + conversion.hold)
        else:
            end = Time(start.cycles + 1.0, start.seconds)
        timeline.append(Cycle(index, conversion, start, fall, end))
        start = end
    return timeline


def switched_cycles(conversions):
    """Clock edges at the period of each conversion's mode, which changes in the hold
    phase of the last conversion before it."""
    conversions = list(conversions)
    timeline = []
    start = 0.0
    for index, conversion in enumerate(conversions + [None]):
        mode = (conversion or conversions[-1]).mode
        width = period(mode)
        following = conversions[index + 1] if index + 1 < len(conversions) else None
        if following is not None and following.mode != mode:
            end = start + MODE_CHANGE_POINT * width + period(following.mode) / 2
        else:
            end = start + width
        timeline.append(Cycle(index, conversion, Time(0.0, start), Time(0.0, start + width / 2), Time(0.0, end)))
        start = end
    return timeline


def mode_changes(timeline):
    """Time of each move of the MODE pin, with the mode it moves to."""
    changes = []
    for cycle, following in zip(timeline, timeline[1:]):
        if following.conversion is not None and following.conversion.mode != cycle.conversion.mode:
            change = cycle.rise.seconds + MODE_CHANGE_POINT * period(cycle.conversion.mode)
            changes.append((Time(0.0, change), following.conversion.mode))
    return changes


def timeline(bench):
    conversions = SCHEDULES[bench]()
    if any(conversion.mode is not None for conversion in conversions):
        return switched_cycles(conversions)
    return cycles(conversions)


def tight_from(timeline):
    """Start of the cycle from which a testbench runs at the tolerance of its measurements."""
    warm = [cycle for cycle in timeline if cycle.conversion is not None and cycle.conversion.label == "warmup"]
    if [cycle.index for cycle in warm] != list(range(len(warm))):
        raise ValueError("the warm-up conversions do not lead the schedule")
    return timeline[max(0, len(warm) - TIGHT_LEAD_CYCLES)].rise


def timed_holds(timeline):
    """Hold phases whose settling is timed against a stretched repeat, as (start, end) pairs."""
    labels = {cycle.conversion.label for cycle in timeline if cycle.conversion is not None}
    return [
        (cycle.fall, cycle.end)
        for cycle in timeline
        if cycle.conversion is not None and f"{cycle.conversion.label}_final" in labels
    ]


def held_time(timeline, index):
    """Mid-point of the next stage's hold for the residue of cycle index."""
    following = timeline[index + 1]
    return Time((following.rise.cycles + following.fall.cycles) / 2, (following.rise.seconds + following.fall.seconds) / 2)


def labelled(timeline, label):
    found = [cycle for cycle in timeline if cycle.conversion is not None and cycle.conversion.label == label]
    if len(found) != 1:
        raise KeyError(f"schedule has {len(found)} cycles labelled {label}")
    return found[0]

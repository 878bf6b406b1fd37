import json
import math
from dataclasses import dataclass

# SPECIFICATION STEP
TIMING_LEVEL = 1.08  # rail level from which the response is timed (V)
STEP_START = 1.15
STEP_END = 1.03
STEP_EDGE = 1e-9

# NOISE BAND
NOISE_LOW = 10.0  # Hz, slower wander counts as threshold drift
NOISE_HIGH = 10e9


@dataclass(frozen=True)
class Divider:
    ratio: float  # tap over rail at DC, switch open
    ratio_closed: float  # switch closed, after a trip
    ratio_edge: float  # capacitive ratio that a fast edge sees
    tau: float  # string time constant (s)


@dataclass(frozen=True)
class Stage:
    gain: float
    swing: float  # output limit (V)
    tau: float  # 1/(2 pi f) where the stage's phase lag reaches 45 degrees (s)

    def target(self, drive):
        return self.swing * math.tanh(self.gain * drive / self.swing)


@dataclass(frozen=True)
class Decision:
    rate: float  # gm over C, from the comparator stage output (1/s)
    slew: float  # largest falling slope (V/s)
    swing: float  # healthy level down to the DC trip level (V)
    lag: float  # output inverter and driver after the DC trip level (s), can be negative

    def speed(self, drive):
        return self.slew * math.tanh(self.rate * drive / self.slew)


@dataclass(frozen=True)
class Noise:
    frequency: tuple  # Hz
    tap: tuple  # V^2/Hz at the tap, divider string
    ref: tuple  # V^2/Hz at ref, reference filter
    core: tuple  # V^2/Hz, core input-referred


@dataclass(frozen=True)
class Mode:
    divider: Divider
    reference: float  # ref node at DC (V)
    offset: float  # tap minus ref at the core's trip (V)
    stages: tuple  # four preamplifier stages, then the comparator's first stage
    decision: Decision
    noise: Noise


# THRESHOLDS
def trip_level(mode):
    return mode.reference + mode.offset


def falling_threshold(mode):
    return trip_level(mode) / mode.divider.ratio


def rising_threshold(mode):
    return trip_level(mode) / mode.divider.ratio_closed


def hysteresis(mode):
    return rising_threshold(mode) - falling_threshold(mode)


# NOISE
def bandwidth(stages, frequency):
    """Power gain of the stage poles, normalised to DC."""
    weight = 1.0
    for stage in stages:
        weight /= 1.0 + (2.0 * math.pi * frequency * stage.tau) ** 2
    return weight


def integrate(frequency, density):
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        if high <= NOISE_LOW or low >= NOISE_HIGH:
            continue
        total += 0.5 * (density[index - 1] + density[index]) * (high - low)
    return total


def threshold_noise(mode):
    """Rms noise of the falling threshold at the rail, by source (V)."""
    frequency = mode.noise.frequency
    weights = [bandwidth(mode.stages, f) for f in frequency]
    parts = {}
    for name in ("tap", "ref", "core"):
        density = getattr(mode.noise, name)
        parts[name] = integrate(frequency, [d * w for d, w in zip(density, weights)])
    result = {name: math.sqrt(power) / mode.divider.ratio for name, power in parts.items()}
    result["total"] = math.sqrt(sum(parts.values())) / mode.divider.ratio
    return result


# DELAY
def rail_step(start, end, edge, at):
    def rail(time):
        if time <= at:
            return start
        if time >= at + edge:
            return end
        return start + (end - start) * (time - at) / edge
    return rail


def crossing(start, end, edge, at, level):
    return at + edge * (start - level) / (start - end)


def settled_outputs(stages, signal):
    """Each stage's output at rest for a constant input."""
    outputs = []
    for stage in stages:
        signal = stage.target(signal)
        outputs.append(signal)
    return outputs


def advance(stages, outputs, signal, step):
    """One time step of the stage chain driven by signal; returns the last stage's output."""
    for index, stage in enumerate(stages):
        outputs[index] += (stage.target(signal) - outputs[index]) * -math.expm1(-step / stage.tau)
        signal = outputs[index]
    return signal


def chain_response(stages, drive, level, stop, step=None):
    """First time at which the last stage's output reaches level, for a drive that starts at rest."""
    step = step or min(stage.tau for stage in stages) / 200.0
    outputs = settled_outputs(stages, drive(0.0))
    time = 0.0
    while time < stop:
        time += step
        last = outputs[-1]
        signal = advance(stages, outputs, drive(time), step)
        if signal >= level:
            return time - step * (signal - level) / (signal - last)
    return None


def response_time(mode, rail, stop):
    """Time at which reset asserts for a rail waveform that starts settled."""
    divider = mode.divider
    stages = mode.stages
    decision = mode.decision
    step = min(stage.tau for stage in stages) / 200.0
    string = rail(0.0)  # string's low-passed copy of the rail

    def drive(time):
        tap = divider.ratio_edge * rail(time) + (divider.ratio - divider.ratio_edge) * string
        return trip_level(mode) - tap

    outputs = settled_outputs(stages, drive(0.0))
    fallen = 0.0  # decision node below its healthy level
    time = 0.0
    while time < stop:
        time += step
        string += (rail(time) - string) * -math.expm1(-step / divider.tau)
        speed = decision.speed(advance(stages, outputs, drive(time), step))
        fallen = max(0.0, fallen + speed * step)
        if fallen >= decision.swing:
            return time - (fallen - decision.swing) / speed + decision.lag
    return None


def delay(mode, start=STEP_START, end=STEP_END, edge=STEP_EDGE):
    """Response time from the rail crossing the timing level, or None if reset never asserts."""
    at = 10.0 * max(stage.tau for stage in mode.stages)
    stop = at + 200.0 * sum(stage.tau for stage in mode.stages) + 50.0 * mode.decision.lag
    asserted = response_time(mode, rail_step(start, end, edge, at), stop)
    if asserted is None:
        return None
    return asserted - crossing(start, end, edge, at, TIMING_LEVEL)


# PARAMETER FILE
def _number(table, key, where):
    if key not in table:
        raise ValueError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} is not a finite number: {value!r}")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise ValueError(f"{where}: {key} must be positive, is {value}")
    return value


def _series(table, key, where, length=None):
    values = table.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{where}: {key} is not a list of numbers")
    result = tuple(_number({key: value}, key, where) for value in values)
    if length is not None and len(result) != length:
        raise ValueError(f"{where}: {key} has {len(result)} points, frequency has {length}")
    return result


def mode_from(table, where):
    divider = table.get("divider")
    core = table.get("core")
    noise = table.get("noise")
    if not all(isinstance(part, dict) for part in (divider, core, noise)):
        raise ValueError(f"{where}: needs divider, core and noise tables")
    stages = core.get("stages")
    if not isinstance(stages, list) or len(stages) != 5:
        raise ValueError(f"{where}: core needs five stages")
    frequency = _series(noise, "frequency", where)
    return Mode(
        divider=Divider(*(_positive(divider, key, where) for key in ("ratio", "ratio_closed", "ratio_edge", "tau"))),
        reference=_positive(core, "reference", where),
        offset=_number(core, "offset", where),
        stages=tuple(Stage(*(_positive(stage, key, f"{where} stage {index + 1}") for key in ("gain", "swing", "tau")))
                     for index, stage in enumerate(stages)),
        decision=Decision(*(_positive(core.get("decision", {}), key, f"{where} decision")
                            for key in ("rate", "slew", "swing")),
                          _number(core.get("decision", {}), "lag", f"{where} decision")),
        noise=Noise(frequency, *(_series(noise, key, where, len(frequency)) for key in ("tap", "ref", "core"))),
    )


def load(path):
    """Both modes from a parameter file written by the model bench."""
    try:
        with open(path) as file:
            table = json.load(file)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter file ({error})") from None
    modes = table.get("modes") if isinstance(table, dict) else None
    if not isinstance(modes, dict) or set(modes) != {"fast", "micro"}:
        raise ValueError(f"{path}: needs exactly the modes fast and micro")
    return {name: mode_from(modes[name], f"{path} {name}") for name in ("fast", "micro")}

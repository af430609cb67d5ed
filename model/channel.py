import dataclasses
import heapq
import math
import random
import tomllib
from pathlib import Path

import numpy as np

PARAMETERS = Path(__file__).with_name("spad.toml")
CHANNELS = 4
GRID = 0.005  # ns, step of the acceptance table along the recharge curve

# Four SPADs in a square, numbered around it, so 0 and 2, and 1 and 3, are diagonal
NEIGHBOURS = {(0, 1), (1, 2), (2, 3), (0, 3)}

CAUSES = ("photon", "dark", "afterpulse", "crosstalk")


class ModelError(Exception):
    pass


# SPAD

@dataclasses.dataclass(frozen=True)
class Spad:
    name: str
    excess_rest: float                # V, excess bias of an armed channel
    pdp_excess: tuple                 # V, corners of the detection probability against excess bias
    pdp_values: tuple
    dark_rate: float = 0.0            # per ns, avalanches of an armed channel
    trap_probability: float = 0.0     # trapped carriers per avalanche, counted as if released at full bias
    trap_time: float = 8.0            # ns
    crosstalk: tuple = ((0.0,) * CHANNELS,) * CHANNELS  # [from][to], per avalanche
    drift: float = 0.0                # ns, photon delays spread evenly over 0 to drift

    def __post_init__(self):
        corners = np.asarray(self.pdp_excess, float)
        values = np.asarray(self.pdp_values, float)
        if corners.size < 2 or corners.shape != values.shape or np.any(np.diff(corners) <= 0):
            raise ModelError(f"{self.name}: the PDP curve needs two or more corners in rising excess bias")
        if np.any((values < 0) | (values > 1)) or np.any(np.diff(values) < 0):
            raise ModelError(f"{self.name}: the PDP must rise with excess bias and stay within 0 to 1")
        for label, value in (("excess_rest", self.excess_rest), ("dark_rate", self.dark_rate),
                             ("trap_time", self.trap_time), ("drift", self.drift)):
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{self.name}: {label} must be zero or positive, not {value}")
        if not 0 <= self.trap_probability <= 1:
            raise ModelError(f"{self.name}: the trap probability must lie within 0 to 1, not {self.trap_probability}")
        if self.trap_probability and self.trap_time <= 0:
            raise ModelError(f"{self.name}: afterpulsing needs a positive trap time")
        matrix = np.asarray(self.crosstalk, float)
        if matrix.shape != (CHANNELS, CHANNELS) or np.any((matrix < 0) | (matrix > 1)) or np.any(np.diag(matrix)):
            raise ModelError(f"{self.name}: crosstalk must be {CHANNELS} by {CHANNELS} probabilities with a zero diagonal")
        if self.pdp_rest <= 0:
            raise ModelError(f"{self.name}: the PDP at rest is zero, so nothing is ever detected")

    def pdp(self, excess):
        return np.interp(excess, self.pdp_excess, self.pdp_values, left=0.0, right=self.pdp_values[-1])

    @property
    def pdp_rest(self):
        return float(self.pdp(self.excess_rest))

    def without(self, *effects):
        """The same SPAD with dark counts, afterpulsing, crosstalk or drift set to zero."""
        fields = {"dark": "dark_rate", "afterpulsing": "trap_probability", "drift": "drift"}
        changes = {}
        for effect in effects:
            if effect == "crosstalk":
                changes["crosstalk"] = ((0.0,) * CHANNELS,) * CHANNELS
            elif effect in fields:
                changes[fields[effect]] = 0.0
            else:
                raise ModelError(f"unknown effect {effect}")
        return dataclasses.replace(self, **changes)


def _number(table, key, where, low=0.0, high=math.inf):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {key} must be a number, not {value!r}")
    if not (math.isfinite(value) and low <= value <= high):
        raise ModelError(f"{where}: {key} = {value} lies outside {low} to {high}")
    return float(value)


def _pair(table, key, where, low=0.0, high=math.inf):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != 2:
        raise ModelError(f"{where}: {key} must be two numbers, one for each excess bias")
    return [_number({key: value}, key, where, low, high) for value in values]


def _at(excess, corners, values):
    """Linear interpolation through two points, which the excess bias must lie between."""
    (first, second), (low, high) = corners, values
    return low + (high - low) * (excess - first) / (second - first)


READERS = {
    "reference": {"source", "excess_v", "pdp", "dark_rate_per_s", "afterpulsing", "afterpulsing_dead_time_ns",
                  "crosstalk_neighbour", "crosstalk_diagonal", "excess_rest_v", "knee_v", "trap_time_ns", "drift_ns"},
    "bench": {"source", "excess_rest_v", "trigger_excess_v"},
}


def load_spad(name="reference", path=PARAMETERS):
    """A Spad from the parameter file. A missing, garbled or incomplete file raises ModelError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read the SPAD parameters {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is not valid TOML: {error}") from None
    if name not in READERS:
        raise ModelError(f"no SPAD kind {name!r}, only {', '.join(READERS)}")
    table = data.get(name)
    where = f"{path} [{name}]"
    if not isinstance(table, dict):
        raise ModelError(f"{where} is missing")
    if missing := READERS[name] - set(table):
        raise ModelError(f"{where} lacks {', '.join(sorted(missing))}")
    if unknown := set(table) - READERS[name]:
        raise ModelError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if not isinstance(table["source"], str) or not table["source"].strip():
        raise ModelError(f"{where}: source must name the document")
    rest = _number(table, "excess_rest_v", where, 0.0, 20.0)

    if name == "bench":
        trigger = _number(table, "trigger_excess_v", where, 0.0, rest)
        return Spad(name, rest, (trigger, trigger + 1e-6), (0.0, 1.0))

    corners = _pair(table, "excess_v", where, 0.0, 20.0)
    if corners[1] <= corners[0]:
        raise ModelError(f"{where}: excess_v must rise")
    knee = _number(table, "knee_v", where, 0.0, corners[0])
    if not corners[0] <= rest <= corners[1]:
        raise ModelError(f"{where}: excess_rest_v = {rest} lies outside the characterised {corners[0]} to {corners[1]} V")
    pdp = _pair(table, "pdp", where, 0.0, 1.0)
    at_knee = _at(knee, corners, pdp)
    if not 0 < at_knee <= pdp[0]:
        raise ModelError(f"{where}: the PDP line through the two points gives {at_knee:.3f} at the knee")

    afterpulsing = _at(rest, corners, _pair(table, "afterpulsing", where, 0.0, 1.0))
    trap_time = _number(table, "trap_time_ns", where, 1e-3)
    trapped = afterpulsing * math.exp(_number(table, "afterpulsing_dead_time_ns", where) / trap_time)
    if trapped > 1:
        raise ModelError(f"{where}: afterpulsing gives {trapped:.2f} trapped carriers per avalanche")

    neighbour = _at(rest, corners, _pair(table, "crosstalk_neighbour", where, 0.0, 1.0))
    diagonal = _at(rest, corners, _pair(table, "crosstalk_diagonal", where, 0.0, 1.0))
    crosstalk = tuple(tuple(0.0 if row == column else neighbour if tuple(sorted((row, column))) in NEIGHBOURS
                            else diagonal for column in range(CHANNELS)) for row in range(CHANNELS))
    return Spad(
        name, rest,
        pdp_excess=(0.0, knee, corners[1]),
        pdp_values=(0.0, at_knee, pdp[1]),
        dark_rate=_at(rest, corners, _pair(table, "dark_rate_per_s", where)) * 1e-9,
        trap_probability=trapped,
        trap_time=trap_time,
        crosstalk=crosstalk,
        drift=_number(table, "drift_ns", where),
    )


# CHANNEL TIMING

@dataclasses.dataclass(frozen=True)
class Timing:
    """Intervals in ns of one event, from a transistor run at one corner."""
    photon_to_detect: float   # trigger to the cathode falling through VQ - 0.2 V
    detect_to_det: float
    det_to_dout: float
    ramp: float               # DET to the last trip
    trip_to_rearm: float
    m2_open: float            # detection to M2 letting go of the cathode
    curve_time: tuple         # ns after detection
    curve_deficit: tuple      # V by which the SPAD junction lies below its level at rest
    jitter: float = 0.0       # ns rms, added to every detection

    def __post_init__(self):
        for field in ("photon_to_detect", "detect_to_det", "det_to_dout", "ramp", "trip_to_rearm", "m2_open", "jitter"):
            value = getattr(self, field)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"timing: {field} must be zero or positive, not {value!r}")
        if self.ramp <= 0:
            raise ModelError("timing: the ramp must be positive")
        time, deficit = np.asarray(self.curve_time, float), np.asarray(self.curve_deficit, float)
        if time.ndim != 1 or time.size < 2 or time.shape != deficit.shape:
            raise ModelError("timing: the recharge curve needs two or more points of time and deficit")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(deficit))):
            raise ModelError("timing: the recharge curve holds a value that is not finite")
        if time[0] != 0 or np.any(np.diff(time) <= 0):
            raise ModelError("timing: the recharge curve must start at detection and rise in time")

    @property
    def dead_time(self):
        return self.detect_to_det + self.ramp + self.trip_to_rearm

    def breakdown(self, excess_rest):
        """ns after detection at which the junction comes back above breakdown."""
        time, deficit = np.asarray(self.curve_time), np.asarray(self.curve_deficit)
        lowest = int(np.argmax(deficit))
        above = np.flatnonzero(deficit[lowest:] < excess_rest)
        if deficit[lowest] < excess_rest or above.size == 0:
            raise ModelError("the junction does not fall below breakdown and come back in the recharge curve")
        index = lowest + int(above[0])
        share = (deficit[index - 1] - excess_rest) / (deficit[index - 1] - deficit[index])
        return float(time[index - 1] + share * (time[index] - time[index - 1]))

    def acceptance(self, spad):
        """PDP along the cycle, on a grid of GRID from detection.

        It is zero up to the junction's lowest point, since until then the SPAD is
        still avalanching or being quenched and a second carrier changes nothing."""
        grid = np.arange(0.0, self.curve_time[-1], GRID)
        deficit = np.interp(grid, self.curve_time, self.curve_deficit)
        table = spad.pdp(np.minimum(spad.excess_rest - deficit, spad.excess_rest))
        table[grid < self.curve_time[int(np.argmax(self.curve_deficit))]] = 0.0
        return table.tolist()


# SIMULATION

@dataclasses.dataclass
class Result:
    dout: list                # per channel, DOUT rising edges in ns
    avalanches: dict          # by cause
    requenches: int           # avalanches during recovery, counted at the last trip
    lost: int                 # candidates that met the cathode below breakdown or a busy SPAD

    @property
    def count(self):
        return sum(len(edges) for edges in self.dout)


def _poisson(rng, rate, duration):
    count = rng.poisson(rate * duration) if rate > 0 and duration > 0 else 0
    return np.sort(rng.uniform(0.0, duration, count))


def _within(table, offset, width, mark, rest):
    """Offset at which a photon lasting width first fires on the recharge curve, or None."""
    for index in range(int(offset / GRID) + 1, int((offset + width) / GRID) + 1):
        if mark < (table[index] if index < len(table) else rest):
            return max(offset, index * GRID)
    return None


def simulate(timing, spad, photons, duration, seed=1, marks=None, width=0.0):
    """DOUT edges of each channel for photon arrivals given in ns, one array for each channel.

    Every candidate carrier has a mark. It starts an avalanche if the mark lies below
    the PDP at the excess bias that the cathode has at that moment. Photon marks are
    uniform over 0 to 1 unless given, and others uniform over 0 to the PDP at rest, so
    dark counts, afterpulsing and crosstalk are given as rates at rest. A photon may
    last width ns, as the bench's trigger does, and then fires at the first moment
    within it that its mark allows."""
    if not 1 <= len(photons) <= CHANNELS:
        raise ModelError(f"the model has 1 to {CHANNELS} channels, not {len(photons)}")
    if not (math.isfinite(duration) and duration > 0):
        raise ModelError(f"the duration must be positive, not {duration}")
    if not (math.isfinite(width) and width >= 0):
        raise ModelError(f"the photon width must be zero or positive, not {width}")
    if marks is not None and len(marks) != len(photons):
        raise ModelError("photon marks must come in one array for each channel")
    rng = np.random.default_rng(seed)
    draw = random.Random(seed)
    rest = spad.pdp_rest
    channels = len(photons)

    # CANDIDATES
    times, owners, labels, weights = [], [], [], []
    for channel, arrivals in enumerate(photons):
        arrivals = np.asarray(arrivals, float)
        if arrivals.ndim != 1 or not np.all(np.isfinite(arrivals)):
            raise ModelError(f"channel {channel}: photon times must be one array of finite numbers")
        onset = arrivals + spad.drift * rng.random(arrivals.size)
        mark = rng.random(arrivals.size) if marks is None else np.asarray(marks[channel], float)
        if mark.shape != arrivals.shape:
            raise ModelError(f"channel {channel}: one mark is needed for each photon")
        keep = mark < rest
        dark = _poisson(rng, spad.dark_rate, duration)
        times += [onset[keep], dark]
        weights += [mark[keep], rest * rng.random(dark.size)]
        owners += [np.full(keep.sum(), channel), np.full(dark.size, channel)]
        labels += [np.zeros(keep.sum(), int), np.ones(dark.size, int)]
    times, owners, labels, weights = (np.concatenate(values) for values in (times, owners, labels, weights))
    order = np.argsort(times, kind="stable")
    queue = list(zip(times[order].tolist(), owners[order].tolist(), weights[order].tolist(), labels[order].tolist()))
    later = []  # afterpulses and crosstalk, as a heap

    # CHANNEL STATE
    table = timing.acceptance(spad)
    span = len(table) * GRID
    detection = [-math.inf] * channels   # origin of the recharge curve
    trip = [-math.inf] * channels
    dout = [[] for _ in range(channels)]
    avalanches = dict.fromkeys(CAUSES, 0)
    requenches = lost = 0
    crosstalk = [[(other, spad.crosstalk[channel][other]) for other in range(channels)
                  if other != channel and spad.crosstalk[channel][other] > 0] for channel in range(channels)]

    # EVENTS
    index = 0
    while index < len(queue) or later:
        if later and (index >= len(queue) or later[0][0] < queue[index][0]):
            time, channel, mark, cause = heapq.heappop(later)
        else:
            time, channel, mark, cause = queue[index]
            index += 1

        offset = time - detection[channel]
        if offset < 0:
            lost += 1
            continue
        if mark >= (table[int(offset / GRID)] if offset < span else rest):
            later_offset = _within(table, offset, width, mark, rest) if cause == 0 and width > 0 else None
            if later_offset is None:
                lost += 1
                continue
            time = detection[channel] + later_offset
        avalanches[CAUSES[cause]] += 1

        # RECOVERY
        # M2 holds the cathode up against an avalanche in recharge, so the cathode
        # falls only once M2 opens. The last trip samples DET: a DET edge before it
        # quenches again from the trip, and one after it waits for re-arm.
        det = max(time + timing.photon_to_detect, detection[channel] + timing.m2_open) + timing.detect_to_det
        if timing.jitter:
            det += draw.gauss(0.0, timing.jitter)
        if det < trip[channel]:
            det = trip[channel]
            requenches += 1
        elif det < trip[channel] + timing.trip_to_rearm:
            det = trip[channel] + timing.trip_to_rearm
        detection[channel] = det - timing.detect_to_det
        trip[channel] = det + timing.ramp
        dout[channel].append(det + timing.det_to_dout)

        if spad.trap_probability and draw.random() < spad.trap_probability:
            heapq.heappush(later, (time + draw.expovariate(1.0 / spad.trap_time), channel, rest * draw.random(), 2))
        for other, probability in crosstalk[channel]:
            if draw.random() < probability:
                heapq.heappush(later, (time, other, rest * draw.random(), 3))

    return Result([np.asarray(edges) for edges in dout], avalanches, requenches, lost)

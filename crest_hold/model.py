"""Behavioural model of the two sampling paths and their shared OTA.

Held sample k comes from path A for even k and path B for odd k (or the other way round when path B
comes first). Each path samples on the falling edge of its early phase, path A at the clock's fall
and path B at its rise, so the nominal instants lie T/2 apart and each path adds its own delay d_p:

    t_k = t0 + k T/2 + d_p

While a path tracks, each side charges its Cs from the source's 200 ohm through the input switch and
the bottom-plate switch. The bottom plate opens first, at t_k, so the top plate holds that side's
input as it was about one tracking time constant earlier. The input switch's Ron moves with the
side's level v, and so does the lag:

    tau_ps(v) = (R_source + Ron_ps(v) + Ron_bottom) Cs_ps        side s of path p
    u_k = [x(t_k - tau_pp(v_p)) + x(t_k - tau_pn(v_n))] / 2
    v_p = vcm_in + x(t_k) / 2,  v_n = vcm_in - x(t_k) / 2

Ron_ps(v) is interpolated linearly between the levels of the switches bench. A lag that rises by
dtau from mid scale to full scale puts a third harmonic of about 2 pi fin dtau / 4 on a sine. The
held output also bends with the level, as the gain deck's levels show, so

    G   = 1 / (1 + 1 / (A beta))
    v_k = G (1 + g_p) u_k + a2_p u_k^2 + a3_p u_k^3 + o_p + m y_(k-1)
    y_k = v_k - e(v_k - y_(k-1))

The hold starts from the previous held sample, so the OTA must move its output by s = v_k - y_(k-1)
within the settling window t_s. Beyond the linear range SR tau it slews at SR for
t_r = (|s| - SR tau) / SR and then decays with tau, which leaves

    e(s) = s exp(-t_s / tau)                         for |s| <= SR tau
    e(s) = sgn(s) SR tau exp(-(t_s - t_r) / tau)     for t_r < t_s
    e(s) = sgn(s) (|s| - SR t_s)                     while it is still slewing at t_s

Each output sits at vcm + cm_error +/- y_k / 2. The skew between the paths' edges is d_B - d_A, and
the skew of what they sample at mid scale adds the difference of their lags.

The specification's model has the finite gain, the settling time constant, the common-mode error,
the paths' gain and offset mismatch and the timing skew. We add four terms. The memory m is there
because the summing nodes carry a small share of the previous held sample into the next one (the
memory_pct row measures it). The slew rate is there because a full-scale step is slew limited for
its first tens of ns, and a single exponential would understate what such a step leaves behind. The
tracking lag and the static bend set the harmonics of a sine near fs/2, which none of the other
terms can give.
"""

import math
import re
from dataclasses import dataclass, fields
from numbers import Integral, Real

import numpy as np

from .spectrum import coherent_frequency, sine


class ModelError(ValueError):
    pass


# A side's level may stray this far past the ends of its Ron table, for rounding.
LEVEL_MARGIN_V = 1e-3

SIDES = ("p", "n")


@dataclass(frozen=True)
class Side:
    levels_v: tuple
    ron_ohm: tuple
    cs_f: float


@dataclass(frozen=True)
class Path:
    gain_mismatch: float
    offset_v: float
    delay_s: float
    bend2_per_v: float = 0.0
    bend3_per_v2: float = 0.0
    positive: Side | None = None
    negative: Side | None = None


@dataclass(frozen=True)
class Parameters:
    dc_gain: float
    beta: float
    tau_s: float
    slew_v_per_us: float
    settle_s: float
    cm_error_v: float
    path_a: Path
    path_b: Path
    period_s: float = 1e-6
    memory: float = 0.0
    vcm_v: float = 0.9
    input_vcm_v: float = 0.9
    source_ohm: float = 200.0
    ron_bottom_ohm: float = 0.0


@dataclass(frozen=True)
class Samples:
    times: np.ndarray
    paths: tuple
    inputs: np.ndarray
    lags: np.ndarray
    sampled: np.ndarray
    held: np.ndarray
    outp: np.ndarray
    outn: np.ndarray


def closed_loop_gain(parameters):
    return 1 / (1 + 1 / (parameters.dc_gain * parameters.beta))


def settling_residual(step_v, parameters):
    slew = parameters.slew_v_per_us * 1e6
    tau = parameters.tau_s
    window = parameters.settle_s
    size = abs(step_v)
    sign = math.copysign(1.0, step_v)

    if size <= slew * tau:
        return step_v * math.exp(-window / tau)
    slewing = (size - slew * tau) / slew
    if slewing < window:
        return sign * slew * tau * math.exp(-(window - slewing) / tau)
    return sign * (size - slew * window)


def tracking_lag(parameters, side, level_v):
    """Lag of one side's sample behind its sampling instant, at that side's input level."""
    levels = np.asarray(side.levels_v, dtype=float)
    level_v = np.asarray(level_v, dtype=float)
    outside = (level_v < levels[0] - LEVEL_MARGIN_V) | (level_v > levels[-1] + LEVEL_MARGIN_V)
    if np.any(outside):
        stray = level_v[outside].flat[0]
        raise ModelError(f"input side level {stray:.6g} V lies outside the Ron table, "
                         f"{levels[0]:.6g} to {levels[-1]:.6g} V")
    ron = np.interp(level_v, levels, side.ron_ohm)
    return (parameters.source_ohm + ron + parameters.ron_bottom_ohm) * side.cs_f


def side_lags(parameters, path, differential_v):
    """Lags of a path's positive and negative sides at a differential input."""
    half = np.asarray(differential_v, dtype=float) / 2
    return (tracking_lag(parameters, path.positive, parameters.input_vcm_v + half),
            tracking_lag(parameters, path.negative, parameters.input_vcm_v - half))


def path_lag(parameters, path, differential_v):
    """Mean lag of a path's two sides at a differential input, or None for a path with no Ron tables."""
    if path.positive is None:
        return None
    positive, negative = side_lags(parameters, path, differential_v)
    return (positive + negative) / 2


def evaluate(signal, times):
    # A constant signal may come back as a scalar.
    values = np.asarray(signal(times), dtype=float)
    try:
        values = np.broadcast_to(values, times.shape).copy()
    except ValueError:
        raise ModelError(f"signal returned shape {values.shape} for {times.size} sampling instants") from None
    if not np.all(np.isfinite(values)):
        raise ModelError("signal is not finite at every sampling instant")
    return values


def held_samples(parameters, signal, count, t0=0.0, first_path="a", previous_v=0.0):
    check(parameters)
    if first_path not in ("a", "b"):
        raise ModelError(f"first_path must be 'a' or 'b', not '{first_path}'")
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
        raise ModelError(f"count must be a whole number of at least 1, not {count!r}")
    if not (math.isfinite(t0) and math.isfinite(previous_v)):
        raise ModelError("t0 and previous_v must be finite")

    other = "b" if first_path == "a" else "a"
    paths = tuple(first_path if k % 2 == 0 else other for k in range(count))
    path_of = {"a": parameters.path_a, "b": parameters.path_b}
    delays = np.array([path_of[path].delay_s for path in paths])
    times = t0 + np.arange(count) * parameters.period_s / 2 + delays
    inputs = evaluate(signal, times)

    # tracking lag of each side, from its level at the sampling instant
    lags = np.zeros((count, 2))
    for name, own in path_of.items():
        mine = np.array([path == name for path in paths])
        if own.positive is None or not np.any(mine):
            continue
        lags[mine, 0], lags[mine, 1] = side_lags(parameters, own, inputs[mine])
    if np.any(lags):
        sampled = (evaluate(signal, times - lags[:, 0]) + evaluate(signal, times - lags[:, 1])) / 2
    else:
        sampled = inputs.copy()

    gain = closed_loop_gain(parameters)
    held = np.empty(count)
    previous = previous_v
    for k, path in enumerate(paths):
        own = path_of[path]
        u = sampled[k]
        target = (gain * (1 + own.gain_mismatch) * u + own.bend2_per_v * u ** 2 + own.bend3_per_v2 * u ** 3
                  + own.offset_v + parameters.memory * previous)
        held[k] = target - settling_residual(target - previous, parameters)
        previous = held[k]

    common = parameters.vcm_v + parameters.cm_error_v
    return Samples(times, paths, inputs, lags, sampled, held, common + held / 2, common - held / 2)


# The model starts from 0 V, so a record begins after this many held samples.
START_SAMPLES = 64


def coherent_record(parameters, cycles, count, amplitude, repeats=1):
    """The frequency of a sine that makes exactly cycles cycles in count held samples, and repeats
    such records of held samples end to end."""
    frequency = coherent_frequency(2 / parameters.period_s, cycles, count)
    samples = held_samples(parameters, sine(frequency, amplitude), START_SAMPLES + count * repeats)
    return frequency, samples.held[START_SAMPLES:]


# bench figure, parameter, scale to SI
FIGURES = {
    "dc_gain": ("dc_gain", 1.0),
    "beta": ("beta", 1.0),
    "tau_ns": ("tau_s", 1e-9),
    "slew_v_per_us": ("slew_v_per_us", 1.0),
    "settle_ns": ("settle_s", 1e-9),
    "cm_error_mv": ("cm_error_v", 1e-3),
    "ron_bottom_kohm": ("ron_bottom_ohm", 1e3),
}
PATH_FIGURES = {
    "gain_{}_pct": ("gain_mismatch", 1e-2),
    "offset_{}_mv": ("offset_v", 1e-3),
    "delay_{}_ns": ("delay_s", 1e-9),
}
OPTIONAL_FIGURES = {
    "memory_pct": ("memory", 1e-2, 0.0),
    "period_us": ("period_s", 1e-6, 1.0),
}
OPTIONAL_PATH_FIGURES = {
    "bend2_{}_per_v": ("bend2_per_v", 1.0),
    "bend3_{}_per_v2": ("bend3_per_v2", 1.0),
}

# The switches bench names each tracking switch's Ron by path, side and level in mV.
TRACK = re.compile(r"track_([ab])([pn])_(\d{4})_ohm")
CAPACITOR = "cs_{}{}_pf"


def finite_figure(figures, name):
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"figures that are not finite numbers: {name} = {figures[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"figures that are not finite numbers: {name} = {value}")
    return value


def side_tables(figures):
    """Each side's Ron table and Cs from the switches bench's figures, keyed by path and side."""
    levels = {(path, side): {} for path in ("a", "b") for side in SIDES}
    for name in figures:
        match = TRACK.fullmatch(name)
        if match:
            path, side, millivolts = match.groups()
            levels[path, side][int(millivolts)] = finite_figure(figures, name)

    empty = [f"track_{path}{side}_LLLL_ohm" for (path, side), table in levels.items() if not table]
    if empty:
        raise ModelError(f"missing figures: {', '.join(empty)} (Ron of the tracking switch)")
    first = sorted(levels["a", "p"])
    for (path, side), table in levels.items():
        if sorted(table) != first:
            raise ModelError(f"track_{path}{side} has levels {sorted(table)} mV, track_ap has {first} mV")
    if len(first) < 2:
        raise ModelError(f"a Ron table needs two or more levels, not {len(first)}")

    missing = [CAPACITOR.format(path, side) for path, side in levels if CAPACITOR.format(path, side) not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")

    sides = {}
    for (path, side), table in levels.items():
        cs = 1e-12 * finite_figure(figures, CAPACITOR.format(path, side))
        sides[path, side] = Side(tuple(1e-3 * level for level in first), tuple(table[level] for level in first), cs)
    return sides


def from_figures(figures, lags=True):
    """Parameters from bench figures. Without lags the paths take no Ron tables, and each path's
    delay_ns must then hold its whole sampling instant, tracking lag included."""
    own_figures = FIGURES if lags else {name: value for name, value in FIGURES.items() if name != "ron_bottom_kohm"}
    required = list(own_figures) + [pattern.format(path) for path in ("a", "b") for pattern in PATH_FIGURES]
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")

    optional = list(OPTIONAL_FIGURES) + [pattern.format(path) for path in ("a", "b")
                                         for pattern in OPTIONAL_PATH_FIGURES]
    given = {name: default for name, (_, _, default) in OPTIONAL_FIGURES.items()}
    given.update({pattern.format(path): 0.0 for path in ("a", "b") for pattern in OPTIONAL_PATH_FIGURES})
    bad = []
    for name in required + [name for name in optional if name in figures]:
        try:
            given[name] = float(figures[name])
        except (TypeError, ValueError):
            bad.append(f"{name} = {figures[name]!r}")
            continue
        if not math.isfinite(given[name]):
            bad.append(f"{name} = {given[name]}")
    if bad:
        raise ModelError(f"figures that are not finite numbers: {', '.join(bad)}")
    sides = side_tables(figures) if lags else {}

    values = {field: scale * given[name] for name, (field, scale) in own_figures.items()}
    values.update({field: scale * given[name] for name, (field, scale, _) in OPTIONAL_FIGURES.items()})
    for path in ("a", "b"):
        own = {field: scale * given[pattern.format(path)] for pattern, (field, scale) in PATH_FIGURES.items()}
        own.update({field: scale * given[pattern.format(path)]
                    for pattern, (field, scale) in OPTIONAL_PATH_FIGURES.items()})
        values[f"path_{path}"] = Path(**own, positive=sides.get((path, "p")), negative=sides.get((path, "n")))

    parameters = Parameters(**values)
    check(parameters)
    return parameters


def check_side(name, side):
    if not isinstance(side, Side):
        raise ModelError(f"{name} is {side!r}, not a Side")
    try:
        levels = np.asarray(side.levels_v, dtype=float)
        ron = np.asarray(side.ron_ohm, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a Ron table that is not numbers") from None
    if levels.ndim != 1 or levels.size < 2 or ron.shape != levels.shape:
        raise ModelError(f"{name} needs two or more levels with one Ron each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(ron))):
        raise ModelError(f"{name} holds a Ron table that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ModelError(f"{name}.levels_v must rise")
    if np.any(ron < 0):
        raise ModelError(f"{name}.ron_ohm must not be negative")
    cs = side.cs_f
    if isinstance(cs, bool) or not isinstance(cs, Real) or not math.isfinite(cs) or cs <= 0:
        raise ModelError(f"{name}.cs_f is {cs!r} and must be above 0")


def check(parameters):
    groups = [("", parameters)]
    for name in ("path_a", "path_b"):
        own = getattr(parameters, name)
        if not isinstance(own, Path):
            raise ModelError(f"{name} is {own!r}, not a Path")
        groups.append((f"{name}.", own))

    for prefix, group in groups:
        for field in fields(group):
            value = getattr(group, field.name)
            if isinstance(value, Path) or field.name in ("positive", "negative"):
                continue
            if value is None:
                raise ModelError(f"{prefix}{field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ModelError(f"{prefix}{field.name} is not a finite number ({value!r})")

    # Either every side of both paths has its Ron table or none has, so the paths lag alike.
    sides = {f"{name}.{side}": getattr(getattr(parameters, name), side)
             for name in ("path_a", "path_b") for side in ("positive", "negative")}
    given = [name for name, side in sides.items() if side is not None]
    if given and len(given) < len(sides):
        absent = ", ".join(name for name in sides if name not in given)
        raise ModelError(f"{absent} has no Ron table, while {', '.join(given)} has")
    for name in given:
        check_side(name, sides[name])

    ranges = [
        ("dc_gain", parameters.dc_gain > 0, "must be above 0"),
        ("beta", 0 < parameters.beta <= 1, "must lie in (0, 1]"),
        ("tau_s", parameters.tau_s > 0, "must be above 0"),
        ("slew_v_per_us", parameters.slew_v_per_us > 0, "must be above 0"),
        ("period_s", parameters.period_s > 0, "must be above 0"),
        ("settle_s", 0 < parameters.settle_s <= parameters.period_s / 2, "must lie in (0, period_s / 2]"),
        ("memory", abs(parameters.memory) < 1, "must lie between -1 and 1"),
        ("source_ohm", parameters.source_ohm >= 0, "must not be negative"),
        ("ron_bottom_ohm", parameters.ron_bottom_ohm >= 0, "must not be negative"),
    ]
    for name, good, rule in ranges:
        if not good:
            raise ModelError(f"{name} is {getattr(parameters, name)!r} and {rule}")

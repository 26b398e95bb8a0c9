"""Behavioural model of the two sampling paths and their shared OTA.

Held sample k comes from path A for even k and path B for odd k (or the other way round when path B
comes first). Each path samples on the falling edge of its early phase, path A at the clock's fall
and path B at its rise, so the nominal instants lie T/2 apart and each path adds its own delay d_p:

    t_k = t0 + k T/2 + d_p
    G   = 1 / (1 + 1 / (A beta))
    v_k = G (1 + g_p) x(t_k) + o_p + m y_(k-1)
    y_k = v_k - e(v_k - y_(k-1))

The hold starts from the previous held sample, so the OTA must move its output by s = v_k - y_(k-1)
within the settling window t_s. Beyond the linear range SR tau it slews at SR for
t_r = (|s| - SR tau) / SR and then decays with tau, which leaves

    e(s) = s exp(-t_s / tau)                         for |s| <= SR tau
    e(s) = sgn(s) SR tau exp(-(t_s - t_r) / tau)     for t_r < t_s
    e(s) = sgn(s) (|s| - SR t_s)                     while it is still slewing at t_s

Each output sits at vcm + cm_error +/- y_k / 2. The skew between the paths is d_B - d_A, and it is
also the error of the interval from T/2.

The specification's model has the finite gain, the settling time constant, the common-mode error,
the paths' gain and offset mismatch and the timing skew. We add two terms. The memory m is there
because the summing nodes carry a small share of the previous held sample into the next one (the
memory_pct row measures it). The slew rate is there because a full-scale step is slew limited for
its first tens of ns, and a single exponential would understate what such a step leaves behind.
"""

import math
from dataclasses import dataclass, fields
from numbers import Integral, Real

import numpy as np


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Path:
    gain_mismatch: float
    offset_v: float
    delay_s: float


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


@dataclass(frozen=True)
class Samples:
    times: np.ndarray
    paths: tuple
    inputs: np.ndarray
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

    # A constant signal may come back as a scalar.
    inputs = np.asarray(signal(times), dtype=float)
    try:
        inputs = np.broadcast_to(inputs, times.shape).copy()
    except ValueError:
        raise ModelError(f"signal returned shape {inputs.shape} for {count} sampling instants") from None
    if not np.all(np.isfinite(inputs)):
        raise ModelError("signal is not finite at every sampling instant")

    gain = closed_loop_gain(parameters)
    held = np.empty(count)
    previous = previous_v
    for k, path in enumerate(paths):
        own = path_of[path]
        target = gain * (1 + own.gain_mismatch) * inputs[k] + own.offset_v + parameters.memory * previous
        held[k] = target - settling_residual(target - previous, parameters)
        previous = held[k]

    common = parameters.vcm_v + parameters.cm_error_v
    return Samples(times, paths, inputs, held, common + held / 2, common - held / 2)


# bench figure, parameter, scale to SI
FIGURES = {
    "dc_gain": ("dc_gain", 1.0),
    "beta": ("beta", 1.0),
    "tau_ns": ("tau_s", 1e-9),
    "slew_v_per_us": ("slew_v_per_us", 1.0),
    "settle_ns": ("settle_s", 1e-9),
    "cm_error_mv": ("cm_error_v", 1e-3),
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


def from_figures(figures):
    required = list(FIGURES) + [pattern.format(path) for path in ("a", "b") for pattern in PATH_FIGURES]
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")

    given = {name: default for name, (_, _, default) in OPTIONAL_FIGURES.items()}
    bad = []
    for name in required + [name for name in OPTIONAL_FIGURES if name in figures]:
        try:
            given[name] = float(figures[name])
        except (TypeError, ValueError):
            bad.append(f"{name} = {figures[name]!r}")
            continue
        if not math.isfinite(given[name]):
            bad.append(f"{name} = {given[name]}")
    if bad:
        raise ModelError(f"figures that are not finite numbers: {', '.join(bad)}")

    values = {field: scale * given[name] for name, (field, scale) in FIGURES.items()}
    values.update({field: scale * given[name] for name, (field, scale, _) in OPTIONAL_FIGURES.items()})
    for path in ("a", "b"):
        own = {field: scale * given[pattern.format(path)] for pattern, (field, scale) in PATH_FIGURES.items()}
        values[f"path_{path}"] = Path(**own)

    parameters = Parameters(**values)
    check(parameters)
    return parameters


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
            if isinstance(value, Path):
                continue
            if value is None:
                raise ModelError(f"{prefix}{field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ModelError(f"{prefix}{field.name} is not a finite number ({value!r})")

    ranges = [
        ("dc_gain", parameters.dc_gain > 0, "must be above 0"),
        ("beta", 0 < parameters.beta <= 1, "must lie in (0, 1]"),
        ("tau_s", parameters.tau_s > 0, "must be above 0"),
        ("slew_v_per_us", parameters.slew_v_per_us > 0, "must be above 0"),
        ("period_s", parameters.period_s > 0, "must be above 0"),
        ("settle_s", 0 < parameters.settle_s <= parameters.period_s / 2, "must lie in (0, period_s / 2]"),
        ("memory", abs(parameters.memory) < 1, "must lie between -1 and 1"),
    ]
    for name, good, rule in ranges:
        if not good:
            raise ModelError(f"{name} is {getattr(parameters, name)!r} and {rule}")

"""Figures of the transient and loop benches from their raw files."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import (
    MeasureError, average_power, crossings, least_squares, linear_fit, phase_margin,
    settle_error, value_at, worst,
)
from . import stress
from .rawfile import RawFileError, read

SETTLE_DELAY = 400e-9
END_GUARD = 1e-9
PERIOD = 1e-6
FULL_SCALE = 1.0

# hold phase and early sampling phase of each path
PATHS = {"a": ("p2", "p1e"), "b": ("p1", "p2e")}


@dataclass
class Hold:
    path: str
    start: float
    stop: float
    held: float

    @property
    def end(self):
        return self.stop - END_GUARD


class Record:
    def __init__(self, plot):
        self.plot = plot
        self.t = plot.scale
        self.threshold = 0.5 * float(np.mean(plot["vdd"]))

    def __getitem__(self, name):
        return self.plot[name]

    def edges(self, phase, direction):
        return crossings(self.t, self[phase], self.threshold, direction)

    def differential(self, positive, negative):
        return self[positive] - self[negative]

    def holds(self, begin=float("-inf")):
        # Phases that rise before begin are passed over, so that the generator's
        # start-up while the supply ramps is never read as a hold phase.
        output = self.differential("outp", "outn")
        found = []
        for path, (phase, _) in PATHS.items():
            falls = self.edges(phase, "fall")
            rises = self.edges(phase, "rise")
            for start in rises[rises > begin]:
                later = falls[falls > start]
                if later.size == 0:
                    continue
                hold = Hold(path, float(start), float(later[0]), 0.0)
                if hold.end <= hold.start:
                    raise MeasureError(f"hold phase of path {path} at {start:.6g} s is shorter than 1 ns")
                hold.held = float(value_at(self.t, output, hold.end))
                found.append(hold)
        return sorted(found, key=lambda hold: hold.start)

    def instants(self, holds):
        sampled = {path: self.edges(early, "fall") for path, (_, early) in PATHS.items()}
        ends = {path: self.edges(phase, "fall") for path, (phase, _) in PATHS.items()}
        found = []
        for hold in holds:
            before = sampled[hold.path][sampled[hold.path] < hold.start]
            previous_end = ends[hold.path][ends[hold.path] < hold.start]

            # The sampling instant must fall in the track phase just before this hold phase.
            if before.size == 0 or (previous_end.size and before[-1] < previous_end[-1]):
                raise MeasureError(
                    f"no sampling instant of path {hold.path} before its hold phase at {hold.start:.6g} s"
                )
            found.append(float(before[-1]))
        return found

    def inputs(self, holds):
        source = self.differential("inp_src", "inn_src")
        return [float(value) for value in value_at(self.t, source, self.instants(holds))]


def of_path(holds, path):
    return [hold for hold in holds if hold.path == path]


def require(count, needed, what):
    if count < needed:
        raise MeasureError(f"found {count} {what}, need {needed}")


def settle(record, options):
    # One period before the window, so that its first hold phase has a predecessor for its direction.
    holds = record.holds(options.after - PERIOD)
    output = record.differential("outp", "outn")
    errors = {}
    for previous, hold in zip(holds, holds[1:]):
        if hold.start <= options.after:
            continue

        # A hold that follows a level within half of full scale is no full-scale step.
        step = hold.held - previous.held
        if abs(step) <= FULL_SCALE / 2:
            continue
        direction = "up" if step > 0 else "down"
        error = settle_error(record.t, output, hold.start, SETTLE_DELAY, hold.end)
        errors[(hold.path, direction, hold.start)] = 1000 * error

    kinds = {}
    for path in PATHS:
        for direction in ("up", "down"):
            kind = {key: value for key, value in errors.items() if key[:2] == (path, direction)}
            require(len(kind), 1, f"hold phases of path {path} stepping {direction} after {options.after:g} s")
            kinds[f"settle_{path}_{direction}_mv"] = worst(kind, "max")[1]
    figures = {"settle_mv": worst(errors, "max")[1], **kinds}

    # summing nodes against the supply, for the junctions of their PMOS switches
    window = record.t > options.after
    if not np.any(window):
        raise MeasureError(f"no samples after {options.after:g} s")
    above = np.maximum(record["sump"], record["sumn"]) - record["vdd"]
    figures["sum_overshoot_v"] = float(np.max(above[window]))
    return figures


def gain(record, options):
    # One period before the window, so that the first held sample has a predecessor.
    holds = record.holds(options.after - PERIOD)
    previous = dict(zip([hold.start for hold in holds[1:]], holds))
    holds = [hold for hold in holds if hold.start > options.after]
    figures = {}
    errors = []
    memories = []
    for path in PATHS:
        chosen = of_path(holds, path)
        require(len(chosen), options.samples, f"held samples of path {path} after {options.after:g} s")
        inputs = record.inputs(chosen)
        held = [hold.held for hold in chosen]
        slope, intercept = least_squares(inputs, held)
        errors.append(abs(slope - 1))
        figures[f"gain_{path}"] = slope
        figures[f"offset_{path}_mv"] = 1000 * intercept

        # memory: the share of the previous held sample, the other path's, in this one
        if any(hold.start not in previous for hold in chosen):
            raise MeasureError(f"the first held sample of path {path} after {options.after:g} s has no predecessor")
        before = [previous[hold.start].held for hold in chosen]

        # The fit carries the static bend of the transfer too. At ss_hot the held value bends by
        # about -0.003 x^3, and over eight samples a straight fit read part of it as memory.
        x = np.asarray(inputs)
        _, memory, _, _, _ = linear_fit([inputs, before, x ** 2, x ** 3], held)
        memories.append(abs(memory))
        figures[f"memory_{path}_pct"] = 100 * memory
    return {"gain_error_pct": 100 * max(errors), "memory_pct": 100 * max(memories), **figures}


def sample_errors(record, after, samples, prefix):
    holds = record.holds(after)
    require(len(holds), samples, f"held samples after {after:g} s")
    chosen = holds[:samples]
    errors = {
        (hold.path, hold.start): 1000 * abs(hold.held - source)
        for hold, source in zip(chosen, record.inputs(chosen))
    }
    figures = {f"{prefix}error_mv": worst(errors, "max")[1]}
    for path in PATHS:
        kind = {key: value for key, value in errors.items() if key[0] == path}
        require(len(kind), 1, f"held samples of path {path} among the first {samples}")
        figures[f"{prefix}error_{path}_mv"] = worst(kind, "max")[1]
    return figures


def sine(record, options):
    figures = sample_errors(record, options.after, options.samples, "")

    rises = record.edges("p1", "rise")
    rises = rises[rises > options.after]
    require(rises.size, 2, f"rising edges of p1 after {options.after:g} s (one whole period)")
    power = average_power(record.t, record["vdd"], record["ivdd"], rises[0], rises[-1])
    figures["power_uw"] = 1e6 * power
    return figures


def common_mode_error(record, begin, end, needed):
    """Worst output common mode from vcmref at the ends of the phases between begin and end."""
    common = 0.5 * (record["outp"] + record["outn"]) - record["vcmref_src"]
    ends = np.concatenate([record.edges(phase, "fall") for phase in ("p1", "p2")])
    ends = ends[(ends > begin) & (ends <= end)] - END_GUARD
    require(ends.size, needed, f"phase ends between {begin:g} s and {end:g} s")
    return 1000 * float(np.max(np.abs(value_at(record.t, common, ends))))


def wake(record, options):
    # The count starts at pd's fall. pd follows vdd up during the ramp, so a second fall means the
    # deck woke the IP more than once and the record is not the one the rows read.
    falls = record.edges("pd", "fall")
    if falls.size != 1:
        raise MeasureError(f"pd falls {falls.size} times, and a wake-up record needs exactly one fall")
    begin = float(falls[0]) + options.cycles * PERIOD

    figures = {"wake_cm_error_mv": common_mode_error(record, begin, begin + 2 * PERIOD, 4)}
    figures.update(sample_errors(record, begin, options.samples, "wake_"))

    # from the supply's first step, because power-up is where a bootstrap is least controlled
    figures.update(stress.figures(record))
    return figures


def startup(record, options):
    return {"cm_error_mv": common_mode_error(record, options.after, np.inf, options.samples)}


def offset(record, options):
    holds = record.holds(options.after)
    means = {}
    for path in PATHS:
        chosen = of_path(holds, path)
        require(len(chosen), 2, f"hold phases of path {path} after {options.after:g} s")
        means[path] = float(np.mean([hold.held for hold in chosen]))
    return {
        "path_offset_mv": 1000 * abs(means["a"] - means["b"]),
        "offset_a_mv": 1000 * means["a"],
        "offset_b_mv": 1000 * means["b"],
    }


def loop(plot):
    if not plot.is_complex:
        raise MeasureError(f"plot '{plot.plotname}' is not complex, so it holds no ac loop gain")
    margin, unity, dc_gain = phase_margin(plot.scale, plot["loopgain"])
    return {"pm_deg": margin, "unity_mhz": unity / 1e6, "dc_gain_db": dc_gain}


TRANSIENT = {"settle": settle, "gain": gain, "sine": sine, "startup": startup, "offset": offset, "wake": wake}
LOOPS = ("loop", "cmloop")
DEFAULT_SAMPLES = {"gain": 8, "sine": 16, "startup": 4, "wake": 16}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m crest_hold.post")
    parser.add_argument("bench", choices=[*TRANSIENT, *LOOPS])
    parser.add_argument("--after", type=float, default=None, metavar="SECONDS")
    parser.add_argument("--samples", type=int, default=None, metavar="N")
    parser.add_argument("--cycles", type=int, default=None, metavar="N",
                        help="clock periods from pd falling to the first phase end read (wake)")
    options = parser.parse_args(argv)

    if options.bench in LOOPS and options.after is not None:
        parser.error(f"--after does not apply to {options.bench}")
    if options.samples is not None and options.bench not in DEFAULT_SAMPLES:
        parser.error(f"--samples does not apply to {options.bench}")
    if options.bench == "wake":
        if options.after is not None:
            parser.error("--after does not apply to wake, which counts from pd falling")
        if options.cycles is None or options.cycles < 1:
            parser.error("wake needs --cycles of at least 1")
    elif options.cycles is not None:
        parser.error("--cycles applies to wake only")
    if options.samples is None:
        options.samples = DEFAULT_SAMPLES.get(options.bench)
    if options.samples is not None and options.samples < 1:
        parser.error("--samples must be at least 1")
    if options.after is None:
        options.after = 0.0
    return options


def bench_figures(options):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    plot = read(Path(folder) / f"{options.bench}.raw")
    if options.bench in LOOPS:
        return loop(plot)
    return TRANSIENT[options.bench](Record(plot), options)


def check_finite(results):
    for name, value in results.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.9g}")


def main(argv=None):
    options = parse(argv)
    try:
        results = bench_figures(options)
        check_finite(results)
    except (RawFileError, MeasureError) as error:
        print(f"crest_hold.post {options.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())

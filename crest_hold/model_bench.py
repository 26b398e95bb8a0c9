"""Command bench that fits the behavioural model from block simulations and checks it on a 64-point ramp."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, least_squares, linear_fit, phase_margin, value_at
from .model import CAPACITOR as SIDE_CAPACITOR
from .model import TRACK, ModelError, coherent_record, from_figures, held_samples, path_lag, side_tables
from .post import FULL_SCALE, PATHS, PERIOD, Record, of_path, require
from .rawfile import RawFileError, read
from .spectrum import SpectrumError, alias, spur_dbc
from .spectrum import figures as spectrum_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
SPICE = ROOT / "spice"
TOP_LEVEL = SPICE / "crest_hold.spice"
CELLS = ("core", "sampler", "phases", "bias")

# ngspice start-up file of every run
STARTUP = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error\b|timestep too small|aborted|fatal", re.IGNORECASE | re.MULTILINE)

GAIN_AFTER = 4.4e-6
GAIN_SAMPLES = 8
PHASES_AFTER = 1e-6
RAMP_AFTER = 4.4e-6
RAMP_SAMPLES = 64

# full-scale sine at 29/64 of fs in 64 held samples, as the nyquist bench records it
NYQUIST_CYCLES = 29
NYQUIST_POINTS = 64

CAPACITOR = re.compile(SIDE_CAPACITOR.format("[ab]", "[pn]"))

# share of a full-scale step between which its slope is read
SLEW_BAND = (0.3, 0.7)


class BenchError(Exception):
    pass


ERRORS = (BenchError, MeasureError, ModelError, RawFileError, SpectrumError, OSError)


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_os(cls):
        values = {}
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = os.environ.get(key)
            if not value:
                raise BenchError(f"{key} is not set")
            values[key] = Path(value)
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not values[key].is_file():
                raise BenchError(f"{key} names {values[key]}, which is not a file")
        return cls(values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])


# Decks

def top_level():
    # crest_hold is no listed cell: its body comes along, its blocks from the netlist
    lines = [line for line in TOP_LEVEL.read_text().splitlines() if not INCLUDE.match(line)]
    if not any(line.lower().startswith(".subckt crest_hold ") for line in lines):
        raise BenchError(f"{TOP_LEVEL} holds no .subckt crest_hold")
    return lines


def deck(source, environment, first=(), last=(), allowed=()):
    """Deck text of source with the run's header and netlist, and lines added inside its .control block.

    allowed names the unlisted files under spice/ that this deck may include as they stand.
    """
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    plain = []
    text = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            text.append(line)
            continue
        target = (Path(source).parent / match.group(1)).resolve()
        if target == TOP_LEVEL:
            text += top_level()
        elif target.parent == SPICE and target.stem in CELLS:
            continue
        elif target.parent == SPICE and target.stem in allowed:
            plain.append(f".include {target}")
        elif target.parent == SPICE:
            raise BenchError(f"{source} includes {target.name}, which is neither the top level nor a listed cell")
        else:
            text.append(f".include {target}")

    # An allowed file goes ahead of the netlist, because ngspice keeps the first definition of a
    # subcircuit and the netlist's core can carry its own copy.
    text = [lines[0], f".include {environment.header}", *plain, f".include {environment.netlist}", *text]

    starts = [index for index, line in enumerate(text) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(text) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{source} needs exactly one .control block")
    return "\n".join(text[:starts[0] + 1] + list(first) + text[starts[0] + 1:ends[0]] + list(last)
                     + text[ends[0]:]) + "\n"


def simulate(name, text, environment):
    folder = environment.folder
    (folder / ".spiceinit").write_text(STARTUP)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    found = FAILURE.search(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = f"exit {result.returncode}" if result.returncode != 0 else f"'{found.group(0).strip()}'"
        raise BenchError(f"ngspice run {name} failed ({reason}), see {log}")


def transient(folder, name, stop):
    plot = read(folder / f"{name}.raw")
    if plot.is_complex:
        raise MeasureError(f"{name}.raw holds no transient")
    if plot.scale[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}.raw ends at {plot.scale[-1]:.6g} s, before {stop:.6g} s")
    return plot


def number(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", token.lower())
    if not match:
        raise BenchError(f"'{token}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def pwl(text, name):
    """Corner points of the pwl source called name in a deck's text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = [line for line in joined.splitlines() if line.split()[:1] and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"found {len(found)} sources called {name}, need one")
    match = re.search(r"\bpwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if not match:
        raise BenchError(f"source {name} is no pwl source")
    values = [number(token) for token in match.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise BenchError(f"pwl of {name} needs time and value pairs, not {len(values)} numbers")
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) <= 0):
        raise BenchError(f"pwl times of {name} do not increase")
    return times, levels


def differential_source(text, positive="vinp", negative="vinn"):
    points = [pwl(text, name) for name in (positive, negative)]

    def signal(t):
        t = np.asarray(t, dtype=float)
        return np.interp(t, *points[0]) - np.interp(t, *points[1])
    return signal


# Measurements

def loop_figures(plot):
    """Feedback factor, time constant and the fixtures' loaded OTA gain from the loop deck's ac plot."""
    if not plot.is_complex:
        raise MeasureError(f"plot '{plot.plotname}' is not complex, so it holds no ac loop gain")
    f = plot.scale
    loop = np.asarray(plot["loopgain"])
    feedback = np.abs(np.asarray(plot["beta_loop"]))
    margin, unity, _ = phase_margin(f, loop)

    # The deck's DC fixtures close the loop resistively at its lowest frequency, where beta is about
    # 1. beta of the hold phase is read a decade below unity, far above the fixtures' 16 kHz corner.
    beta = float(np.interp(math.log10(unity / 10), np.log10(f), feedback))
    dc_gain = float(abs(loop[0]) / feedback[0])
    if not 0 < beta <= 1:
        raise MeasureError(f"feedback factor {beta:.6g} lies outside (0, 1]")
    if not dc_gain > 1:
        raise MeasureError(f"OTA gain {dc_gain:.6g} is not above 1")
    return {
        "loop_dc_gain": dc_gain,
        "beta": beta,
        "tau_ns": 1e9 / (2 * math.pi * unity),
        "unity_mhz": unity / 1e6,
        "pm_deg": margin,
    }


def slew_rate(record, output, previous, hold):
    step = hold.held - previous.held
    inside = (record.t >= hold.start) & (record.t <= hold.end)
    t, v = record.t[inside], output[inside]
    direction = "rise" if step > 0 else "fall"
    low, high = (crossings(t, v, previous.held + share * step, direction) for share in SLEW_BAND)
    if low.size == 0 or not np.any(high > low[0]):
        raise MeasureError(f"the step of path {hold.path} at {hold.start:.6g} s never crosses "
                           f"{SLEW_BAND[0]:g} and {SLEW_BAND[1]:g} of its size")
    duration = high[high > low[0]][0] - low[0]
    return (SLEW_BAND[1] - SLEW_BAND[0]) * abs(step) / duration / 1e6


def level_figures(record, after, samples, memory_fit=True, bend_fit=True):
    """Each path's gain, offset and bend from held DC levels, with the memory, common-mode, slew and window.

    slope_p, offset_p and bend2_p, bend3_p are the fitted cubic of held - memory * previous against the
    input (a line without bend_fit), so the model with one memory term for both paths gives back the
    held levels.
    """
    # One period before the window, so that its first held sample has a predecessor.
    holds = record.holds(after - PERIOD)
    previous = dict(zip([hold.start for hold in holds[1:]], holds))
    holds = [hold for hold in holds if hold.start > after]
    if any(hold.start not in previous for hold in holds):
        raise MeasureError(f"the first held sample after {after:g} s has no predecessor")

    columns = {}
    memories = {}
    for path in PATHS:
        chosen = of_path(holds, path)
        require(len(chosen), samples, f"held samples of path {path} after {after:g} s")
        x = np.asarray(record.inputs(chosen))
        held = np.array([hold.held for hold in chosen])
        before = np.array([previous[hold.start].held for hold in chosen])
        columns[path] = (x, held, before)

        # The fit carries the static bend too, so that the bend is not read as memory.
        if memory_fit:
            memories[path] = linear_fit([x, before, x ** 2, x ** 3], held)[1]
    memory = float(np.mean(list(memories.values()))) if memory_fit else 0.0

    figures = {"memory": memory}
    for path, (x, held, before) in columns.items():
        if bend_fit:
            slope, bend2, bend3, intercept = linear_fit([x, x ** 2, x ** 3], held - memory * before)
            figures[f"bend2_{path}"] = bend2
            figures[f"bend3_{path}"] = bend3
        else:
            slope, intercept = least_squares(x, held - memory * before)
        figures[f"slope_{path}"] = slope
        figures[f"offset_{path}"] = intercept
        if memory_fit:
            figures[f"memory_{path}"] = memories[path]

    output = record.differential("outp", "outn")
    common = 0.5 * (record["outp"] + record["outn"]) - record["vcmref_src"]
    figures["cm_error"] = float(np.mean(value_at(record.t, common, [hold.end for hold in holds])))
    figures["settle"] = float(np.mean([hold.end - hold.start for hold in holds]))

    rates = [slew_rate(record, output, previous[hold.start], hold) for hold in holds
             if abs(hold.held - previous[hold.start].held) > FULL_SCALE / 2]
    require(len(rates), 1, f"full-scale steps after {after:g} s")
    figures["slew_v_per_us"] = float(np.mean(rates))
    return figures


def sampling_delays(t, clock, early_a, early_b, level, after):
    """Delay of each path's early-phase fall after its clock edge: the clock's fall for A, its rise for B."""
    delays = {}
    edges = {"a": (early_a, "fall"), "b": (early_b, "rise")}
    for path, (early, edge) in edges.items():
        clocks = crossings(t, clock, level, edge)
        falls = crossings(t, early, level, "fall")
        found = []
        for fall in falls[falls > after]:
            before = clocks[clocks < fall]
            if before.size == 0 or fall - before[-1] > PERIOD / 2:
                raise MeasureError(f"early phase of path {path} falls at {fall:.6g} s with no clock {edge} "
                                   f"in the half period before")
            found.append(fall - before[-1])
        require(len(found), 2, f"sampling instants of path {path} after {after:g} s")
        delays[path] = float(np.mean(found))
    return delays


def delay_figures(delays):
    return {
        "delay_a_ns": 1e9 * delays["a"],
        "delay_b_ns": 1e9 * delays["b"],
        "skew_ps": 1e12 * (delays["b"] - delays["a"]),
    }


def switch_figures(log):
    """Each side's tracking Ron by level and its Cs, and the bottom-plate switch, from a switches bench log."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        # ngspice's table of initial node voltages also starts lines with track_ nets, without '='
        if not re.match(r"\s*(track|cs)_\S*\s*=", line):
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or not (TRACK.fullmatch(match.group(1)) or CAPACITOR.fullmatch(match.group(1))):
            raise MeasureError(f"{log}: cannot read '{line.strip()}'")
        name, value = match.groups()
        if name in figures:
            raise MeasureError(f"{log} echoes {name} more than once")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} in {log} is not a number") from None
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise MeasureError(f"{name} = {value} in {log} is not above 0")
    figures["ron_bottom_kohm"] = echoed(log, "ron_bottom_kohm")

    # every side with the same levels and its own Cs
    side_tables(figures)
    return figures


def model_figures(loop, levels, delays, switches):
    """Figures in the form that crest_hold.model.from_figures takes."""
    gain = 1 / (1 + 1 / (loop["dc_gain"] * loop["beta"]))
    figures = {
        "dc_gain": loop["dc_gain"],
        "beta": loop["beta"],
        "tau_ns": loop["tau_ns"],
        "slew_v_per_us": levels["slew_v_per_us"],
        "settle_ns": 1e9 * levels["settle"],
        "cm_error_mv": 1e3 * levels["cm_error"],
    }
    for path in PATHS:
        figures[f"gain_{path}_pct"] = 100 * (levels[f"slope_{path}"] / gain - 1)
        figures[f"offset_{path}_mv"] = 1e3 * levels[f"offset_{path}"]
        if f"bend2_{path}" in levels:
            figures[f"bend2_{path}_per_v"] = levels[f"bend2_{path}"]
            figures[f"bend3_{path}_per_v2"] = levels[f"bend3_{path}"]
    figures.update(delay_figures(delays))
    figures["memory_pct"] = 100 * levels["memory"]
    figures.update(switches)
    return figures


def lag_figures(parameters):
    """Each path's tracking lag at mid scale and its rise to full scale, and the skew of what the paths sample.

    The rise is the mean of the lags at both ends of full scale less the lag at mid scale, the even
    part that gives a sine its third harmonic. It is negative where Ron peaks near mid scale.
    """
    figures = {}
    instants = {}
    for path in PATHS:
        own = getattr(parameters, f"path_{path}")
        if own.positive is None:
            raise ModelError(f"path {path} of the model has no tracking lag")
        middle = float(path_lag(parameters, own, 0.0))
        full = float(np.mean(path_lag(parameters, own, np.array([-FULL_SCALE / 2, FULL_SCALE / 2]))))
        figures[f"lag_{path}_ns"] = 1e9 * middle
        figures[f"lag_rise_{path}_ps"] = 1e12 * (full - middle)
        instants[path] = own.delay_s + middle
    figures["sampling_skew_ps"] = 1e12 * (instants["b"] - instants["a"])
    return figures


def nyquist_figures(parameters):
    """SFDR and third harmonic of the model's held samples of a full-scale sine at 29/64 of fs."""
    _, held = coherent_record(parameters, NYQUIST_CYCLES, NYQUIST_POINTS, FULL_SCALE / 2)
    return {
        "model_sfdr_db": spectrum_figures(held, NYQUIST_CYCLES).sfdr_db,
        "model_h3_dbc": spur_dbc(held, NYQUIST_CYCLES, alias(3 * NYQUIST_CYCLES, NYQUIST_POINTS)),
    }


def ramp_holds(record, after, count):
    holds = record.holds(after)
    require(len(holds), count, f"held samples after {after:g} s")
    holds = holds[:count]
    paths = "".join(hold.path for hold in holds)
    if paths != "ab" * (count // 2) + "a" * (count % 2):
        raise MeasureError(f"held samples after {after:g} s do not alternate from path A: {paths}")
    return holds


def sampling_instants(record, holds):
    falls = {path: record.edges(early, "fall") for path, (_, early) in PATHS.items()}
    instants = []
    for hold in holds:
        before = falls[hold.path][falls[hold.path] < hold.start]
        if before.size == 0:
            raise MeasureError(f"no sampling instant of path {hold.path} before its hold at {hold.start:.6g} s")
        instants.append(before[-1])
    return np.array(instants)


def compare(record, parameters, signal, after=RAMP_AFTER, count=RAMP_SAMPLES):
    """Worst difference of the model's held samples from the transistors', and what is left of it."""
    holds = ramp_holds(record, after, count)
    held = np.array([hold.held for hold in holds])
    inputs = np.array(record.inputs(holds))

    # The pwl read from the deck must be the source that ran.
    source = record.differential("inp_src", "inn_src")
    if np.max(np.abs(signal(record.t) - source)) > 1e-5:
        raise MeasureError("the deck's pwl input differs from the simulated source")

    clock = record.edges("clk_src", "fall")
    clock = clock[clock > after]
    require(clock.size, 1, f"clock falls after {after:g} s")
    t0 = float(clock[0])

    # the model's own warm-up at the ramp's first value, to give its first memory term
    first = float(signal(np.array([0.0]))[0])
    warm = held_samples(parameters, lambda t: np.full_like(t, first), 8, t0=t0 - 4 * PERIOD)
    model = held_samples(parameters, signal, count, t0=t0, first_path="a", previous_v=float(warm.held[-1]))

    instants = sampling_instants(record, holds)
    apart = np.max(np.abs(model.times - instants))
    if apart > PERIOD / 8:
        raise MeasureError(f"model and transistor sampling instants lie {apart:.6g} s apart")

    residual = held - model.held
    figures = {
        "match_mv": 1e3 * float(np.max(np.abs(residual))),
        "line_mv": 1e3 * float(np.max(np.abs(held - inputs))),
    }
    bends = []
    for path in PATHS:
        mine = np.array([hold.path == path for hold in holds])
        slope, intercept = least_squares(inputs[mine], residual[mine])
        figures[f"match_{path}_mv"] = 1e3 * float(np.max(np.abs(residual[mine])))
        figures[f"residual_gain_{path}_pct"] = 100 * slope
        figures[f"residual_offset_{path}_mv"] = 1e3 * intercept
        bends.append(np.max(np.abs(residual[mine] - slope * inputs[mine] - intercept)))
    figures["residual_bend_mv"] = 1e3 * float(max(bends))
    return figures


# Runs

def echoed(log, name):
    """The value that a deck echoed as 'name = value' in its log, which must appear exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", Path(log).read_text(errors="replace"),
                       re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log} echoes {name} {len(found)} times, need once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} in {log} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} in {log} is not finite")
    return value


def run_core_gain(environment):
    # The OTA's gain comes from the core's own DC deck, because the loop deck's 10 Mohm fixtures
    # load the outputs and read its DC loop gain about 8 dB low at tt.
    simulate("core_gain", deck(BENCH / "core_gain.sp", environment), environment)
    return 10 ** (echoed(environment.folder / "core_gain.log", "gain_db") / 20)


def run_ota(environment):
    return {**run_loop(environment), "dc_gain": run_core_gain(environment)}


def run_loop(environment):
    # The loop deck as the loop rows run it, with the feedback factor written beside its loop gain.
    # ac1 is the deck's voltage-injection run.
    text = deck(BENCH / "loop.sp", environment, last=[
        "let beta_loop = (ac1.v(sump) - ac1.v(sumn)) / (ac1.v(outf) - ac1.v(outnf))",
        "write model_loop.raw loopgain beta_loop",
    ])
    simulate("loop", text, environment)
    return loop_figures(read(environment.folder / "model_loop.raw"))


def run_gain(environment):
    simulate("gain", deck(BENCH / "gain.sp", environment), environment)
    record = Record(transient(environment.folder, "gain", 12.6e-6))
    return level_figures(record, GAIN_AFTER, GAIN_SAMPLES)


DUTY_CASES = "let duty_cases = 1\n"


def run_phases(environment):
    # Only the deck's main transient gives the sampling delays, so its duty-cycle cases are turned off.
    text = deck(BENCH / "phases.sp", environment, first=["save v(clock)"],
                last=["write model_phases.raw v(clock) v(p1e) v(p2e) v(vdd)"])
    if text.count(DUTY_CASES) != 1:
        raise BenchError(f"phases.sp sets its duty-cycle cases {text.count(DUTY_CASES)} times, not once")
    text = text.replace(DUTY_CASES, "let duty_cases = 0\n")
    simulate("phases", text, environment)
    plot = transient(environment.folder, "model_phases", 3e-6)
    level = 0.5 * float(np.mean(plot["vdd"]))
    return sampling_delays(plot.scale, plot["clock"], plot["p1e"], plot["p2e"], level, PHASES_AFTER)


def run_switches(environment):
    # switches.sp includes the CMFB's plain schematic beside the sampler, exactly as signoff runs it.
    simulate("switches", deck(BENCH / "switches.sp", environment, allowed=("cmfb",)), environment)
    return switch_figures(environment.folder / "switches.log")


def run_ramp(environment, parameters):
    source = BENCH / "ramp.sp"
    simulate("ramp", deck(source, environment), environment)
    record = Record(transient(environment.folder, "ramp", 36.6e-6))
    return compare(record, parameters, differential_source(source.read_text()))


def finite(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def cpu_note(program):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"{program}: ngspice {children.ru_utime + children.ru_stime:.1f} CPU-s, "
          f"python {own.ru_utime + own.ru_stime:.1f} CPU-s", file=sys.stderr)


def main():
    try:
        environment = Environment.from_os()
        loop = run_ota(environment)
        levels = run_gain(environment)
        delays = run_phases(environment)
        switches = run_switches(environment)
        figures = model_figures(loop, levels, delays, switches)
        parameters = from_figures(figures)
        results = run_ramp(environment, parameters)
        results.update(nyquist_figures(parameters))
        results.update(lag_figures(parameters))
        results.update(figures)
        results["unity_mhz"] = loop["unity_mhz"]
        results["loop_dc_gain"] = loop["loop_dc_gain"]
        for path in PATHS:
            results[f"memory_{path}_pct"] = 100 * levels[f"memory_{path}"]
        finite(results)
    except ERRORS as error:
        print(f"crest_hold.model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        cpu_note("crest_hold.model_bench")
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())

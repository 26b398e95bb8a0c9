"""Command bench of the interleaving spur, from each seed's path gains, offsets and whole sampling instants."""

import math
import os
import sys

import numpy as np

from .measure import MeasureError, crossings, linear_fit, value_at
from .model import coherent_record, from_figures
from .model_bench import (
    BENCH, ERRORS, Environment, cpu_note, deck, finite, report, run_loop, simulate, slew_rate, transient,
)
from .post import FULL_SCALE, PATHS, PERIOD, Record, of_path, require
from .spectrum import spur_dbc

AFTER = 3e-6
STOP = 9.2e-6
HELD = 6
# the nyquist bench's tone, 29/64 of fs, because the image at fs/2 - fin is set by each path's gain
# and instant at fin itself
TONE_HZ = 906.25e3

# 29/64 of fs, full scale, in a record of 16 times 64 samples
CYCLES = 29
POINTS = 64
REPEATS = 16
AMPLITUDE = 0.5

# each path's clock edge: A samples at the clock's fall, B at its rise
EDGES = {"a": "fall", "b": "rise"}


def sine_fit(times, values, frequency):
    """Amplitude, phase and mean of values = R sin(w t + phase) + c at times, fitted beside a third harmonic.

    A path's third harmonic is about -90 dBc at tt. Fitted without it, four samples a path of the nyquist
    bench's record at tt gave a difference of the paths' gains from -2.8e-5 to 1.1e-4 and of their
    instants from -12 to 2 ps, depending on where the samples fell, against 1.4e-6 and -5.1 ps from all
    32 samples a path.
    """
    w = 2 * math.pi * frequency
    times = np.asarray(times, dtype=float)
    sine, cosine, _, _, mean = linear_fit(
        [np.sin(w * times), np.cos(w * times), np.sin(3 * w * times), np.cos(3 * w * times)], values)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), mean


def nominal_instants(record, holds, path):
    """The clock edge that starts each hold's sampling, from the bench's clock source."""
    edges = crossings(record.t, record["clk_src"], record.threshold, EDGES[path])
    found = []
    for hold in holds:
        before = edges[edges < hold.start]
        if before.size == 0 or hold.start - before[-1] > PERIOD / 2:
            raise MeasureError(f"no clock {EDGES[path]} in the half period before the hold of path {path} "
                               f"at {hold.start:.6g} s")
        found.append(float(before[-1]))
    return np.array(found)


def path_figures(record, frequency=TONE_HZ, after=AFTER, count=HELD):
    """Each path's gain, offset and delay from its clock edge, fitted to its held samples of the sine.

    The source is fitted at the same instants in the same way, so what the fit leaves out of a
    sine sampled on a coarse grid is the same on both sides of the comparison.
    """
    holds = record.holds(after)
    source = record.differential("inp_src", "inn_src")
    figures = {}
    for path in PATHS:
        chosen = of_path(holds, path)
        require(len(chosen), count, f"held samples of path {path} after {after:g} s")
        chosen = chosen[:count]
        instants = nominal_instants(record, chosen, path)
        held_amplitude, held_phase, held_mean = sine_fit(instants, [hold.held for hold in chosen], frequency)
        input_amplitude, input_phase, input_mean = sine_fit(instants, value_at(record.t, source, instants), frequency)
        if not input_amplitude > 0.1 * FULL_SCALE:
            raise MeasureError(f"the input at the instants of path {path} fits a sine of only {input_amplitude:.6g} V")

        # A delay beyond a quarter period of the tone would be a slipped edge, not a sampling instant.
        lag = (held_phase - input_phase) % (2 * math.pi)
        if lag > math.pi:
            lag -= 2 * math.pi
        if abs(lag) > math.pi / 2:
            raise MeasureError(f"path {path} holds the input {lag:.6g} rad late, more than a quarter cycle")
        figures[f"slope_{path}"] = held_amplitude / input_amplitude
        figures[f"offset_{path}"] = held_mean - held_amplitude / input_amplitude * input_mean
        figures[f"delay_{path}"] = lag / (2 * math.pi * frequency)
    return figures


def settling_figures(record, after=AFTER):
    """Slew rate, settling window and output common mode of the sine's holds."""
    holds = record.holds(after - PERIOD)
    previous = dict(zip([hold.start for hold in holds[1:]], holds))
    holds = [hold for hold in holds if hold.start > after]
    output = record.differential("outp", "outn")
    rates = [slew_rate(record, output, previous[hold.start], hold) for hold in holds
             if hold.start in previous and abs(hold.held - previous[hold.start].held) > FULL_SCALE / 2]
    require(len(rates), 1, f"steps of more than half of full scale after {after:g} s")
    common = 0.5 * (record["outp"] + record["outn"]) - record["vcmref_src"]
    return {
        "slew_v_per_us": float(np.mean(rates)),
        "settle": float(np.mean([hold.end - hold.start for hold in holds])),
        "cm_error": float(np.mean(value_at(record.t, common, [hold.end for hold in holds]))),
    }


def model_figures(loop, paths, settling):
    """Figures in the form that crest_hold.model.from_figures takes, with no tracking-lag tables: the
    fitted delay holds each path's edge and its tracking lag together."""
    figures = {
        "dc_gain": loop["loop_dc_gain"],
        "beta": loop["beta"],
        "tau_ns": loop["tau_ns"],
        "slew_v_per_us": settling["slew_v_per_us"],
        "settle_ns": 1e9 * settling["settle"],
        "cm_error_mv": 1e3 * settling["cm_error"],
    }
    gain = 1 / (1 + 1 / (loop["loop_dc_gain"] * loop["beta"]))
    for path in PATHS:
        figures[f"gain_{path}_pct"] = 100 * (paths[f"slope_{path}"] / gain - 1)
        figures[f"offset_{path}_mv"] = 1e3 * paths[f"offset_{path}"]
        figures[f"delay_{path}_ns"] = 1e9 * paths[f"delay_{path}"]
    figures["skew_ps"] = 1e12 * (paths["delay_b"] - paths["delay_a"])
    return figures


def spur(parameters):
    _, held = coherent_record(parameters, CYCLES, POINTS, AMPLITUDE, REPEATS)
    return spur_dbc(held, CYCLES * REPEATS, (POINTS // 2 - CYCLES) * REPEATS)


def main():
    try:
        environment = Environment.from_os()

        # The loop deck's two ac runs take a few seconds and give the shared OTA's terms of this seed.
        # The core's DC deck is left out, because with a seed's offset its open differential loop
        # rails and reads the gain far too low. The loop deck's loaded gain sets the model's
        # closed-loop gain instead, and each path's gain is fitted against it, so the model gives
        # back the fitted slopes exactly. The sine gives each path's gain, offset and whole sampling
        # instant, the edge and the tracking lag of this seed's own circuit together.
        loop = run_loop(environment)
        simulate("spur", deck(BENCH / "spur.sp", environment), environment)
        record = Record(transient(environment.folder, "spur", STOP))
        figures = model_figures(loop, path_figures(record), settling_figures(record))
        results = {"spur_dbc": spur(from_figures(figures, lags=False)), **figures}
        finite(results)
    except ERRORS as error:
        print(f"crest_hold.spur_bench: {error}", file=sys.stderr)
        return 1
    finally:
        cpu_note(f"crest_hold.spur_bench, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command bench of the interleaving spur, from each seed's path gains, offsets, sampling instants and lags."""

import os
import sys

from .model import coherent_record, from_figures
from .model_bench import (
    BENCH, ERRORS, Environment, cpu_note, deck, finite, level_figures, model_figures, report, run_ota,
    run_switches, sampling_delays, simulate, transient,
)
from .post import Record
from .spectrum import spur_dbc

LEVELS_AFTER = 3.4e-6
LEVELS_SAMPLES = 4
LEVELS_STOP = 7.6e-6

# 29/64 of fs, full scale, in a record of 16 times 64 samples
CYCLES = 29
POINTS = 64
REPEATS = 16
AMPLITUDE = 0.5


def run_levels(environment):
    simulate("spur", deck(BENCH / "spur.sp", environment), environment)
    record = Record(transient(environment.folder, "spur", LEVELS_STOP))
    levels = level_figures(record, LEVELS_AFTER, LEVELS_SAMPLES, memory_fit=False, bend_fit=False)
    delays = sampling_delays(record.t, record["clk_src"], record["p1e"], record["p2e"], record.threshold,
                             LEVELS_AFTER)
    return levels, delays


def spur(parameters):
    _, held = coherent_record(parameters, CYCLES, POINTS, AMPLITUDE, REPEATS)
    return spur_dbc(held, CYCLES * REPEATS, (POINTS // 2 - CYCLES) * REPEATS)


def main():
    try:
        environment = Environment.from_os()

        # The loop deck's two ac runs and the core's DC deck take a few seconds and give the shared
        # OTA's terms of this seed. The switches deck gives each path's tracking lag with this seed's
        # mismatch, so a difference in Ron between the paths reaches the spur as skew.
        loop = run_ota(environment)
        levels, delays = run_levels(environment)
        switches = run_switches(environment)
        figures = model_figures(loop, levels, delays, switches)

        # Four samples a path at three levels fit no memory term and no bend, and neither adds a
        # spur at fs/2 - fin when both paths share it.
        del figures["memory_pct"]
        results = {"spur_dbc": spur(from_figures(figures)), **figures}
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

"""Spectrum of held samples of a full-scale sine near fs/2, from the nyquist bench's raw file."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, least_squares
from .post import PATHS, Record, check_finite, print_figures, require
from .rawfile import RawFileError, read
from .spectrum import SpectrumError, alias, bin_powers, coherent_frequency, figures, spur_dbc, tone

# A tone that misses its bin by 1e-5 of a bin leaks about -100 dBc into the bins beside it, well
# below any spur that the row has to see. The deck's sources are exact, so a good run misses by far less.
BIN_TOLERANCE = 1e-5

HARMONICS = (2, 3, 5)


def held_samples(record, options):
    holds = record.holds(options.after)
    if len(holds) != options.samples:
        raise MeasureError(
            f"found {len(holds)} held samples after {options.after:g} s, "
            f"and a coherent record needs exactly {options.samples}"
        )
    for previous, hold in zip(holds, holds[1:]):
        if hold.path == previous.path:
            raise MeasureError(f"path {hold.path} holds twice in a row, at {previous.start:.6g} s and {hold.start:.6g} s")
    return holds


def sample_rate(holds, instants):
    periods = []
    for path in PATHS:
        times = [instant for hold, instant in zip(holds, instants) if hold.path == path]
        require(len(times), 2, f"sampling instants of path {path}")
        period, _ = least_squares(np.arange(len(times)), times)
        periods.append(period)
    return 2 / float(np.mean(periods))


def tone_frequency(record, start, stop):
    source = record.differential("inp_src", "inn_src")
    window = (record.t >= start) & (record.t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the input has no points between {start:.6g} s and {stop:.6g} s")
    times, values = record.t[window], source[window]

    # A sine crosses any level within its swing once a period in each direction.
    level = 0.5 * (float(np.max(values)) + float(np.min(values)))
    rises = crossings(times, values, level, "rise")
    require(rises.size, 2, f"rising crossings of the input between {start:.6g} s and {stop:.6g} s")
    period, _ = least_squares(np.arange(rises.size), rises)
    return 1 / period


def check_coherent(record, holds, samples, options):
    count, cycles = options.samples, options.cycles
    instants = record.instants(holds)
    rate = sample_rate(holds, instants)
    expected = coherent_frequency(rate, cycles, count)

    # The input must make exactly the record's cycles between its sampling instants.
    frequency = tone_frequency(record, instants[0], holds[-1].stop)
    missed = (frequency - expected) * count / rate
    if abs(missed) > BIN_TOLERANCE:
        raise MeasureError(
            f"the input at {frequency:.9g} Hz makes {cycles + missed:.6f} cycles in {count} samples "
            f"at {rate:.9g} S/s, not {cycles}, so the tone does not sit in bin {cycles}"
        )

    powers = bin_powers(samples)
    largest = int(np.argmax(powers[1:])) + 1
    if largest != cycles:
        raise MeasureError(f"the largest bin of the held samples is {largest}, not the tone's bin {cycles}")


def spectrum_figures(samples, cycles):
    count = samples.size
    bins = {f"h{order}_dbc": alias(order * cycles, count) for order in HARMONICS}
    bins["image_dbc"] = count // 2 - cycles
    for name, bin in bins.items():
        if bin in (0, cycles):
            raise MeasureError(f"{name} falls in bin {bin} of a {count}-sample record with {cycles} cycles")

    powers = bin_powers(samples)
    others = [bin for bin in range(1, count // 2 + 1) if bin != cycles]
    worst_bin = max(others, key=lambda bin: powers[bin])
    overall = figures(samples, cycles)
    return {
        "sfdr_db": overall.sfdr_db,
        "sndr_db": overall.sndr_db,
        **{name: spur_dbc(samples, cycles, bin) for name, bin in bins.items()},
        "worst_bin": worst_bin,
        "tone_v": tone(samples, cycles),
    }


def nyquist(record, options):
    holds = held_samples(record, options)
    samples = np.array([hold.held for hold in holds])
    check_coherent(record, holds, samples, options)
    return spectrum_figures(samples, options.cycles)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m crest_hold.nyquist")
    parser.add_argument("--after", type=float, required=True, metavar="SECONDS",
                        help="the record starts with the first hold phase after this time")
    parser.add_argument("--samples", type=int, required=True, metavar="N", help="held samples in the record")
    parser.add_argument("--cycles", type=int, required=True, metavar="M", help="cycles of the tone in the record")
    options = parser.parse_args(argv)

    # The paths alternate, so an odd count would give one path more samples and move the image off a bin.
    if options.samples < 4 or options.samples % 2:
        parser.error("--samples must be even and at least 4")
    if math.gcd(options.cycles, options.samples) != 1 or not 0 < options.cycles < options.samples / 2:
        parser.error(f"{options.cycles} cycles in {options.samples} samples is not a coherent record: "
                     "the cycles must lie below half the samples and share no factor with them")
    return options


def main(argv=None):
    options = parse(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        results = nyquist(Record(read(Path(folder) / "nyquist.raw")), options)
        check_finite(results)
    except (RawFileError, MeasureError, SpectrumError) as error:
        print(f"crest_hold.nyquist: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())

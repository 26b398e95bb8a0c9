"""SNDR, ENOB and SFDR of the behavioural model at each corner of a signoff run, written to doc/spectrum.rst."""

import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .model import START_SAMPLES, ModelError, coherent_record, from_figures
from .spectrum import (
    SpectrumError, bin_powers, coherent_sine, figures, quantise, spur_dbc,
)

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/signoff/crest_hold-extracted")
LIMITS = ROOT / "signoff" / "crest_hold.limits.toml"
DOCUMENT = ROOT / "doc" / "spectrum.rst"
PLOT = ROOT / "doc" / "plots" / "spectrum.png"
GENERATOR = "crest_hold/spectrum_report.py"
WIDTH = 100

# 4096 samples at 2 MS/s, odd prime cycle counts: about 62 kHz, 500 kHz and 906 kHz
COUNT = 4096
CYCLES = (127, 1021, 1861)
AMPLITUDE = 0.5
BITS = 10
FULL_SCALE = 1.0

LOG = "spec/model/{corner}/command.log"
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")

# signoff keeps the bench's stderr in the same log, and the CPU note is all that a good run puts there
NOTE = re.compile(r"crest_hold\.model_bench: ngspice [0-9.]+ CPU-s, python [0-9.]+ CPU-s")

# log figure, heading, format
SHOWN = (
    ("dc_gain", "OTA gain", "{:.0f}"),
    ("tau_ns", "tau (ns)", "{:.2f}"),
    ("slew_v_per_us", "Slew (V/us)", "{:.1f}"),
    ("skew_ps", "Skew (ps)", "{:.1f}"),
    ("sampling_skew_ps", "Skew with lag (ps)", "{:.1f}"),
    ("lag_ns", "Lag (ns)", "{:.3f}"),
    ("lag_rise_ps", "Lag rise (ps)", "{:.1f}"),
    ("bend3_per_v2", "a3 (1/V^2)", "{:.2e}"),
    ("gain_mismatch_pct", "Gain A - B (%)", "{:.4f}"),
    ("memory_pct", "Memory (%)", "{:.4f}"),
    ("match_mv", "Ramp match (mV)", "{:.3f}"),
)

# figures of the table that come from both paths' own
DERIVED = {
    "gain_mismatch_pct": (("gain_a_pct", "gain_b_pct"), lambda a, b: a - b),
    "lag_ns": (("lag_a_ns", "lag_b_ns"), lambda a, b: (a + b) / 2),
    "lag_rise_ps": (("lag_rise_a_ps", "lag_rise_b_ps"), lambda a, b: max(a, b, key=abs)),
    "bend3_per_v2": (("bend3_a_per_v2", "bend3_b_per_v2"), lambda a, b: (a + b) / 2),
}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    log: Path
    figures: dict
    parameters: object


@dataclass(frozen=True)
class Row:
    corner: str
    cycles: int
    frequency: float
    model: object
    quantised: object


# Reading the run

def corner_names(limits=LIMITS):
    with open(limits, "rb") as source:
        corners = tomllib.load(source).get("corner", [])
    names = [corner.get("name") for corner in corners]
    if not names or not all(names):
        raise ReportError(f"{limits} lists no named corners")
    return names


def read_log(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or NOTE.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise ReportError(f"{path}, line {number}: cannot read '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}, line {number}: {name} is not a number ('{text}')") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {name} is not finite ('{text}')")
        if name in values:
            raise ReportError(f"{path}, line {number}: {name} is printed twice")
        values[name] = value
    if not values:
        raise ReportError(f"{path} holds no figures")
    return values


def read_run(folder, corners):
    if not folder.is_dir():
        raise ReportError(f"run folder {folder} does not exist")
    read = []
    for name in corners:
        log = folder / LOG.format(corner=name)
        if not log.is_file():
            raise ReportError(f"{log} is missing, so the run has no model bench log at corner {name}")
        values = read_log(log)
        try:
            parameters = from_figures(values)
        except ModelError as error:
            raise ReportError(f"{log}: {error}") from None
        needed = [figure for figure, _, _ in SHOWN if figure not in DERIVED]
        needed += [source for sources, _ in DERIVED.values() for source in sources]
        missing = [figure for figure in needed if figure not in values]
        if missing:
            raise ReportError(f"{log}: missing figures: {', '.join(missing)}")
        for figure, (sources, combine) in DERIVED.items():
            values[figure] = combine(*(values[source] for source in sources))
        read.append(Corner(name, log, values, parameters))
    return read


def core_source(folder):
    """Whether the run simulated the drawn core or its schematic, from the netlists signoff kept."""
    extracted = (folder / "netlists" / "core.spice").is_file()
    schematic = (folder / "netlists" / "core.schematic.spice").is_file()
    if extracted == schematic:
        raise ReportError(f"cannot tell from {folder / 'netlists'} whether the core was extracted "
                          "or a schematic")
    return "extracted" if extracted else "schematic"


# Records and figures

def held_record(parameters, cycles, count=COUNT):
    return coherent_record(parameters, cycles, count, AMPLITUDE)


def corner_rows(name, parameters, cycles=CYCLES):
    rows = []
    for count in cycles:
        frequency, held = held_record(parameters, count)
        quantised = quantise(held, BITS, FULL_SCALE)
        rows.append(Row(name, count, frequency, figures(held, count), figures(quantised, count)))
    return rows


# Document

def simple_table(header, rows, spans=None):
    """reStructuredText simple table, with an optional row of column spans above the headings."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    spans = spans or []
    columns = 0
    for text, size in spans:
        inside = range(columns, columns + size)
        short = len(text) - (sum(widths[index] for index in inside) + 2 * (size - 1))
        if short > 0:
            widths[inside[-1]] += short
        columns += size

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    border = "  ".join("=" * width for width in widths)
    lines = [border]
    if spans:
        texts, rules = [], []
        columns = 0
        for text, size in spans:
            width = sum(widths[columns:columns + size]) + 2 * (size - 1)
            texts.append(text.ljust(width))
            rules.append("-" * width)
            columns += size
        lines += ["  ".join(texts).rstrip(), "  ".join(rules)]
    lines += [line(header), border]
    lines += [line(row) for row in rows]
    lines.append(border)
    return "\n".join(lines)


def number(value, pattern):
    return "inf" if math.isinf(value) else pattern.format(value)


def results_table(rows):
    spans = [("Input", 2), ("Model alone", 3), (f"Model and {BITS}-bit quantiser", 3)]
    header = ["Corner", "fin (kHz)"] + ["SNDR (dB)", "ENOB (bit)", "SFDR (dB)"] * 2
    cells = []
    for row in rows:
        cells.append([row.corner, f"{row.frequency / 1e3:.1f}"] + [
            text for result in (row.model, row.quantised)
            for text in (number(result.sndr_db, "{:.1f}"), number(result.enob, "{:.2f}"),
                         number(result.sfdr_db, "{:.1f}"))
        ])
    return simple_table(header, cells, spans)


def parameter_table(corners):
    header = ["Corner"] + [heading for _, heading, _ in SHOWN]
    cells = [[corner.name] + [pattern.format(corner.figures[name]) for name, _, pattern in SHOWN]
             for corner in corners]
    return simple_table(header, cells)


def relative(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def log_times(corners):
    stamps = sorted(datetime.fromtimestamp(corner.log.stat().st_mtime, timezone.utc) for corner in corners)
    first, last = stamps[0], stamps[-1]
    if first.date() != last.date():
        return f"between {first:%Y-%m-%d %H:%M} and {last:%Y-%m-%d %H:%M} UTC"
    if f"{first:%H:%M}" == f"{last:%H:%M}":
        return f"on {first:%Y-%m-%d} at {first:%H:%M} UTC"
    return f"on {first:%Y-%m-%d} between {first:%H:%M} and {last:%H:%M} UTC"


def image_dbc(ratio):
    return "no image" if ratio == 0 else f"{20 * math.log10(ratio):.1f} dBc"


def worst_image(corners, rows):
    """The lowest model-alone SFDR, with the spurs that the skew, the gain mismatch and the lag alone would give."""
    worst = min(rows, key=lambda row: row.model.sfdr_db)
    corner = next(corner for corner in corners if corner.name == worst.corner)
    a, b = corner.parameters.path_a, corner.parameters.path_b
    skew = 1e-12 * corner.figures["sampling_skew_ps"]
    rise = 1e-12 * corner.figures["lag_rise_ps"]
    return paragraph(f"""The lowest SFDR of the model alone is {worst.model.sfdr_db:.1f} dB, at {worst.corner}
        and {worst.frequency / 1e3:.1f} kHz. There the skew of {skew * 1e12:.1f} ps between what the
        paths sample at mid scale (their early edges and their tracking lags) would on its own put the
        image at fs/2 - fin at {image_dbc(math.pi * worst.frequency * abs(skew))}, and their gain
        mismatch on its own at
        {image_dbc(abs(a.gain_mismatch - b.gain_mismatch) / (2 + a.gain_mismatch + b.gain_mismatch))}.
        The tracking lag {"rises" if rise >= 0 else "falls"} by {abs(rise) * 1e12:.1f} ps from mid scale
        to full scale, which on its own puts the third harmonic near 2 pi fin dtau / 4,
        {image_dbc(math.pi * worst.frequency * abs(rise) / 2)}.""")


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), WIDTH, break_on_hyphens=False)


def heading(text, underline):
    return f"{text}\n{underline * len(text)}"


def quantiser_alone(rate, cycles):
    exact = coherent_sine(rate, cycles, COUNT, AMPLITUDE)
    return figures(quantise(exact, BITS, FULL_SCALE), cycles)


def document(folder, corners, rows, source, spur):
    names = ", ".join(corner.name for corner in corners[:-1]) + f" and {corners[-1].name}"
    run = "signoff run" if (folder / "report.json").is_file() else "signoff sim of the model bench"
    core = ("the drawn core extracted (capacitance only)" if source == "extracted"
            else "the core as a schematic")
    tones = ", ".join(f"{count}" for count in CYCLES[:-1]) + f" and {CYCLES[-1]}"
    shown = next(row for row in rows if row.corner == corners[0].name and row.cycles == CYCLES[-1])
    alone = quantiser_alone(2 / corners[0].parameters.period_s, CYCLES[-1])

    parts = [
        f".. Generated by {GENERATOR} (make spectrum) from a signoff run folder. Do not edit.",
        heading("Spectrum of the held samples", "="),
        paragraph(f"""The SAR ADC converts each held sample, so what it sees of crest-hold is the spectrum of
            the held samples of a sine. A record long enough for a spectrum ({COUNT} held samples, about
            {COUNT / 2e3:.0f} ms) is far longer than any transient bench of the whole circuit, so the
            figures below come from the behavioural model (crest_hold.model). Its parameters at each
            corner are the ones that the model bench fitted from block simulations (the loop, gain,
            phases and switches decks), checked against the transistors on a 64-point ramp. They are
            model figures, not a transistor spectrum."""),
        paragraph(f"""The parameters were read from {relative(folder)}, a {run} with {core} and the
            sampler, phase generator and bias network as schematics with estimated wire loads. Its model
            bench logs of {names} were written {log_times(corners)}."""),
        heading("Records", "-"),
        paragraph(f"""Each record holds {COUNT} held samples at 2 MS/s of a 1 Vpp differential sine with
            {tones} cycles, so every tone falls in one bin and no sample repeats. The model starts from
            0 V, and its first {START_SAMPLES} samples are dropped. The figures are taken once from the held
            samples as the model gives them and once after an ideal {BITS}-bit mid-rise quantiser over
            a 1 V full scale (crest_hold.spectrum.quantise). SNDR counts every bin except DC and the
            signal, and SFDR is read against the largest of those bins."""),
        paragraph("""Note that the model carries no noise, so the model-alone figures hold only its
            settling, its memory, its static bend, the tracking lag of each side and the two paths' gain,
            offset and timing mismatch. The sampled noise that the noise_uvrms row judges is not in
            them."""),
        heading("Results", "-"),
        results_table(rows),
        worst_image(corners, rows),
        paragraph(f"""For comparison, the quantiser alone, fed the exact sine of {CYCLES[-1]} cycles,
            gives {alone.sndr_db:.1f} dB SNDR, {alone.enob:.2f} bits and {alone.sfdr_db:.1f} dB SFDR.
            Its error moves with the sine's amplitude and phase, so a tenth or two of a dB either way is
            the quantiser's own scatter."""),
        paragraph("""The model's parameters as the model bench printed them are listed below. Skew is
            that of the paths' early edges, and skew with lag adds the difference of their tracking lags
            at mid scale. Lag is the mean of both paths' lags at mid scale, lag rise the change of a path's
            lag from mid scale to full scale (the path whose change is larger), and a3 the mean of the
            paths' cubic bends. Gain A - B is
            gain_a_pct - gain_b_pct, and the ramp match is the worst difference between the model and the
            transistors over the ramp."""),
        parameter_table(corners),
        heading(f"Spectrum at {shown.frequency / 1e3:.1f} kHz", "-"),
        ".. image:: plots/spectrum.png",
        paragraph(f"""The plot shows the quantised record at {shown.corner} in dB of a full-scale sine in
            each bin. A gain or timing mismatch between the paths puts an image at fs/2 - fin, which is
            marked. In the model alone, before the quantiser, the image lies at {spur:.1f} dBc."""),
    ]
    return "\n\n".join(parts) + "\n"


def plot(path, corner, row, held):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rate = 2 / corner.parameters.period_s
    quantised = quantise(held, BITS, FULL_SCALE)
    powers = bin_powers(quantised)
    dbfs = 10 * np.log10(np.maximum(powers, 1e-30) / (AMPLITUDE ** 2 / 2))
    frequency = np.arange(powers.size) * rate / COUNT / 1e3
    image = COUNT // 2 - row.cycles

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(frequency, dbfs, lw=0.5, color="C0")
    # marker just above the bin, so the trace stays visible under it
    axis.plot(frequency[image], dbfs[image] + 5, "v", ms=6, color="C3",
              label=f"fs/2 - fin, {frequency[image]:.1f} kHz: {dbfs[image]:.1f} dBFS")
    axis.set_xlim(0, rate / 2 / 1e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"{corner.name}, {row.frequency / 1e3:.1f} kHz, model and {BITS}-bit quantiser", fontsize=9)
    axis.grid(lw=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Command

def report(folder, document_path, plot_path, corners):
    read = read_run(folder, corners)
    source = core_source(folder)
    rows = [row for corner in read for row in corner_rows(corner.name, corner.parameters)]

    first = read[0]
    shown = next(row for row in rows if row.corner == first.name and row.cycles == CYCLES[-1])
    _, held = held_record(first.parameters, shown.cycles)
    spur = spur_dbc(held, shown.cycles, COUNT // 2 - shown.cycles)

    text = document(folder, read, rows, source, spur)
    plot(plot_path, first, shown, held)
    document_path.parent.mkdir(parents=True, exist_ok=True)
    document_path.write_text(text)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help=f"signoff run folder with the model bench logs (default {RUN})")
    parser.add_argument("--doc", type=Path, default=DOCUMENT)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--limits", type=Path, default=LIMITS, help="configuration that lists the corners")
    args = parser.parse_args(argv)

    try:
        rows = report(args.run, args.doc, args.plot, corner_names(args.limits))
    except (ReportError, ModelError, SpectrumError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"spectrum_report: {error}", file=sys.stderr)
        return 1
    print(results_table(rows))
    print(f"wrote {args.doc} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write doc/characteristics.rst and the corner plots from the last sign-off runs."""
import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist"
TYPICAL = "tt"
DASH = "\u2013"
NOT_RUN = "not run"

# The model and spur benches run the behavioural model, never a netlist.
MODEL_BENCHES = {"model", "spur"}

PLOTS = (
    ("corners_settle.png", ("settle_mv",)),
    ("corners_gain.png", ("gain_error_pct",)),
    ("corners_cm.png", ("cm_error_mv",)),
    ("corners_pm.png", ("pm_deg", "cm_pm_deg")),
    ("corners_function.png", ("function",)),
    ("corners_noise_power.png", ("noise_uvrms", "power_uw")),
    ("corners_model.png", ("model_match_mv",)),
    ("corners_spur.png", ("spur_dbc",)),
    ("corners_sfdr.png", ("sfdr_db",)),
)

# The model bench prints the model's SFDR near fs/2, which the SFDR plot shows beside the transistors'.
MODEL_LOG = "crest_hold-extracted/spec/model/{corner}/command.log"
MODEL_SFDR = re.compile(r"^model_sfdr_db\s*=\s*(\S+)\s*$", re.MULTILINE)


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: str
    config: str
    extracted: bool

    @property
    def pass_name(self):
        return "extracted pass" if self.extracted else "schematic pass"


RUNS = (
    Run("crest_hold-extracted", "signoff/crest_hold.toml", True),
    Run("crest_hold-schematic", "signoff/crest_hold.toml", False),
    Run("core", "signoff/core.toml", True),
)


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    temp: float | None
    sample: int | None
    value: float
    unit: str

    @property
    def where(self):
        if self.sample is not None:
            return f"{self.corner}, sample {self.sample}"
        if self.temp is not None:
            return f"{self.corner}, {self.temp:g} C"
        return self.corner


@dataclass
class Config:
    specs: list
    corners: dict
    benches: dict
    drawn: set


@dataclass
class Line:
    spec: dict
    netlist: str
    run: Run
    values: list
    status: str
    cells: dict = field(default_factory=dict)


# csv of one run

def parse_where(text):
    match = re.fullmatch(r"(\w+)(?: temp=(-?[\d.]+)| sample (\d+))?", text)
    if not match:
        raise DatasheetError(f"cannot read where '{text}'")
    corner, temp, sample = match.groups()
    return corner, None if temp is None else float(temp), None if sample is None else int(sample)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the sign-off run has not been made or did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise DatasheetError(f"{path}:1: expected the header '{HEADER}'")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 5 or not all(part.strip() for part in fields):
            raise DatasheetError(f"{path}:{number}: expected five fields, got '{line}'")
        row, where, text, unit, _ = (part.strip() for part in fields)
        try:
            number_value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value '{text}' is not finite")
        try:
            corner, temp, sample = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append(Value(row, corner, temp, sample, number_value, unit))
    return values


def read_statuses(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the sign-off run has not been made or did not finish")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the spec items ({error})") from None
    return {item["name"]: (item["status"], "pending" in item) for item in items}


# configuration

def read_config(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    config = Config([], {}, {}, set())
    if "include" in data:
        included = read_config(ROOT / data["include"])
        config.specs += included.specs
        config.corners.update(included.corners)
    config.specs += data.get("spec", [])
    config.corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    config.benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    config.drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return config


def defined_cells(deck, seen=None):
    seen = set() if seen is None else seen
    deck = deck.resolve()
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    cells = set()
    for line in deck.read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        subcircuit = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if include:
            cells |= defined_cells(deck.parent / include.group(1).strip("'\""), seen)
        elif subcircuit:
            cells.add(subcircuit.group(1).lower())
    return cells


def netlist_of(spec, run, config):
    bench = spec["figure"].split(".")[0]
    if bench not in config.benches:
        return "model" if bench in MODEL_BENCHES else "no bench yet"

    # A command bench names its cells, and a deck reaches them by .include.
    entry = config.benches[bench]
    if "deck" in entry:
        cells = defined_cells(ROOT / entry["deck"])
    else:
        cells = set(entry.get("cell", []))
    netlist = "extracted core" if run.extracted and config.drawn & cells else "schematic"

    # The model bench compares the model with the transistors, and the spur comes from the model
    # with parameters from the transistors.
    if bench in MODEL_BENCHES:
        return f"model, fitted on the {netlist}"
    return netlist


# picking

def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def worst_sample(spec, samples):
    if "max" in spec and "min" not in spec:
        return max(samples, key=lambda value: value.value)
    if "min" in spec and "max" not in spec:
        return min(samples, key=lambda value: value.value)
    middle = (spec["min"] + spec["max"]) / 2
    return max(samples, key=lambda value: abs(value.value - middle))


def summarize(spec, values, corners):
    """Least, typical, greatest and worst-sample figures of one row in one run, as Value or text."""
    samples = [value for value in values if value.sample is not None]
    nominal = [value for value in values if value.sample is None]
    if spec.get("samples"):
        summary = dict.fromkeys(("minimum", "typical", "maximum"), DASH)
        summary["worst"] = worst_sample(spec, samples) if samples else NOT_RUN
        return summary

    typical_temp = corners.get(TYPICAL, {}).get("temp")
    typical = [
        value for value in nominal
        if value.corner == TYPICAL and value.temp in (None, typical_temp)
    ]
    expected = spec.get("corners", list(corners))
    return {
        "minimum": min(nominal, key=lambda value: value.value) if nominal else NOT_RUN,
        "typical": typical[0] if typical else NOT_RUN if TYPICAL in expected else DASH,
        "maximum": max(nominal, key=lambda value: value.value) if nominal else NOT_RUN,
        "worst": DASH,
    }


def status_of(spec, values, verdict):
    stretch = "stretch, " if spec.get("stretch") else ""
    pending = ", pending" if verdict and verdict[1] else ""
    if not values:
        return f"{stretch}{NOT_RUN}{pending}"
    if verdict is None:
        if stretch:
            return "stretch"
        raise DatasheetError(f"row {spec['name']} has values but its run's report gives it no status")
    return stretch + {"pass": "met", "fail": "unmet"}.get(verdict[0], verdict[0]) + pending


def cell_text(entry, with_where=True):
    if isinstance(entry, str):
        return entry
    text = f"{entry.value:.4g}"
    return f"{text} ({entry.where})" if with_where else text


def collect(build, runs=RUNS):
    """Every row of every configuration, with one Line for each run that judges it."""
    configs = {}
    lines = {}
    for run in runs:
        folder = Path(build) / run.folder
        values = read_values(folder / "spec" / "values.csv")
        verdicts = read_statuses(folder / "report.json")
        if run.config not in configs:
            configs[run.config] = read_config(ROOT / run.config)
        config = configs[run.config]

        specs = {spec["name"]: spec for spec in config.specs}
        for value in values:
            if value.row not in specs:
                raise DatasheetError(f"{folder}: row {value.row} is not a [[spec]] row of {run.config}")
            unit = specs[value.row].get("unit", value.unit)
            if value.unit != unit:
                raise DatasheetError(f"{folder}: row {value.row} is in {value.unit}, its limit in {unit}")
            if value.corner not in config.corners:
                raise DatasheetError(f"{folder}: row {value.row} names an unknown corner {value.corner}")

        for spec in config.specs:
            own = [value for value in values if value.row == spec["name"]]
            line = Line(spec, netlist_of(spec, run, config), run, own,
                        status_of(spec, own, verdicts.get(spec["name"])))
            line.cells = summarize(spec, own, config.corners)
            lines.setdefault(spec["name"], []).append(line)
    return merge(lines)


def merge(lines):
    """Drop a run's line where another run gave the same netlist the same figures."""
    merged = {}
    for name, group in lines.items():
        kept = []
        for line in group:
            twin = next((other for other in kept if other.netlist == line.netlist), None)
            if twin is None:
                kept.append(line)
            elif twin.values != line.values or twin.status != line.status:
                if not twin.netlist.endswith(")"):
                    twin.netlist += f" ({twin.run.pass_name})"
                line.netlist += f" ({line.run.pass_name})"
                kept.append(line)
        merged[name] = kept
    return merged


# table

def render(lines):
    out = [
        ".. Generated by scripts/datasheet.py from the last sign-off runs. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 30 10 10 8 10 10 10 8",
        "",
    ]
    heads = ("Row", "What it is", "Limit", "Min", "Typ (tt)", "Max", "Worst of mismatch samples",
             "Netlist", "Status")
    out += table_row(heads)
    for group in lines.values():
        for index, line in enumerate(group):
            spec = line.spec
            out += table_row((
                f"``{spec['name']}``",
                spec.get("about", "") if index == 0 else "as above",
                limit_text(spec),
                cell_text(line.cells["minimum"]),
                cell_text(line.cells["typical"], with_where=False),
                cell_text(line.cells["maximum"]),
                cell_text(line.cells["worst"]),
                line.netlist,
                line.status,
            ))
    return "\n".join(out) + "\n"


def table_row(cells):
    first, *rest = cells
    return [f"   * - {first}"] + [f"     - {cell}" for cell in rest]


# plots

def model_sfdr(build, corners):
    """The model bench's model_sfdr_db at each corner of the extracted pass that has a log."""
    found = {}
    for corner in corners:
        log = Path(build) / MODEL_LOG.format(corner=corner)
        if not log.is_file():
            continue
        match = MODEL_SFDR.search(log.read_text(errors="replace"))
        if not match:
            raise DatasheetError(f"{log} holds no model_sfdr_db")
        found[corner] = float(match.group(1))
    return found


def plot(lines, corners, folder, build=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for filename, rows in PLOTS:
        present = [row for row in rows if any(line.values for line in lines.get(row, []))]
        for row in rows:
            if row not in present:
                print(f"datasheet: {row} has no values yet, left out of {filename}")
        if not present:
            continue

        figure, axes = plt.subplots(1, len(present), figsize=(6, 3), dpi=100, squeeze=False)
        for axis, row in zip(axes[0], present):
            panel(axis, lines[row], corners)
            if row == "sfdr_db" and build is not None:
                model_panel(axis, model_sfdr(build, corners), corners)
        figure.tight_layout()
        figure.savefig(folder / filename, metadata={"Software": None})
        plt.close(figure)
        written.append(folder / filename)
    return written


def place_of(value):
    return value.corner if value.temp is None else f"{value.corner}\n{value.temp:g} C"


def panel(axis, group, corners):
    spec = group[0].spec
    order = list(corners)
    ordered = sorted(
        (value for line in group for value in line.values),
        key=lambda value: (order.index(value.corner), -math.inf if value.temp is None else value.temp),
    )
    places = list(dict.fromkeys(place_of(value) for value in ordered))

    # Each run's points sit a little apart so that equal figures stay visible.
    markers = ("o", "s", "^", "D")
    for index, line in enumerate(group):
        if not line.values:
            continue
        shift = (index - (len(group) - 1) / 2) * 0.12
        xs = [places.index(place_of(value)) + shift for value in line.values]
        axis.plot(xs, [value.value for value in line.values], markers[index % len(markers)],
                  ms=4, ls="none", label=line.netlist)

    for key in ("min", "max"):
        if key in spec:
            axis.axhline(spec[key], color="tab:red", ls="--", lw=1, label=f"limit, {limit_text(spec)}")
    if "max" in spec and all(value.value >= 0 for line in group for value in line.values):
        axis.set_ylim(bottom=0)
    axis.set_xticks(range(len(places)), places, fontsize=8)
    axis.set_xlim(-0.5, len(places) - 0.5)
    axis.set_title(spec["name"], fontsize=9)
    axis.set_ylabel(spec.get("unit", ""), fontsize=8)
    axis.tick_params(axis="y", labelsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="best")


def model_panel(axis, figures, corners):
    if not figures:
        print("datasheet: no model bench log gives model_sfdr_db, left out of the SFDR plot")
        return
    places = [label.get_text() for label in axis.get_xticklabels()]
    points = [(places.index(corner), value) for corner, value in figures.items() if corner in places]
    axis.plot([x + 0.25 for x, _ in points], [value for _, value in points], "x", ms=5, ls="none",
              color="tab:green", label="model (extracted pass)")
    axis.legend(fontsize=6, loc="best")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"),
                        help="folder that holds the sign-off runs")
    parser.add_argument("--doc", default=str(ROOT / "doc"),
                        help="folder for characteristics.rst and plots/")
    args = parser.parse_args(argv)

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("datasheet: matplotlib is not installed, run make setup and use build/venv/bin/python",
              file=sys.stderr)
        return 1

    try:
        lines = collect(args.build)
        corners = {}
        for run in RUNS:
            corners.update(read_config(ROOT / run.config).corners)
        table = Path(args.doc) / "characteristics.rst"
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text(render(lines))
        print(f"datasheet: wrote {table}")
        for path in plot(lines, corners, Path(args.doc) / "plots", args.build):
            print(f"datasheet: wrote {path}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

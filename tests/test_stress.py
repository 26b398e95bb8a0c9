import numpy as np
import pytest

from crest_hold import stress
from crest_hold.measure import MeasureError
from crest_hold.post import Record
from crest_hold.rawfile import read
from conftest import CASES
from waveforms import write_raw

NETLISTS = {name: (CASES / "stress" / f"{name}.spice").read_text()
            for name in ("sampler", "crest_hold", "stimulus")}
POINTS = 50


def tracking(**changes):
    """Columns of one track phase: input at 0.9 V, boosted gate one vdd above it."""
    levels = {"vdd": 1.8, "inp": 0.9, "xdut.p1b": 0.0, "xdut.p2b": 0.0}
    for path in ("xsa", "xsb"):
        levels |= {f"xdut.{path}.boot_top_p": 2.7, f"xdut.{path}.boot_gate_p": 2.7,
                   f"xdut.{path}.boot_bottom_p": 0.9, f"xdut.{path}.top_p": 0.9}
    columns = {"time": np.arange(POINTS) * 1e-9}
    for name, level in levels.items():
        columns[f"v({name})"] = np.full(POINTS, level)
    for name, (point, level) in changes.items():
        columns[f"v({name})"][point] = level
    return columns


def figures(tmp_path, columns, sampler=None):
    write_raw(tmp_path / "sine.raw", columns)
    record = Record(read(tmp_path / "sine.raw"))
    return stress.figures(record, sampler or NETLISTS["sampler"], NETLISTS["crest_hold"], NETLISTS["stimulus"])


def test_steady_tracking_is_at_the_limits_of_the_supply(tmp_path):
    result = figures(tmp_path, tracking())
    assert result["boot_overstress_mv"] == pytest.approx(0, abs=1e-9)
    assert result["boot_forward_mv"] == pytest.approx(0, abs=1e-9)


def test_one_point_of_gate_overshoot_on_path_b(tmp_path):
    result = figures(tmp_path, tracking(**{"xdut.xsb.boot_gate_p": (17, 2.9)}))
    assert result["boot_overstress_mv"] == pytest.approx(200, rel=1e-9)


def test_p_well_above_the_deep_n_well(tmp_path):
    # vdd dips to 0.25 V below the lower plate, which forward-biases the p-well to deep n-well junction
    result = figures(tmp_path, tracking(**{"vdd": (30, 0.65)}))
    assert result["boot_forward_mv"] == pytest.approx(250, rel=1e-9)


def test_pmos_drain_above_its_well(tmp_path):
    result = figures(tmp_path, tracking(**{"xdut.xsa.boot_top_p": (5, 2.5), "xdut.xsa.boot_gate_p": (5, 2.5)}))
    assert result["boot_forward_mv"] == pytest.approx(0, abs=1e-9)
    result = figures(tmp_path, tracking(**{"vdd": (5, 2.95)}))
    assert result["boot_forward_mv"] == pytest.approx(250, rel=1e-9)


def test_a_node_not_saved_fails(tmp_path):
    columns = tracking()
    del columns["v(xdut.xsb.boot_gate_p)"]
    with pytest.raises(MeasureError, match="xsb.boot_gate_p"):
        figures(tmp_path, columns)


def test_a_sampler_without_bootstrap_fails(tmp_path):
    plain = "\n".join(line for line in NETLISTS["sampler"].splitlines()
                      if not line.lower().startswith(("xboot_", "+")))
    with pytest.raises(MeasureError, match="no bootstrap device"):
        figures(tmp_path, tracking(), plain)

import math

import numpy as np
import pytest

from crest_hold.measure import MeasureError
from crest_hold.model import from_figures, held_samples
from crest_hold.post import Record
from crest_hold.rawfile import RawFileError, read
from crest_hold.spur_bench import TONE_HZ, model_figures, path_figures, settling_figures, spur
import waveforms
from waveforms import bench, write_raw

GAIN = {"a": 0.998, "b": 1.003}
OFFSET = {"a": 0.4e-3, "b": -1.1e-3}

# The synthetic paths sample 4 ns before the half period (waveforms' early phases fall at 496 ns and
# 996 ns). The clock falls at 490 ns and rises at 1000 ns, so path A samples 6 ns after its edge and
# path B 4 ns before its own.
CLOCK_FALL, CLOCK_RISE = 490e-9, 1000e-9
DELAY = {"a": 6e-9, "b": -4e-9}


def clock(t, fall=CLOCK_FALL, rise=CLOCK_RISE):
    """A clock with 1 ns edges centred on its rise and fall in every period."""
    rise, fall = rise % 1e-6, fall % 1e-6
    corners = []
    for start in np.arange(-1, round(t[-1] / 1e-6) + 2) * 1e-6:
        for edge, before, after in ((rise, 0.0, waveforms.VDD), (fall, waveforms.VDD, 0.0)):
            corners += [(start + edge - 0.5e-9, before), (start + edge + 0.5e-9, after)]
    corners.sort()
    return np.interp(t, *zip(*corners))


def spur_record(tmp_path, frequency=TONE_HZ, bend=0.0, **changes):
    columns, holds = bench(11, lambda t: 0.5 * np.sin(2 * np.pi * frequency * t), gain=GAIN, offset=OFFSET,
                           tau={"a": 20e-9, "b": 20e-9}, bend=bend)
    columns["clk_src"] = clock(columns["time"], **changes)
    write_raw(tmp_path / "spur.raw", columns)
    return Record(read(tmp_path / "spur.raw")), holds


def test_each_path_gain_offset_and_whole_instant(tmp_path):
    record, _ = spur_record(tmp_path)
    figures = path_figures(record, after=1e-6)
    for path in ("a", "b"):
        assert figures[f"slope_{path}"] == pytest.approx(GAIN[path], rel=1e-6)
        assert figures[f"offset_{path}"] == pytest.approx(OFFSET[path], abs=1e-8)
        assert figures[f"delay_{path}"] == pytest.approx(DELAY[path], abs=1e-13)


def test_a_third_harmonic_leaves_the_gain_at_fin_and_the_instant(tmp_path):
    # A cubic bend b puts 3/4 b A^2 into the fundamental's gain and b A^3 / 4 into the third harmonic,
    # here -58 dBc, far above the circuit's, so a fit that took it for the fundamental would show.
    bend = 0.02
    record, _ = spur_record(tmp_path, bend=bend)
    figures = path_figures(record, after=1e-6)
    for path in ("a", "b"):
        assert figures[f"slope_{path}"] == pytest.approx(GAIN[path] + 0.75 * bend * 0.5 ** 2, rel=1e-6)
        assert figures[f"offset_{path}"] == pytest.approx(OFFSET[path], abs=1e-8)
        assert figures[f"delay_{path}"] == pytest.approx(DELAY[path], abs=1e-13)


def test_a_later_clock_edge_is_an_earlier_instant(tmp_path):
    record, _ = spur_record(tmp_path, fall=CLOCK_FALL + 2e-9)
    figures = path_figures(record, after=1e-6)
    assert figures["delay_a"] == pytest.approx(DELAY["a"] - 2e-9, abs=1e-13)
    assert figures["delay_b"] == pytest.approx(DELAY["b"], abs=1e-13)


def test_swapped_edges_fail(tmp_path):
    # path A read from the clock's rise is half a period out, far beyond any sampling instant
    record, _ = spur_record(tmp_path, fall=1000e-9, rise=490e-9)
    with pytest.raises(MeasureError):
        path_figures(record, after=1e-6)


def test_too_few_held_samples_fail(tmp_path):
    record, _ = spur_record(tmp_path)
    with pytest.raises(MeasureError, match="held samples of path"):
        path_figures(record, after=5.5e-6)


def test_missing_clock_or_truncated_file_fails(tmp_path):
    columns, _ = bench(11, lambda t: 0.5 * np.sin(2 * np.pi * TONE_HZ * t))
    write_raw(tmp_path / "spur.raw", columns)
    with pytest.raises((MeasureError, RawFileError), match="clk_src"):
        path_figures(Record(read(tmp_path / "spur.raw")), after=1e-6)

    record, _ = spur_record(tmp_path)
    path = tmp_path / "spur.raw"
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    with pytest.raises(RawFileError):
        read(path)


def test_model_spur_follows_the_fitted_skew(tmp_path):
    record, _ = spur_record(tmp_path)
    loop = {"loop_dc_gain": 1e9, "beta": 0.8, "tau_ns": 10.0}
    settling = {"slew_v_per_us": 10.0, "settle": 490e-9, "cm_error": 0.0}
    paths = path_figures(record, after=1e-6)
    paths |= {"slope_a": 1.0, "slope_b": 1.0, "offset_a": 0.0, "offset_b": 0.0}
    figures = model_figures(loop, paths, settling)
    assert figures["skew_ps"] == pytest.approx(-10e3, abs=1e-3)

    # 10 ns of skew at 906.25 kHz: 20 log10(pi fin dt)
    fin = 29 / 64 * 2e6
    assert spur(from_figures(figures, lags=False)) == pytest.approx(20 * math.log10(math.pi * fin * 10e-9), abs=0.1)


def test_settling_of_the_sine_holds(tmp_path):
    record, _ = spur_record(tmp_path)
    figures = settling_figures(record, after=1e-6)
    assert figures["cm_error"] == pytest.approx(0.0, abs=1e-12)
    # each hold from its phase's rise to 1 ns before its fall
    assert figures["settle"] == pytest.approx(495e-9, rel=1e-6)
    assert figures["slew_v_per_us"] > 0

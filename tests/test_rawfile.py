import re

import numpy as np
import pytest

from crest_hold.rawfile import RawFileError, read

TAU = 1e-6


@pytest.fixture
def rc(ngspice):
    return ngspice("rc.cir")


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_matches_rc_step(rc, form):
    plot = read(rc / f"rc_tran_{form}.raw")
    assert plot.plotname == "Transient Analysis"
    assert not plot.is_complex
    t = plot.scale
    assert plot.scale_name == "time" and t[-1] == pytest.approx(5e-6)

    # the 1 ns input ramp acts as a step at 0.5 ns
    late = t > 20e-9
    expected = 1 - np.exp(-(t[late] - 0.5e-9) / TAU)
    assert np.max(np.abs(plot["out"][late] - expected)) < 2e-4
    assert plot["v(out)"] is plot["OUT"]

    source = plot["in"]
    assert np.all(source[t >= 1e-9] == pytest.approx(1.0))
    resistor_current = (source - plot["v(out)"]) / 1e3
    np.testing.assert_allclose(plot["i(vin)"], -resistor_current, atol=1e-12)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_matches_rc_pole(rc, form):
    plot = read(rc / f"rc_ac_{form}.raw")
    assert plot.is_complex and plot.scale_name == "frequency"
    f = plot.scale
    assert f.dtype == float and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    expected = 1 / (1 + 2j * np.pi * f * TAU)
    np.testing.assert_allclose(plot["out"], expected, rtol=1e-9)


def test_binary_and_ascii_agree(rc):
    binary = read(rc / "rc_tran_binary.raw")
    ascii = read(rc / "rc_tran_ascii.raw")
    for name in ("time", "out", "in", "i(vin)"):
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_several_plots_in_one_file(rc, form):
    plots = read(rc / f"rc_both_{form}.raw", all_plots=True)
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].is_complex and not plots[1].is_complex
    assert read(rc / f"rc_both_{form}.raw").plotname == "Transient Analysis"
    np.testing.assert_allclose(plots[1]["out"], read(rc / "rc_tran_binary.raw")["out"])


@pytest.mark.parametrize("deck", ["rc_batch.cir", "rc_batch_ascii.cir"])
def test_batch_raw_file_holds_every_analysis(ngspice, deck):
    folder = ngspice(deck, "-r", "batch.raw")
    plots = read(folder / "batch.raw", all_plots=True)
    assert sorted(plot.plotname for plot in plots) == ["AC Analysis", "Operating Point", "Transient Analysis"]
    assert read(folder / "batch.raw").plotname == plots[-1].plotname
    operating = next(plot for plot in plots if plot.plotname == "Operating Point")
    assert operating["out"][0] == pytest.approx(0.0, abs=1e-12)
    ac = next(plot for plot in plots if plot.is_complex)
    np.testing.assert_allclose(ac["out"], 1 / (1 + 2j * np.pi * ac.scale * TAU), rtol=1e-9)


def test_missing_vector_and_file(rc):
    plot = read(rc / "rc_tran_binary.raw")
    assert "outp" not in plot
    with pytest.raises(RawFileError, match="no vector 'outp'"):
        plot["outp"]
    with pytest.raises(RawFileError, match="cannot read"):
        read(rc / "absent.raw")


def replace(old, new):
    def change(data):
        assert old in data
        return data.replace(old, new, 1)
    return change


def more_points(data):
    count = int(re.search(rb"No. Points: *(\d+)", data).group(1))
    return re.sub(rb"No. Points: *\d+", b"No. Points: %d" % (count + 1), data, count=1)


def text_value(data):
    lines = data.split(b"\n")
    first = lines.index(b"Values:") + 1
    assert lines[first + 1].startswith(b"\t")
    lines[first + 1] = b"\tabc"
    return b"\n".join(lines)


def cut_binary(data):
    return data[:-12]


def header_only(data):
    return data[:data.index(b"Binary:\n") + 8]


def cut_ascii_line(data):
    lines = data.split(b"\n")
    return b"\n".join(lines[:len(lines) // 2]) + b"\n"


def cut_ascii_number(data):
    return data.rstrip()[:-5]


def garbage_after(data):
    return data + b"\x00\x01junk"


BINARY_DAMAGE = {
    "cut block": cut_binary,
    "header only": header_only,
    "more points": more_points,
    "more variables": replace(b"No. Variables: 4", b"No. Variables: 5"),
    "fewer variables": replace(b"No. Variables: 4", b"No. Variables: 3"),
    "no variables line": replace(b"Variables:\n\t0", b"\t0"),
    "no binary line": replace(b"Binary:\n", b""),
    "no flags": replace(b"Flags: real\n", b""),
    "odd flags": replace(b"Flags: real", b"Flags: weird"),
    "text count": lambda data: re.sub(rb"No. Points: *\d+", b"No. Points: many", data),
    "bad index": replace(b"\t2\tv(in)", b"\t7\tv(in)"),
    "unknown line": replace(b"Plotname:", b"Plot name:"),
    "trailing garbage": garbage_after,
}

ASCII_DAMAGE = {
    "cut at a line": cut_ascii_line,
    "cut in a number": cut_ascii_number,
    "more points": more_points,
    "fewer variables": replace(b"No. Variables: 4", b"No. Variables: 3"),
    "no values line": replace(b"Values:\n", b""),
    "text value": text_value,
    "bad point number": replace(b"\n 3\t", b"\n 9\t"),
    "header only": lambda data: data[:data.index(b"Values:")],
}


@pytest.mark.parametrize("damage", BINARY_DAMAGE.values(), ids=BINARY_DAMAGE.keys())
def test_damaged_binary_file_raises(rc, tmp_path, damage):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage((rc / "rc_tran_binary.raw").read_bytes()))
    with pytest.raises(RawFileError):
        read(path)


@pytest.mark.parametrize("damage", ASCII_DAMAGE.values(), ids=ASCII_DAMAGE.keys())
def test_damaged_ascii_file_raises(rc, tmp_path, damage):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage((rc / "rc_tran_ascii.raw").read_bytes()))
    with pytest.raises(RawFileError):
        read(path)


def test_cut_complex_block_raises(rc, tmp_path):
    path = tmp_path / "damaged.raw"
    path.write_bytes((rc / "rc_ac_binary.raw").read_bytes()[:-8])
    with pytest.raises(RawFileError, match="cut off"):
        read(path)

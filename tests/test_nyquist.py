import math
import re

import numpy as np
import pytest

from crest_hold.nyquist import main
from conftest import run_module
from waveforms import bench, write_raw


FREQUENCY = 906.25e3
AMPLITUDE = 0.5
AFTER = "4e-6"
RECORD = ["--after", AFTER, "--samples", "64", "--cycles", "29"]

# Four periods before the record and 32 us of it, as in the deck. The run stops inside the 65th hold phase.
PERIODS = 37
STOP = 36.2e-6

NAMES = ["sfdr_db", "sndr_db", "h2_dbc", "h3_dbc", "h5_dbc", "image_dbc", "worst_bin", "tone_v"]
FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+", re.MULTILINE)


def sine(frequency=FREQUENCY):
    return lambda t: AMPLITUDE * np.sin(2 * np.pi * frequency * t + 0.3)


def record(source=None, stop=STOP, **options):
    columns, _ = bench(PERIODS, source or sine(), **options)
    kept = columns["time"] <= stop
    return {name: values[kept] for name, values in columns.items() if name not in ("sump", "sumn", "ivdd")}


def cubic_for(dbc):
    # a x + b x^3 puts b A^3 / 4 in the third harmonic and adds 3 b A^3 / 4 to the tone
    ratio = 10 ** (dbc / 20)
    return 4 * ratio / ((1 - 3 * ratio) * AMPLITUDE**2)


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(columns, *arguments):
        if columns is not None:
            write_raw(tmp_path / "nyquist.raw", columns)
        code = main(list(arguments or RECORD))
        output, errors = capsys.readouterr()
        if code != 0:
            assert output == "" and errors.startswith("crest_hold.nyquist: ")
            run.error = errors
            return None
        assert errors == ""
        found = {}
        for line in output.splitlines():
            name, _, value = line.partition(" = ")
            found[name] = float(value)
        return found
    return run


def test_known_third_harmonic(post):
    bend = cubic_for(-75)
    result = post(record(bend=bend))
    assert list(result) == NAMES
    assert result["h3_dbc"] == pytest.approx(-75, abs=0.5)
    assert result["sfdr_db"] == pytest.approx(75, abs=0.5)
    assert result["sndr_db"] == pytest.approx(75, abs=0.5)

    # 3 x 29 = 87 folds to bin 23
    assert result["worst_bin"] == 23
    assert result["tone_v"] == pytest.approx(AMPLITUDE * (1 + 3 * bend * AMPLITUDE**2 / 4), rel=1e-6)
    for name in ("h2_dbc", "h5_dbc", "image_dbc"):
        assert result[name] < -150, name


def test_second_and_fifth_harmonics_in_their_bins(post):
    # an input that carries them, held by an ideal sample-and-hold
    def distorted(t):
        phase = 2 * np.pi * FREQUENCY * t
        return sine()(t) + AMPLITUDE * (10 ** (-80 / 20) * np.cos(2 * phase) + 10 ** (-85 / 20) * np.sin(5 * phase))

    result = post(record(distorted))
    assert result["h2_dbc"] == pytest.approx(-80, abs=0.01)
    assert result["h5_dbc"] == pytest.approx(-85, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(80, abs=0.01)
    assert result["worst_bin"] == 6
    assert result["h3_dbc"] < -150


def test_path_mismatch_lands_on_the_image_and_fs_over_2(post):
    # Path B's gain 0.1 % high puts half of it at fs/2 - fin, bin 3.
    result = post(record(gain={"a": 1.0, "b": 1.001}))
    assert result["image_dbc"] == pytest.approx(20 * math.log10(0.0005 / 1.0005), abs=0.01)
    assert result["worst_bin"] == 3

    # Offsets of +1 mV and -1 mV alternate, which is a tone at fs/2 of 1 mV rms.
    result = post(record(offset={"a": 1e-3, "b": -1e-3}))
    assert result["worst_bin"] == 32
    assert result["sfdr_db"] == pytest.approx(10 * math.log10(AMPLITUDE**2 / 2 / 1e-6), abs=0.01)


def test_sampling_edges_must_lie_in_each_track_phase(post):
    # swapped sampling edges leave every hold phase without a sampling instant in its track phase
    columns = record()
    swapped = dict(columns, p1e=columns["p2e"], p2e=columns["p1e"])
    assert post(swapped) is None
    assert "no sampling instant" in post.error


NOT_COHERENT = {
    "half a bin": (sine(FREQUENCY * 29.5 / 29), STOP, RECORD, "29.500000 cycles"),
    # 0.003 of a bin off, the largest bin is still the tone's
    "near its bin": (sine(FREQUENCY * (1 + 1e-4)), STOP, RECORD, "29.002900 cycles"),
    # 32 held samples of 29/64 of fs hold 14.5 cycles
    "32 samples": (sine(), 20.2e-6, ["--after", AFTER, "--samples", "32", "--cycles", "15"], "14.500000 cycles"),
    "62 samples": (sine(), STOP, ["--after", AFTER, "--samples", "62", "--cycles", "29"], "exactly 62"),
    "other bin": (sine(), STOP, ["--after", AFTER, "--samples", "64", "--cycles", "27"], "not sit in bin 27"),
}


@pytest.mark.parametrize("source, stop, arguments, message", NOT_COHERENT.values(), ids=NOT_COHERENT.keys())
def test_record_that_is_not_coherent_fails(post, source, stop, arguments, message):
    assert post(record(source, stop=stop), *arguments) is None
    assert message in post.error


def test_held_samples_off_the_input_tone_fail(post):
    # The input makes 29 cycles but the held samples carry 27, so the tone is not in bin 29.
    columns = record(sine(FREQUENCY * 27 / 29))
    right = record()
    columns["inp_src"], columns["inn_src"] = right["inp_src"], right["inn_src"]
    assert post(columns) is None
    assert "largest bin of the held samples is 27" in post.error


def test_record_needs_exactly_the_samples(post):
    assert post(record()) is not None
    for stop, count in ((30.2e-6, 52), (36.6e-6, 65)):
        assert post(record(stop=stop)) is None
        assert f"found {count} held samples" in post.error
    assert post(record(), "--after", "4.4e-6", "--samples", "64", "--cycles", "29") is None
    assert "found 63 held samples" in post.error


def test_truncated_raw_file_fails(post, tmp_path):
    post(record())
    path = tmp_path / "nyquist.raw"
    data = path.read_bytes()
    for kept in (len(data) // 2, len(data) - 100):
        path.write_bytes(data[:kept])
        assert post(None) is None
        assert "cut off" in post.error


def test_missing_input_or_file_fails(post, tmp_path):
    columns = record()
    del columns["inn_src"]
    assert post(columns) is None
    assert "inn_src" in post.error
    (tmp_path / "nyquist.raw").unlink()
    assert post(None) is None
    assert "cannot read" in post.error


# command line, run as the sign-off tool runs it

def run_command(folder, *arguments):
    return run_module("crest_hold.nyquist", folder, *arguments)


def test_command_line_prints_figures(tmp_path):
    write_raw(tmp_path / "nyquist.raw", record(bend=cubic_for(-75)))
    result = run_command(tmp_path, *RECORD)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES


@pytest.mark.parametrize("arguments", [
    ["--after", AFTER, "--samples", "64", "--cycles", "30"],
    ["--after", AFTER, "--samples", "64", "--cycles", "33"],
    ["--after", AFTER, "--samples", "63", "--cycles", "29"],
    ["--after", AFTER, "--samples", "64"],
], ids=["shared factor", "above fs/2", "odd count", "no cycles"])
def test_command_line_refuses_a_record_that_cannot_be_coherent(tmp_path, arguments):
    write_raw(tmp_path / "nyquist.raw", record())
    result = run_command(tmp_path, *arguments)
    assert result.returncode != 0
    assert not FIGURE_LINE.search(result.stdout)
    assert result.stderr


def test_command_line_fails_without_folder_or_with_a_cut_file(tmp_path):
    result = run_command(None, *RECORD)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    path = tmp_path / "nyquist.raw"
    write_raw(path, record())
    path.write_bytes(path.read_bytes()[:-4096])
    result = run_command(tmp_path, *RECORD)
    assert result.returncode != 0
    assert not FIGURE_LINE.search(result.stdout)
    assert "cut off" in result.stderr

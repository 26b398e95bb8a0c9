import math
import re

import numpy as np
import pytest

from crest_hold.post import main
import waveforms
from waveforms import bench, staircase, write_raw

FIGURE_LINE = re.compile(r"^\s*\S+\s*=\s*\S+", re.MULTILINE)

# Held levels in time order, path A first. Both paths step both ways by more than half of full scale,
# and two steps (-0.4 to -0.3 and 0.3 to 0.5) are too small to count.
SETTLE_LEVELS = [0.5, -0.5, 0.3, -0.45, 0.25, -0.4, -0.3, 0.45, -0.25, 0.4, -0.5, 0.3] * 2
SETTLE_TAU = {"a": 40e-9, "b": 60e-9}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(bench_name, columns, *arguments, **options):
        write_raw(tmp_path / f"{bench_name}.raw", columns, **options)
        code = main([bench_name, *arguments])
        output, errors = capsys.readouterr()
        if code != 0:
            assert output == "" and errors
            return None
        assert errors == ""
        return figures(output)
    return run


def swapped(columns, *pairs):
    columns = dict(columns)
    for first, second in pairs:
        columns[first], columns[second] = columns[second], columns[first]
    return columns


def settle_bench(cycles=7):
    return bench(cycles, staircase(SETTLE_LEVELS), tau=SETTLE_TAU)


def expected_settle(holds, after):
    kinds = {}
    for previous, hold in zip(holds, holds[1:]):
        if hold.start <= after:
            continue
        end = hold.stop - 1e-9 - hold.start
        step = hold.at(end) - previous.at(previous.stop - 1e-9 - previous.start)
        if abs(step) <= 0.5:
            continue
        direction = "up" if step > 0 else "down"
        error = 1000 * abs(hold.at(400e-9) - hold.at(end))
        name = f"settle_{hold.path}_{direction}_mv"
        kinds[name] = max(kinds.get(name, 0.0), error)
    return kinds


def test_settle_worst_of_each_kind(post):
    columns, holds = settle_bench()
    result = post("settle", columns, "--after", "0.9e-6")
    expected = expected_settle(holds, 0.9e-6)
    assert sorted(expected) == sorted(name for name in result if name not in ("settle_mv", "sum_overshoot_v"))
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-7), name
    assert result["settle_mv"] == pytest.approx(max(expected.values()), rel=1e-7)

    # path B's slower loop and its one-volt step set the worst case
    tau = SETTLE_TAU["b"]
    assert result["settle_mv"] == pytest.approx(1000 * (math.exp(-400e-9 / tau) - math.exp(-495e-9 / tau)), rel=1e-3)
    assert result["settle_a_up_mv"] < 0.1 * result["settle_b_down_mv"]


def test_settle_labels_follow_phases_and_sign(post):
    columns, _ = settle_bench()
    reference = post("settle", columns, "--after", "0.9e-6")

    paths_swapped = post("settle", swapped(columns, ("p1", "p2"), ("p1e", "p2e")), "--after", "0.9e-6")
    for direction in ("up", "down"):
        assert paths_swapped[f"settle_a_{direction}_mv"] == pytest.approx(reference[f"settle_b_{direction}_mv"], rel=1e-7)
        assert paths_swapped[f"settle_b_{direction}_mv"] == pytest.approx(reference[f"settle_a_{direction}_mv"], rel=1e-7)
    assert paths_swapped["settle_a_down_mv"] > 5 * reference["settle_a_down_mv"]

    sign_swapped = post("settle", swapped(columns, ("outp", "outn")), "--after", "0.9e-6")
    assert sign_swapped["settle_b_up_mv"] == pytest.approx(reference["settle_b_down_mv"], rel=1e-7)
    assert sign_swapped["settle_b_up_mv"] != pytest.approx(reference["settle_b_up_mv"], rel=0.1)


def test_settle_needs_every_kind(post):
    columns, _ = bench(7, staircase([0.5, -0.5] * 7), tau=SETTLE_TAU)
    assert post("settle", columns, "--after", "0.9e-6") is None


def test_settle_counts_only_full_scale_steps(post):
    # Path A steps up by 0.8 V and down by only 0.3 V, so it has no downward full-scale step.
    columns, _ = bench(9, staircase([0.5, -0.8, 0, 0.8] * 5), tau=SETTLE_TAU)
    assert post("settle", columns, "--after", "0.9e-6") is None

    # The same pattern with 1.3 V downward steps on path A counts them.
    columns, _ = bench(9, staircase([-0.5, 0.8, 0, -0.8, 0.5, 0.8, 0, -0.8] * 3), tau=SETTLE_TAU)
    result = post("settle", columns, "--after", "0.9e-6")
    assert result is not None and result["settle_a_down_mv"] > 0


def test_settle_summing_node_peak(post):
    columns, _ = settle_bench()
    columns = dict(columns)
    columns["sump"] = np.full_like(columns["time"], waveforms.VDD - 0.3)
    columns["sumn"] = columns["sump"].copy()
    columns["sumn"][3000] = waveforms.VDD + 0.12
    columns["sump"][3100] = waveforms.VDD + 0.05
    assert post("settle", columns, "--after", "0.9e-6")["sum_overshoot_v"] == pytest.approx(0.12, rel=1e-9)

    # a peak before the window is the start of the run, not a step
    columns["sumn"][3000] = waveforms.VDD - 0.3
    columns["sump"][100] = waveforms.VDD + 0.5
    assert post("settle", columns, "--after", "0.9e-6")["sum_overshoot_v"] == pytest.approx(0.05, rel=1e-9)


GAIN = {"a": 0.997, "b": 1.002}
OFFSET = {"a": 1.5e-3, "b": -0.5e-3}

# the gain deck's order: path A holds levels 5 1 4 3 0 7 2 6, path B 1 2 4 5 7 6 0 3
GAIN_ORDER = [5, 1, 1, 2, 4, 4, 3, 5, 0, 7, 7, 6, 2, 0, 6, 3]


def gain_bench(memory=None, bend=0.0):
    levels = np.linspace(-0.5, 0.5, 8)[GAIN_ORDER]
    return bench(9, staircase(levels), gain=GAIN, offset=OFFSET, memory=memory, bend=bend)


def test_gain_of_each_path(post):
    columns, _ = gain_bench()
    result = post("gain", columns, "--after", "0.1e-6")
    assert result["gain_error_pct"] == pytest.approx(0.3, rel=1e-6)
    assert result["gain_a"] == pytest.approx(0.997, rel=1e-7)
    assert result["gain_b"] == pytest.approx(1.002, rel=1e-7)
    assert result["offset_a_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["offset_b_mv"] == pytest.approx(-0.5, rel=1e-6)


def test_memory_of_the_previous_sample(post):
    columns, _ = gain_bench()
    assert post("gain", columns, "--after", "0.1e-6")["memory_pct"] == pytest.approx(0, abs=1e-9)

    for memory in ({"a": -1e-3, "b": 4e-4}, {"a": 4e-4, "b": -1e-3}):
        columns, _ = gain_bench(memory)
        result = post("gain", columns, "--after", "0.1e-6")
        assert result["memory_a_pct"] == pytest.approx(100 * memory["a"], rel=1e-6)
        assert result["memory_b_pct"] == pytest.approx(100 * memory["b"], rel=1e-6)
        assert result["memory_pct"] == pytest.approx(0.1, rel=1e-6)
        assert result["gain_a"] == pytest.approx(GAIN["a"], abs=2e-5)


def test_memory_apart_from_a_bent_transfer(post):
    # a cubic bend as at ss_hot, with no memory and with a known one
    columns, _ = gain_bench(bend=-3e-3)
    assert post("gain", columns, "--after", "0.1e-6")["memory_pct"] == pytest.approx(0, abs=1e-9)
    columns, _ = gain_bench({"a": 2e-4, "b": -1.5e-4}, bend=-3e-3)
    result = post("gain", columns, "--after", "0.1e-6")
    assert result["memory_a_pct"] == pytest.approx(0.02, rel=1e-6)
    assert result["memory_b_pct"] == pytest.approx(-0.015, rel=1e-6)


def test_memory_needs_a_scrambled_order(post):
    # Each level held by A and then by B makes B's previous sample its own input.
    columns, _ = bench(9, staircase(np.repeat(np.linspace(-0.5, 0.5, 8), 2)), gain=GAIN, offset=OFFSET)
    assert post("gain", columns, "--after", "0.1e-6") is None


def test_gain_paths_follow_their_phases(post):
    columns, _ = gain_bench()
    swapped_paths = post("gain", swapped(columns, ("p1", "p2"), ("p1e", "p2e")), "--after", "0.1e-6")
    assert swapped_paths["gain_a"] == pytest.approx(1.002, rel=1e-7)
    assert swapped_paths["offset_a_mv"] == pytest.approx(-0.5, rel=1e-6)

    # sampling edges swapped alone put no sampling instant in the track phase
    assert post("gain", swapped(columns, ("p1e", "p2e")), "--after", "0.1e-6") is None


def test_gain_ignores_a_hold_phase_cut_by_the_record(post):
    columns, _ = gain_bench()
    kept = columns["time"] <= 8.7e-6
    cut = {name: values[kept] for name, values in columns.items()}
    assert post("gain", cut, "--after", "0.1e-6") == pytest.approx(post("gain", columns, "--after", "0.1e-6"), rel=1e-9, abs=1e-9)


def test_gain_needs_enough_samples(post):
    columns, _ = gain_bench()
    assert post("gain", columns, "--after", "0.1e-6", "--samples", "10") is None
    assert post("gain", columns, "--after", "5e-6") is None


SINE_OFFSET = {"a": 1e-3, "b": -2e-3}
SINE_GAIN = {"a": 1.0, "b": 1.004}


def sine_bench(current=None):
    def source(t):
        return 0.5 * np.sin(2 * np.pi * 156.25e3 * t)
    return bench(12, source, gain=SINE_GAIN, offset=SINE_OFFSET, supply_current=current)


def test_sine_error_and_power(post):
    columns, holds = sine_bench()
    result = post("sine", columns, "--after", "2e-6")
    first = [hold for hold in holds if hold.start > 2e-6][:16]
    error_b = max(1000 * abs(hold.target - hold.source) for hold in first if hold.path == "b")
    assert 2.5 < error_b < 4.0
    assert result["error_mv"] == pytest.approx(error_b, rel=1e-7)
    assert result["error_a_mv"] == pytest.approx(1.0, rel=1e-7)
    assert result["error_b_mv"] == pytest.approx(error_b, rel=1e-7)

    # 50 uA always and 30 uA while p1 is high, 496 ns of each period at its 50 % points
    assert result["power_uw"] == pytest.approx(1.8 * (50 + 30 * 0.496), rel=1e-7)

    fewer = post("sine", columns, "--after", "2e-6", "--samples", "4")
    error_b_fewer = max(1000 * abs(hold.target - hold.source) for hold in first[:4] if hold.path == "b")
    assert fewer["error_b_mv"] == pytest.approx(error_b_fewer, rel=1e-7)
    assert error_b_fewer < 0.9 * error_b


def test_sine_power_of_known_current(post):
    columns, _ = sine_bench(lambda t, p1: np.where(p1 > 0.9, 100e-6, 20e-6))
    result = post("sine", columns, "--after", "2e-6")

    # the current steps between samples, so its high time is 495.5 ns of each period
    assert result["power_uw"] == pytest.approx(1.8 * (20 + 80 * 0.4955), rel=1e-7)


def test_sine_passes_over_a_glitch_before_the_window(post):
    columns, _ = sine_bench()
    clean = post("sine", columns, "--after", "2e-6")

    # a 0.5 ns pulse on p2 in the first period, as the generator gives while the supply ramps
    glitched = dict(columns)
    glitched["p2"] = columns["p2"].copy()
    glitched["p2"][200:202] = waveforms.VDD
    assert post("sine", glitched, "--after", "2e-6") == clean

    # inside the window the same pulse is a hold phase too short to read, which must fail
    glitched["p2"][2200:2202] = waveforms.VDD
    assert post("sine", glitched, "--after", "0.5e-6") is None


def test_sine_needs_samples_and_a_period(post):
    columns, _ = sine_bench()
    assert post("sine", columns, "--after", "2e-6", "--samples", "40") is None
    assert post("sine", columns, "--after", "10.9e-6", "--samples", "2") is None
    assert post("sine", swapped(columns, ("p1e", "p2e")), "--after", "2e-6") is None


def test_startup_common_mode_at_phase_ends(post):
    def common(t):
        p2 = waveforms.phase(np.round(t / waveforms.STEP).astype(int), waveforms.P2_RISE, waveforms.P2_FALL)
        return 0.9 + 0.010 * np.exp(-t / 3e-6) - 0.006 * p2 / waveforms.VDD

    columns, _ = bench(8, lambda t: 0.4 * np.sin(2 * np.pi * 156.25e3 * t), common=common)
    result = post("startup", columns, "--after", "4e-6")

    # the worst end is the last one of p2, 1 ns before its falling edge at 7.998 us
    expected = abs(10 * math.exp(-7.997e-6 / 3e-6) - 6)
    assert result == {"cm_error_mv": pytest.approx(expected, rel=1e-7)}
    assert post("startup", columns, "--after", "4e-6", "--samples", "9") is None


def test_offset_between_paths(post):
    columns, _ = bench(5, lambda t: np.zeros_like(t), offset={"a": 0.7e-3, "b": -0.4e-3})
    del columns["inp_src"], columns["inn_src"]
    result = post("offset", columns, "--after", "1e-6")
    assert result["path_offset_mv"] == pytest.approx(1.1, rel=1e-7)
    assert result["offset_a_mv"] == pytest.approx(0.7, rel=1e-7)
    assert result["offset_b_mv"] == pytest.approx(-0.4, rel=1e-7)
    assert post("offset", columns, "--after", "3.9e-6") is None


@pytest.mark.parametrize("bench_name", ["loop", "cmloop"])
def test_loop_figures(post, bench_name):
    f = np.logspace(2, 10, 321)
    s = 2j * np.pi * f
    loop_gain = 2000 / ((1 + s / (2 * np.pi * 8e3)) * (1 + s / (2 * np.pi * 40e6)))
    columns = {"frequency": f, "loopgain": loop_gain}
    result = post(bench_name, columns, plotname="AC Analysis")
    assert result["pm_deg"] == pytest.approx(69.50, abs=0.1)
    assert result["unity_mhz"] == pytest.approx(14.98, rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(66.0, abs=0.05)

    assert post(bench_name, {"frequency": f, "loopgain": -loop_gain}, plotname="AC Analysis") is None
    assert post(bench_name, {"frequency": f, "loopgain": np.abs(loop_gain)}, plotname="AC Analysis") is None


def test_binary_and_ascii_raw_files_give_same_figures(post):
    columns, _ = settle_bench(cycles=5)
    binary = post("settle", columns, "--after", "0.9e-6")
    ascii = post("settle", columns, "--after", "0.9e-6", ascii=True)
    assert len(binary) == 6
    assert binary == pytest.approx(ascii, rel=1e-7)


# command line, run as the sign-off tool runs it

@pytest.fixture(scope="module")
def settle_columns():
    return settle_bench(cycles=5)[0]


def write_settle(folder, columns, ascii=False):
    write_raw(folder / "settle.raw", columns, ascii=ascii)
    return folder / "settle.raw"


def assert_failed(result):
    assert result.returncode != 0
    assert not FIGURE_LINE.search(result.stdout), result.stdout
    assert "crest_hold.post" in result.stderr or "error" in result.stderr


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_command_line_prints_figures(tmp_path, run_post, settle_columns, ascii):
    write_settle(tmp_path, settle_columns, ascii)
    result = run_post(tmp_path, "settle", "--after", "0.9e-6")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_mv", "settle_a_up_mv", "settle_a_down_mv", "settle_b_up_mv", "settle_b_down_mv", "sum_overshoot_v"]


def cut(data):
    return data[:len(data) // 2]


def wrong_count(data):
    count = int(re.search(rb"No. Variables: (\d+)", data).group(1))
    return data.replace(b"No. Variables: %d" % count, b"No. Variables: %d" % (count + 1), 1)


def text_value(data):
    lines = data.split(b"\n")
    first = lines.index(b"Values:") + 1
    lines[first + 3] = b"\t0.9x"
    return b"\n".join(lines)


DAMAGE = {
    "binary cut": (False, cut),
    "ascii cut": (True, cut),
    "binary count": (False, wrong_count),
    "ascii count": (True, wrong_count),
    "ascii text": (True, text_value),
    "no header": (False, lambda data: data[data.index(b"Binary:"):]),
}


@pytest.mark.parametrize("ascii, damage", DAMAGE.values(), ids=DAMAGE.keys())
def test_command_line_fails_on_damaged_file(tmp_path, run_post, settle_columns, ascii, damage):
    path = write_settle(tmp_path, settle_columns, ascii)
    path.write_bytes(damage(path.read_bytes()))
    assert_failed(run_post(tmp_path, "settle", "--after", "0.9e-6"))


def test_command_line_fails_without_file_vector_or_folder(tmp_path, run_post, settle_columns):
    assert_failed(run_post(tmp_path, "settle"))
    assert_failed(run_post(None, "settle"))

    partial = dict(settle_columns)
    del partial["outn"]
    write_settle(tmp_path, partial)
    result = run_post(tmp_path, "settle")
    assert_failed(result)
    assert "outn" in result.stderr


def test_command_line_fails_on_too_few_events(tmp_path, run_post, settle_columns):
    write_settle(tmp_path, settle_columns)
    assert_failed(run_post(tmp_path, "settle", "--after", "4e-6"))
    assert_failed(run_post(tmp_path, "settle", "--samples", "4"))


# Wake-up: pd falls at 1.25 us, so the phase ends of the 4th and 5th periods after it lie in
# (5.25 us, 7.25 us]: the ends of p1 at 5.498 and 6.498 us and of p2 at 5.998 and 6.998 us, each read
# 1 ns before its fall.
WAKE_FALL = 1.25e-6


def wake_bench(fall=WAKE_FALL, cycles=12):
    def common(t):
        # a CM error that decays from pd's fall, plus a step on p2 that every phase end of p2 sees
        p2 = waveforms.phase(np.round(t / waveforms.STEP).astype(int), waveforms.P2_RISE, waveforms.P2_FALL)
        return 0.9 + 0.040 * np.exp(-np.maximum(t - fall, 0) / 1.5e-6) - 0.002 * p2 / waveforms.VDD

    def source(t):
        return 0.5 * np.sin(2 * np.pi * 156.25e3 * t)

    columns, holds = bench(cycles, source, gain=SINE_GAIN, offset=SINE_OFFSET, common=common)
    columns["pd"] = np.where(columns["time"] < fall, waveforms.VDD, 0.0)
    return columns, holds


@pytest.fixture
def quiet_bootstrap(monkeypatch):
    from crest_hold import post as module
    monkeypatch.setattr(module.stress, "figures", lambda record: {"boot_overstress_mv": -5.0, "boot_forward_mv": 120.0})


def test_wake_counts_from_pd_falling(post, quiet_bootstrap):
    columns, holds = wake_bench()
    result = post("wake", columns, "--cycles", "4", "--samples", "6")

    # worst end: the first end of p1 in the window, 5.497 us, where the p2 step is not there
    ends = {5.497e-6: 0.0, 5.997e-6: 2.0, 6.497e-6: 0.0, 6.997e-6: 2.0}
    expected_cm = max(abs(40 * math.exp(-(end - WAKE_FALL) / 1.5e-6) - step) for end, step in ends.items())
    assert expected_cm == pytest.approx(40 * math.exp(-4.247 / 1.5))
    assert result["wake_cm_error_mv"] == pytest.approx(expected_cm, rel=1e-7)

    first = [hold for hold in holds if hold.start > WAKE_FALL + 4e-6][:6]
    assert first[0].path == "a" and first[0].start == pytest.approx(5.502e-6)
    error = {path: max(1000 * abs(hold.target - hold.source) for hold in first if hold.path == path)
             for path in ("a", "b")}
    assert result["wake_error_a_mv"] == pytest.approx(error["a"], rel=1e-7)
    assert result["wake_error_b_mv"] == pytest.approx(error["b"], rel=1e-7)
    assert result["wake_error_mv"] == pytest.approx(max(error.values()), rel=1e-7)
    assert result["boot_forward_mv"] == 120.0

    # one period later the window starts a period later, and the CM error there is smaller
    later = post("wake", *wake_bench(fall=WAKE_FALL + 1e-6)[:1], "--cycles", "4", "--samples", "6")
    assert later["wake_cm_error_mv"] == pytest.approx(expected_cm, rel=1e-7)
    sooner = post("wake", columns, "--cycles", "3", "--samples", "6")
    assert sooner["wake_cm_error_mv"] > 1.5 * expected_cm


def test_wake_needs_one_fall_of_pd(post, quiet_bootstrap):
    columns, _ = wake_bench()
    inverted = dict(columns)
    inverted["pd"] = waveforms.VDD - columns["pd"]
    assert post("wake", inverted, "--cycles", "4", "--samples", "6") is None

    twice = dict(columns)
    twice["pd"] = np.where((columns["time"] > 2.25e-6) & (columns["time"] < 2.5e-6), waveforms.VDD, columns["pd"])
    assert post("wake", twice, "--cycles", "4", "--samples", "6") is None

    missing = dict(columns)
    del missing["pd"]
    assert post("wake", missing, "--cycles", "4", "--samples", "6") is None


def test_wake_needs_its_window_and_samples(post, quiet_bootstrap):
    columns, _ = wake_bench()
    assert post("wake", columns, "--cycles", "10", "--samples", "6") is None
    assert post("wake", columns, "--cycles", "4", "--samples", "40") is None


def test_wake_reads_the_bootstrap_nodes(post):
    # the real reader, on a record that saved none of the bootstrap's nodes
    columns, _ = wake_bench()
    assert post("wake", columns, "--cycles", "4", "--samples", "6") is None


@pytest.mark.parametrize("arguments", [[], ["--cycles", "0"], ["--cycles", "4", "--after", "1e-6"]])
def test_wake_options(tmp_path, run_post, arguments):
    assert run_post(tmp_path, "wake", *arguments).returncode != 0


def test_wake_truncated_file_fails(tmp_path, run_post):
    columns, _ = wake_bench()
    write_raw(tmp_path / "wake.raw", columns)
    path = tmp_path / "wake.raw"
    path.write_bytes(cut(path.read_bytes()))
    assert_failed(run_post(tmp_path, "wake", "--cycles", "4", "--samples", "6"))

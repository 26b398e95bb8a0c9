import math
import pathlib
from dataclasses import replace

import numpy as np
import pytest

from crest_hold.measure import MeasureError
from crest_hold.model import ModelError, Path, Parameters, from_figures
from crest_hold.measure import least_squares
from crest_hold.model_bench import (
    BENCH, SPICE, BenchError, Environment, compare, deck, differential_source, echoed, lag_figures, level_figures,
    loop_figures, model_figures, number, nyquist_figures, pwl, sampling_delays, switch_figures,
)
from crest_hold.post import Record
from crest_hold.rawfile import RawFileError, read
import waveforms
from waveforms import STEP, VDD, bench, staircase, write_raw

# gain deck order: path A 5 1 4 3 0 7 2 6, path B 1 2 4 5 7 6 0 3, one period of warm-up at 0 V
LEVELS = np.linspace(-0.5, 0.5, 8)
ORDER = [5, 1, 1, 2, 4, 4, 3, 5, 0, 7, 7, 6, 2, 0, 6, 3]
GAIN_LEVELS = [0.0, 0.0] + [LEVELS[index] for index in ORDER]


def plot_of(tmp_path, columns, **options):
    write_raw(tmp_path / "test.raw", columns, **options)
    return read(tmp_path / "test.raw")


def environment(tmp_path):
    return Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# decks

def test_deck_takes_header_netlist_and_top_level_body(tmp_path):
    text = deck(BENCH / "gain.sp", environment(tmp_path), last=["write extra.raw v(outp)"])
    lines = text.splitlines()
    assert lines[0] == "crest-hold gain from eight held levels"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert f".include {BENCH / 'stimulus.spice'}" in lines
    assert any(line.startswith(".subckt crest_hold ") for line in lines)
    assert not any("../spice" in line or "bias.spice" in line for line in lines)
    assert lines.index("write extra.raw v(outp)") == lines.index(".endc") - 1


@pytest.mark.parametrize("name", ["loop.sp", "phases.sp", "ramp.sp", "spur.sp"])
def test_every_deck_of_the_benches_rewrites(tmp_path, name):
    text = deck(BENCH / name, environment(tmp_path), first=["save v(clock)"])
    assert "../spice" not in text
    assert text.splitlines()[text.splitlines().index(".control") + 1] == "save v(clock)"


def test_switches_deck_takes_the_plain_cmfb_ahead_of_the_netlist(tmp_path):
    with pytest.raises(BenchError, match="cmfb.spice"):
        deck(BENCH / "switches.sp", environment(tmp_path))

    lines = deck(BENCH / "switches.sp", environment(tmp_path), allowed=("cmfb",)).splitlines()
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {SPICE / 'cmfb.spice'}",
                          f".include {tmp_path / 'cells.spice'}"]
    assert not any("sampler.spice" in line or "../spice" in line for line in lines)


def test_deck_needs_a_control_block_and_known_includes(tmp_path):
    plain = tmp_path / "plain.sp"
    plain.write_text("title\n.include ../spice/crest_hold.spice\n.tran 1n 1u\n.end\n")
    with pytest.raises(BenchError, match="control"):
        deck(plain, environment(tmp_path))

    stray = tmp_path / "stray.sp"
    stray.write_text(f"title\n.include {SPICE / 'ota.spice'}\n.control\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ota.spice"):
        deck(stray, environment(tmp_path))


# pwl sources

def test_numbers_with_suffixes():
    assert number("4.2505u") == pytest.approx(4.2505e-6)
    assert number("10meg") == 1e7
    assert number("1.15") == 1.15
    assert number("-2e-3v") == -2e-3
    with pytest.raises(BenchError):
        number("{vdd}")


def test_ramp_deck_puts_samples_at_step_centres():
    signal = differential_source((BENCH / "ramp.sp").read_text())
    instants = 4.5005e-6 + np.arange(64) * 0.5e-6
    assert signal(instants) == pytest.approx(-0.5 + (np.arange(64) + 0.5) / 64, abs=1e-9)
    assert signal(np.array([0.0, 40e-6])) == pytest.approx([-0.5, 0.5])


def test_pwl_joins_continuation_lines():
    times, levels = pwl("v1 a 0 pwl(0 0.9 1u 0.9\n+ 1.001u 1.15)\n", "v1")
    assert list(times) == pytest.approx([0, 1e-6, 1.001e-6])
    assert list(levels) == [0.9, 0.9, 1.15]


@pytest.mark.parametrize("text", [
    "v2 a 0 pwl(0 0.9 1u 0.9)",
    "v1 a 0 dc 0.9",
    "v1 a 0 pwl(0 0.9 1u)",
    "v1 a 0 pwl(0 0.9 1u 0.9 0.5u 1.0)",
    "v1 a 0 pwl(0 0.9 1u {vdd})",
])
def test_pwl_refuses_missing_or_garbled_sources(text):
    with pytest.raises(BenchError):
        pwl(text, "v1")


# loop

def loop_columns(dc_gain=2000.0, beta=0.9, pole=100e3, corner=16e3):
    f = np.logspace(3, 10, 281)
    # The fixtures' resistors close the loop below their corner, with beta rising to 1 there.
    feedback = (beta + (1 - beta) / (1 + 1j * f / corner)) * np.ones_like(f)
    loop = dc_gain * feedback / (1 + 1j * f / pole)
    return {"frequency": f, "loopgain": loop, "beta_loop": feedback}


def test_loop_figures_of_a_single_pole(tmp_path):
    figures = loop_figures(plot_of(tmp_path, loop_columns(), plotname="AC Analysis"))
    unity = 2000 * 0.9 * 100e3
    assert figures["beta"] == pytest.approx(0.9, rel=1e-4)
    assert figures["loop_dc_gain"] == pytest.approx(2000, rel=1e-4)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["tau_ns"] == pytest.approx(1e9 / (2 * math.pi * unity), rel=1e-3)


def test_loop_figures_need_an_ac_plot_that_crosses_unity(tmp_path):
    columns = loop_columns()
    with pytest.raises(MeasureError):
        loop_figures(plot_of(tmp_path, {name: np.abs(value) for name, value in columns.items()}))
    with pytest.raises(MeasureError):
        loop_figures(plot_of(tmp_path, loop_columns(dc_gain=0.5), plotname="AC Analysis"))
    del columns["beta_loop"]
    with pytest.raises(RawFileError):
        loop_figures(plot_of(tmp_path, columns, plotname="AC Analysis"))


# held levels

def gain_record(tmp_path, **options):
    columns, holds = bench(10, staircase(GAIN_LEVELS), **options)
    return Record(plot_of(tmp_path, columns)), holds


def test_levels_give_gain_offset_memory_and_bend(tmp_path):
    record, holds = gain_record(tmp_path, gain={"a": 0.999, "b": 1.0015}, offset={"a": 2e-3, "b": -1e-3},
                                memory={"a": 3e-4, "b": 3e-4}, bend=-0.003, bend2=4e-4)
    figures = level_figures(record, 1.4e-6, 8)
    assert figures["memory"] == pytest.approx(3e-4, rel=1e-4)
    for path, gain, offset in (("a", 0.999, 2e-3), ("b", 1.0015, -1e-3)):
        assert figures[f"slope_{path}"] == pytest.approx(gain, abs=1e-8)
        assert figures[f"offset_{path}"] == pytest.approx(offset, abs=1e-8)
        assert figures[f"bend2_{path}"] == pytest.approx(4e-4, abs=1e-8)
        assert figures[f"bend3_{path}"] == pytest.approx(-0.003, abs=1e-8)
    assert figures["cm_error"] == pytest.approx(0, abs=1e-9)

    # Without the bend terms the bend leaves the best line through the levels that each path held.
    straight = level_figures(record, 1.4e-6, 8, bend_fit=False)
    assert "bend3_a" not in straight
    for path, gain, offset in (("a", 0.999, 2e-3), ("b", 1.0015, -1e-3)):
        x = np.array([hold.source for hold in holds if hold.path == path and hold.start > 1.4e-6])
        slope, intercept = least_squares(x, gain * x + 4e-4 * x ** 2 - 0.003 * x ** 3 + offset)
        assert straight[f"slope_{path}"] == pytest.approx(slope, abs=1e-8)
        assert straight[f"offset_{path}"] == pytest.approx(intercept, abs=1e-8)


def test_levels_give_slew_window_and_common_mode(tmp_path):
    tau = 20e-9
    record, holds = gain_record(tmp_path, tau={"a": tau, "b": tau}, common=lambda t: np.full_like(t, 0.905))
    figures = level_figures(record, 1.4e-6, 8, memory_fit=False)

    # An exponential step crosses 30 % and 70 % of its size tau ln(7/3) apart.
    steps = [abs(hold.target - hold.initial) for hold in holds if hold.start > 1.4e-6]
    full = [step for step in steps if step > 0.5]
    expected = np.mean([0.4 * step / (tau * math.log(7 / 3)) / 1e6 for step in full])
    assert figures["slew_v_per_us"] == pytest.approx(expected, rel=1e-3)
    assert figures["settle"] == pytest.approx((waveforms.P2_FALL - waveforms.P2_RISE) * STEP - 1e-9)
    assert figures["cm_error"] == pytest.approx(5e-3)
    assert figures["memory"] == 0


def test_levels_need_enough_samples_and_a_full_scale_step(tmp_path):
    record, _ = gain_record(tmp_path)
    with pytest.raises(MeasureError):
        level_figures(record, 1.4e-6, 9)

    columns, _ = bench(5, staircase([0.0, 0.0, 0.1, -0.1, 0.2, -0.2, 0.1, 0.0]))
    with pytest.raises(MeasureError, match="full-scale"):
        level_figures(Record(plot_of(tmp_path, columns)), 1.4e-6, 3, memory_fit=False, bend_fit=False)


# sampling instants

def pulses(t, rise, fall, edge=1e-9, period=1e-6):
    """Periodic phase crossing VDD / 2 at rise and fall (seconds into each period), with linear edges."""
    points = []
    for start in np.arange(-period, t[-1] + period, period):
        points += [(start + rise - edge / 2, 0.0), (start + rise + edge / 2, VDD),
                   (start + fall - edge / 2, VDD), (start + fall + edge / 2, 0.0)]
    times, levels = zip(*sorted(points))
    return np.interp(t, times, levels)


def test_delays_after_each_clock_edge():
    t = np.arange(0, 4e-6, 0.05e-9)
    clock = pulses(t, 250e-9, 750e-9)
    early_a = pulses(t, 254e-9, 751.2e-9)
    early_b = pulses(t, 754e-9, 1251.5e-9)
    delays = sampling_delays(t, clock, early_a, early_b, VDD / 2, 2e-6)
    assert delays["a"] == pytest.approx(1.2e-9, abs=1e-13)
    assert delays["b"] == pytest.approx(1.5e-9, abs=1e-13)


def test_delays_need_edges_in_each_half_period():
    t = np.arange(0, 4e-6, 0.05e-9)
    clock = pulses(t, 250e-9, 750e-9)
    with pytest.raises(MeasureError):
        sampling_delays(t, clock, np.zeros_like(t), pulses(t, 754e-9, 1251e-9), VDD / 2, 2e-6)
    with pytest.raises(MeasureError, match="no clock"):
        sampling_delays(t, np.zeros_like(t), pulses(t, 254e-9, 751e-9), pulses(t, 754e-9, 1251e-9),
                        VDD / 2, 2e-6)


# model against the record

RAMP = "vinp inp_src 0 pwl(0 0.65 0.2505u 0.65 8.2505u 1.15)\nvinn inn_src 0 pwl(0 1.15 0.2505u 1.15 8.2505u 0.65)\n"


def ramp_record(tmp_path, **options):
    signal = differential_source(RAMP)
    columns, _ = bench(10, signal, **options)
    # The clock edges lie 1 ns ahead of both paths' early-phase falls.
    columns["clk_src"] = pulses(columns["time"], (waveforms.P2E_FALL - 2) * STEP - 1e-6,
                                (waveforms.P1E_FALL - 2) * STEP)
    return Record(plot_of(tmp_path, columns)), signal


def parameters(gain_a=1.0, gain_b=1.0, offset_a=0.0, offset_b=0.0):
    return Parameters(
        dc_gain=1e12, beta=1.0, tau_s=1e-12, slew_v_per_us=1e6, settle_s=495e-9, cm_error_v=0.0,
        path_a=Path(gain_a - 1, offset_a, 1e-9), path_b=Path(gain_b - 1, offset_b, 1e-9),
    )


def test_model_matches_the_record_it_describes(tmp_path):
    record, signal = ramp_record(tmp_path, gain={"a": 0.998, "b": 1.001}, offset={"a": 1e-3, "b": -2e-3})
    figures = compare(record, parameters(0.998, 1.001, 1e-3, -2e-3), signal, after=0.4e-6, count=16)
    assert figures["match_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["line_mv"] > 1.5


def test_model_residuals_name_gain_and_offset(tmp_path):
    record, signal = ramp_record(tmp_path, gain={"a": 1.002, "b": 1.0}, offset={"a": 0.0, "b": 0.5e-3})
    figures = compare(record, parameters(), signal, after=0.4e-6, count=16)
    assert figures["residual_gain_a_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["residual_offset_b_mv"] == pytest.approx(0.5, abs=1e-5)
    assert figures["residual_gain_b_pct"] == pytest.approx(0, abs=1e-5)
    assert figures["residual_bend_mv"] == pytest.approx(0, abs=1e-6)


def test_model_comparison_refuses_short_or_mismatched_records(tmp_path):
    record, signal = ramp_record(tmp_path)
    with pytest.raises(MeasureError):
        compare(record, parameters(), signal, after=0.4e-6, count=64)
    with pytest.raises(MeasureError, match="pwl"):
        compare(record, parameters(), lambda t: signal(t) + 1e-3, after=0.4e-6, count=16)


def test_echoed_value_read_once(tmp_path):
    log = tmp_path / "core_gain.log"
    log.write_text("cm_error_mv = 0.02\ngain_db = 70.1\n")
    assert echoed(log, "gain_db") == pytest.approx(70.1)


@pytest.mark.parametrize("text", ["cm_error_mv = 0.02\n", "gain_db = 70\ngain_db = 71\n", "gain_db = nan\n",
                                  "gain_db = seventy\n"])
def test_echoed_value_refuses_missing_repeated_or_garbled(tmp_path, text):
    log = tmp_path / "core_gain.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        echoed(log, "gain_db")


# tracking switch

STAND_IN = pathlib.Path(__file__).resolve().parent / "cases" / "switches" / "plain_tt.log"


def test_switch_figures_of_the_stand_in_log():
    figures = switch_figures(STAND_IN)
    assert len([name for name in figures if name.startswith("track_")]) == 84
    assert figures["track_ap_0650_ohm"] == pytest.approx(20.8494)
    assert figures["track_bn_1100_ohm"] == pytest.approx(85.0157)
    assert figures["cs_bp_pf"] == pytest.approx(1.01701)
    assert figures["ron_bottom_kohm"] == pytest.approx(0.794485)
    assert not any(name.startswith(("boost_", "lag_spread", "ron_input")) for name in figures)


def test_switch_figures_pass_over_the_initial_node_table(tmp_path):
    log = tmp_path / "switches.log"
    log.write_text("track_h                                      0\ntrack_sb   1.8\n" + STAND_IN.read_text())
    assert switch_figures(log) == switch_figures(STAND_IN)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035", "track_ap_0900_ohm = -1"), "not above 0"),
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035", "track_ap_0900_ohm = nan"), "not above 0"),
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035", "track_ap_0900_ohm = x"), "not a number"),
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035", "track_ap_900_ohm = 43.3035"), "cannot read"),
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035", "track_ap_0900_ohm ="), "cannot read"),
    (lambda text: text.replace("track_ap_0900_ohm = 43.3035\n", ""), "levels"),
    (lambda text: text + "track_ap_0900_ohm = 43.3035\n", "more than once"),
    (lambda text: text.replace("cs_an_pf = 1.01701\n", ""), "cs_an_pf"),
    (lambda text: text.replace("ron_bottom_kohm = 0.794485\n", ""), "ron_bottom_kohm"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("track_b")), "track_bp"),
])
def test_switch_figures_refuse_a_garbled_or_short_log(tmp_path, change, message):
    log = tmp_path / "switches.log"
    log.write_text(change(STAND_IN.read_text()))
    with pytest.raises((MeasureError, ModelError), match=message):
        switch_figures(log)


def model_inputs(bend3=0.0):
    loop = {"dc_gain": 1e12, "beta": 1.0, "tau_ns": 1e-3, "loop_dc_gain": 1e12, "unity_mhz": 1e5, "pm_deg": 90}
    levels = {"slope_a": 1.0, "slope_b": 1.0, "offset_a": 0.0, "offset_b": 0.0, "bend2_a": 0.0, "bend2_b": 0.0,
              "bend3_a": bend3, "bend3_b": bend3, "memory": 0.0, "cm_error": 0.0, "settle": 495e-9,
              "slew_v_per_us": 1e6}
    return loop, levels, {"a": 1e-9, "b": 1e-9}


def test_model_figures_carry_the_bend_and_the_switches():
    switches = switch_figures(STAND_IN)
    figures = model_figures(*model_inputs(-0.003), switches)
    assert figures["bend3_a_per_v2"] == -0.003 and figures["bend2_b_per_v"] == 0.0
    assert figures["track_an_1150_ohm"] == switches["track_an_1150_ohm"]
    parameters = from_figures(figures)
    assert parameters.path_b.bend3_per_v2 == -0.003
    assert parameters.ron_bottom_ohm == pytest.approx(794.485)


def test_lag_figures_of_the_stand_in_log():
    parameters = from_figures(model_figures(*model_inputs(), switch_figures(STAND_IN)))
    figures = lag_figures(parameters)

    # (200 + 43.3035 + 794.485) ohm times 1.01701 pF on each side at 0.9 V
    assert figures["lag_a_ns"] == pytest.approx((200 + 43.3035 + 794.485) * 1.01701e-3, rel=1e-9)
    assert figures["lag_b_ns"] == pytest.approx(figures["lag_a_ns"], rel=1e-12)
    assert figures["sampling_skew_ps"] == pytest.approx(0, abs=1e-9)

    # full scale puts one side at 1.15 V (80.1859 ohm) and the other at 0.65 V (20.8494 ohm)
    rise = ((80.1859 + 20.8494) / 2 - 43.3035) * 1.01701
    assert figures["lag_rise_a_ps"] == pytest.approx(rise, rel=1e-6)

    with pytest.raises(ModelError, match="no tracking lag"):
        lag_figures(replace(parameters, path_a=Path(0.0, 0.0, 1e-9), path_b=Path(0.0, 0.0, 1e-9)))


def test_nyquist_figures_read_a_known_bend():
    # a3 A^2 / 4 with A = 0.5: -0.004 gives -66.0 dBc
    parameters = from_figures(model_figures(*model_inputs(-0.004), switch_figures(STAND_IN)))
    figures = nyquist_figures(parameters)
    assert figures["model_h3_dbc"] == pytest.approx(20 * math.log10(0.004 / 16), abs=0.5)
    assert figures["model_sfdr_db"] == pytest.approx(-figures["model_h3_dbc"], abs=1e-9)

    # The plain gate's lag alone, which rises by about 7 ps at tt, stays far below.
    plain = nyquist_figures(from_figures(model_figures(*model_inputs(), switch_figures(STAND_IN))))
    assert plain["model_h3_dbc"] < -90

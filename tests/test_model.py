import math
from dataclasses import replace

import numpy as np
import pytest

from crest_hold.measure import least_squares
from crest_hold.model import (
    ModelError, Parameters, Path, Side, check, closed_loop_gain, coherent_record, from_figures, held_samples,
    path_lag, settling_residual, tracking_lag,
)
from crest_hold.spectrum import alias, sine, spur_dbc, tone

FS = 2e6
COUNT = 64
CYCLES = 29
FIN = CYCLES / COUNT * FS


def still(**changes):
    # tau of 1 ns over a 400 ns window leaves exp(-400) of any step
    parameters = Parameters(
        dc_gain=1e12, beta=1.0, tau_s=1e-9, slew_v_per_us=1e6, settle_s=400e-9, cm_error_v=0.0,
        path_a=Path(0.0, 0.0, 0.0), path_b=Path(0.0, 0.0, 0.0),
    )
    return replace(parameters, **changes)


def flat_side(ron=100.0, cs=1e-12):
    levels = np.linspace(0.65, 1.15, 21)
    return Side(tuple(levels), tuple(np.full(levels.size, ron)), cs)


def quadratic_side(middle, rise, cs=1e-12):
    # 0.25 mV steps, so linear interpolation misses the parabola by about 2.5e-7 of its rise
    levels = np.linspace(0.65, 1.15, 2001)
    return Side(tuple(levels), tuple(middle + rise * ((levels - 0.9) / 0.25) ** 2), cs)


def lagging(side_a, side_b=None, **changes):
    side_b = side_b or side_a
    return still(path_a=Path(0.0, 0.0, 0.0, positive=side_a, negative=side_a),
                 path_b=Path(0.0, 0.0, 0.0, positive=side_b, negative=side_b), **changes)


def ramp(slope_v_per_s):
    return lambda t: slope_v_per_s * np.asarray(t)


def path_slopes(samples):
    paths = np.array(samples.paths)
    return {
        path: least_squares(samples.inputs[paths == path], samples.held[paths == path])[0]
        for path in ("a", "b")
    }


def test_finite_gain_is_the_slope_of_both_paths():
    parameters = still(dc_gain=1000.0, beta=0.5)
    gain = closed_loop_gain(parameters)
    assert gain == pytest.approx(500 / 501, rel=1e-15)

    samples = held_samples(parameters, ramp(0.1e6), 32, t0=-8e-6)
    assert samples.paths[:4] == ("a", "b", "a", "b")
    np.testing.assert_allclose(samples.held, gain * samples.inputs, rtol=1e-12, atol=1e-15)
    for path, slope in path_slopes(samples).items():
        assert slope == pytest.approx(gain, rel=1e-12), path


def test_path_gain_mismatch_gives_each_path_its_own_slope():
    parameters = still(dc_gain=1000.0, beta=0.5, path_a=Path(0.001, 0.0, 0.0), path_b=Path(-0.001, 0.0, 0.0))
    gain = closed_loop_gain(parameters)
    slopes = path_slopes(held_samples(parameters, ramp(0.1e6), 32, t0=-8e-6))
    assert slopes["a"] == pytest.approx(gain * 1.001, rel=1e-12)
    assert slopes["b"] == pytest.approx(gain * 0.999, rel=1e-12)

    # path B first puts the mismatches the other way round in time
    swapped = held_samples(parameters, ramp(0.1e6), 32, t0=-8e-6, first_path="b")
    assert swapped.paths[:2] == ("b", "a")
    assert swapped.held[0] == pytest.approx(gain * 0.999 * swapped.inputs[0], rel=1e-12)


def test_delay_moves_the_sampling_instant_later():
    delay_a, delay_b = 50e-12, -200e-12
    parameters = still(path_a=Path(0.0, 0.0, delay_a), path_b=Path(0.0, 0.0, delay_b))
    gain = closed_loop_gain(parameters)
    samples = held_samples(parameters, ramp(0.4e6), 6, t0=-1.25e-6)

    nominal = -1.25e-6 + np.arange(6) * 0.5e-6
    np.testing.assert_allclose(samples.times - nominal, [delay_a, delay_b] * 3, rtol=0, atol=1e-18)

    # a ramp of 0.4 V/us turns 50 ps into 20 uV
    np.testing.assert_allclose(samples.held, gain * 0.4e6 * samples.times, rtol=0, atol=1e-15)
    np.testing.assert_allclose(samples.held - 0.4e6 * nominal, [20e-6, -80e-6] * 3, rtol=1e-6)


@pytest.mark.parametrize("skew", [50e-12, 200e-12, -200e-12])
def test_skew_spur_at_fs_over_2_less_fin(skew):
    parameters = still(path_a=Path(0.0, 0.0, 30e-12), path_b=Path(0.0, 0.0, 30e-12 + skew))
    samples = held_samples(parameters, sine(FIN, 0.5, 0.3), COUNT)
    expected = 20 * math.log10(math.pi * FIN * abs(skew))
    assert spur_dbc(samples.held, CYCLES, alias(COUNT // 2 - CYCLES, COUNT)) == pytest.approx(expected, abs=0.5)

    # the same skew spread over both paths alike is a delay and leaves no spur
    common = still(path_a=Path(0.0, 0.0, skew), path_b=Path(0.0, 0.0, skew))
    even = held_samples(common, sine(FIN, 0.5, 0.3), COUNT)
    assert spur_dbc(even.held, CYCLES, COUNT // 2 - CYCLES) < -200


def test_offset_mismatch_gives_a_tone_at_fs_over_2():
    parameters = still(path_a=Path(0.0, 1e-3, 0.0), path_b=Path(0.0, -1e-3, 0.0))
    samples = held_samples(parameters, sine(FIN, 0.5), COUNT)
    assert tone(samples.held, COUNT // 2) == pytest.approx(1e-3, rel=1e-9)
    assert tone(samples.held, 0) == pytest.approx(0.0, abs=1e-12)
    assert tone(samples.held, CYCLES) == pytest.approx(0.5, rel=1e-12)

    # the common part goes to DC and only the difference to fs/2
    parameters = still(path_a=Path(0.0, 1.5e-3, 0.0), path_b=Path(0.0, -0.5e-3, 0.0))
    samples = held_samples(parameters, sine(FIN, 0.5), COUNT)
    assert tone(samples.held, 0) == pytest.approx(0.5e-3, rel=1e-9)
    assert tone(samples.held, COUNT // 2) == pytest.approx(1e-3, rel=1e-9)
    np.testing.assert_allclose(samples.held - samples.inputs, [1.5e-3, -0.5e-3] * (COUNT // 2), rtol=0, atol=1e-12)


def test_output_common_mode():
    parameters = still(cm_error_v=2e-3, vcm_v=0.85)
    samples = held_samples(parameters, lambda t: 0.4, 2)
    np.testing.assert_allclose(samples.outp, 0.852 + 0.2, rtol=1e-12)
    np.testing.assert_allclose(samples.outn, 0.852 - 0.2, rtol=1e-12)
    np.testing.assert_allclose(samples.outp - samples.outn, samples.held, rtol=1e-12)


# slew rate 20 V/us and tau 40 ns: linear range 0.8 V
SETTLING = still(tau_s=40e-9, slew_v_per_us=20.0, settle_s=400e-9)


def test_small_step_settles_exponentially():
    assert settling_residual(0.1, SETTLING) == pytest.approx(0.1 * math.exp(-10), rel=1e-12)
    assert settling_residual(-0.1, SETTLING) == pytest.approx(-0.1 * math.exp(-10), rel=1e-12)
    assert settling_residual(0.8, SETTLING) == pytest.approx(0.8 * math.exp(-10), rel=1e-12)

    # the first held sample starts from previous_v
    samples = held_samples(SETTLING, lambda t: 0.1, 1, previous_v=0.0)
    assert samples.held[0] == pytest.approx(0.1 - 0.1 * math.exp(-10), rel=1e-12)


def test_large_step_slews_first():
    # 1 V step: slews 0.2 V in 10 ns, then 0.8 V decays for 390 ns
    expected = 0.8 * math.exp(-390 / 40)
    assert settling_residual(1.0, SETTLING) == pytest.approx(expected, rel=1e-12)
    assert settling_residual(-1.0, SETTLING) == pytest.approx(-expected, rel=1e-12)
    assert settling_residual(1.0, SETTLING) > 1.02 * 1.0 * math.exp(-10)

    # 5 V/us: linear range 0.2 V, so 1 V slews for 160 ns and decays for 240 ns
    slow = replace(SETTLING, slew_v_per_us=5.0)
    assert settling_residual(1.0, slow) == pytest.approx(0.2 * math.exp(-6), rel=1e-12)

    # a 100 ns window ends while the output still slews, 0.5 V short
    short = replace(slow, settle_s=100e-9)
    assert settling_residual(1.0, short) == pytest.approx(0.5, rel=1e-12)
    assert settling_residual(-1.0, short) == pytest.approx(-0.5, rel=1e-12)

    samples = held_samples(slow, lambda t: -0.5, 1, previous_v=0.5)
    assert samples.held[0] == pytest.approx(-0.5 + 0.2 * math.exp(-6), rel=1e-12)


def test_residual_is_continuous_at_the_ends_of_the_linear_range_and_of_slewing():
    edge = SETTLING.slew_v_per_us * 1e6 * SETTLING.tau_s
    below = settling_residual(edge * (1 - 1e-12), SETTLING)
    above = settling_residual(edge * (1 + 1e-12), SETTLING)
    assert above == pytest.approx(below, rel=1e-9)

    # slewing for exactly the window leaves the linear range
    edge = 20e6 * (400e-9 + 40e-9)
    assert settling_residual(edge * (1 - 1e-12), SETTLING) == pytest.approx(0.8, rel=1e-9)
    assert settling_residual(edge * (1 + 1e-12), SETTLING) == pytest.approx(0.8, rel=1e-9)


def test_memory_carries_a_share_of_the_previous_sample():
    memory = 1.4e-4
    parameters = still(memory=memory, dc_gain=1000.0, beta=0.5)
    gain = closed_loop_gain(parameters)
    samples = held_samples(parameters, sine(FIN, 0.5), COUNT, previous_v=0.3)

    previous = np.concatenate(([0.3], samples.held[:-1]))
    np.testing.assert_allclose(samples.held, gain * samples.inputs + memory * previous, rtol=1e-12, atol=1e-15)
    assert samples.held[0] - gain * samples.inputs[0] == pytest.approx(memory * 0.3, rel=1e-9)

    none = held_samples(replace(parameters, memory=0.0), sine(FIN, 0.5), COUNT, previous_v=0.3)
    np.testing.assert_allclose(samples.held - none.held, memory * previous, rtol=1e-6, atol=1e-15)


# static bend and tracking lag

def bessel(order, x):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(30))


def harmonic(samples, order):
    """Amplitude of one harmonic of the tone by a direct sum over the record's sampling instants."""
    phases = 2 * np.pi * FIN * samples.times
    return abs(2 / samples.held.size * np.sum(samples.held * np.exp(-1j * order * phases)))


@pytest.mark.parametrize("a3", [0.003, -0.01, 0.04])
def test_cubic_bend_gives_a_third_harmonic_of_a3_a_squared_over_4(a3):
    amplitude = 0.5
    parameters = still(path_a=Path(0.0, 0.0, 0.0, bend3_per_v2=a3), path_b=Path(0.0, 0.0, 0.0, bend3_per_v2=a3))
    samples = held_samples(parameters, sine(FIN, amplitude, 0.3), COUNT)
    expected = 20 * math.log10(abs(a3) * amplitude ** 2 / 4)
    assert spur_dbc(samples.held, CYCLES, alias(3 * CYCLES, COUNT)) == pytest.approx(expected, abs=0.5)
    np.testing.assert_allclose(samples.held, samples.inputs + a3 * samples.inputs ** 3, rtol=0, atol=1e-12)


def test_square_bend_gives_a_second_harmonic_of_a2_a_over_2():
    amplitude, a2 = 0.5, 0.002
    parameters = still(path_a=Path(0.0, 0.0, 0.0, bend2_per_v=a2), path_b=Path(0.0, 0.0, 0.0, bend2_per_v=a2))
    samples = held_samples(parameters, sine(FIN, amplitude, 0.3), COUNT)
    expected = 20 * math.log10(a2 * amplitude / 2)
    assert spur_dbc(samples.held, CYCLES, alias(2 * CYCLES, COUNT)) == pytest.approx(expected, abs=0.5)


def test_each_side_samples_its_input_one_lag_earlier():
    # Ron rises 1 ohm per mV on the positive side and falls as fast on the negative one.
    levels = np.linspace(0.65, 1.15, 21)
    rising = Side(tuple(levels), tuple(100 + 1000 * (levels - 0.65)), 1.02e-12)
    falling = Side(tuple(levels), tuple(600 - 1000 * (levels - 0.65)), 1.02e-12)
    parameters = still(ron_bottom_ohm=790.0,
                       path_a=Path(0.0, 0.0, 0.0, positive=rising, negative=falling),
                       path_b=Path(0.0, 0.0, 0.0, positive=falling, negative=rising))
    slope = 0.4e6
    samples = held_samples(parameters, ramp(slope), 6, t0=-1.25e-6)

    x = slope * samples.times
    positive, negative = 0.9 + x / 2, 0.9 - x / 2

    def lag(ron):
        return (200 + ron + 790) * 1.02e-12

    def up(level):
        return 100 + 1000 * (level - 0.65)

    def down(level):
        return 600 - 1000 * (level - 0.65)

    path_a = np.arange(6) % 2 == 0
    expected = np.where(path_a, lag(up(positive)), lag(down(positive)))
    np.testing.assert_allclose(samples.lags[:, 0], expected, rtol=1e-12)
    expected = np.where(path_a, lag(down(negative)), lag(up(negative)))
    np.testing.assert_allclose(samples.lags[:, 1], expected, rtol=1e-12)
    np.testing.assert_allclose(samples.sampled, x - slope * samples.lags.mean(axis=1), rtol=0, atol=1e-15)
    np.testing.assert_allclose(samples.held, samples.sampled, rtol=0, atol=1e-12)
    assert samples.inputs == pytest.approx(x)


def test_equal_lag_on_both_paths_is_a_delay_and_leaves_no_image():
    parameters = lagging(flat_side(300.0), ron_bottom_ohm=500.0)
    lag = (200 + 300 + 500) * 1e-12
    samples = held_samples(parameters, sine(FIN, 0.5, 0.3), COUNT)
    np.testing.assert_allclose(samples.lags, lag, rtol=1e-12)
    np.testing.assert_allclose(samples.held, sine(FIN, 0.5, 0.3)(samples.times - lag), rtol=0, atol=1e-12)
    assert spur_dbc(samples.held, CYCLES, COUNT // 2 - CYCLES) < -200
    assert path_lag(parameters, parameters.path_a, 0.0) == pytest.approx(lag, rel=1e-12)


def test_lag_difference_between_paths_is_skew():
    # 100 ohm more on path B's sides with 1 pF: 100 ps later
    parameters = lagging(flat_side(300.0), flat_side(400.0))
    samples = held_samples(parameters, sine(FIN, 0.5, 0.3), COUNT)
    expected = 20 * math.log10(math.pi * FIN * 100e-12)
    assert spur_dbc(samples.held, CYCLES, COUNT // 2 - CYCLES) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("rise", [50e-12, 400e-12, 1e-9])
def test_lag_rising_to_full_scale_gives_the_third_harmonic_of_its_equation(rise):
    # Ron rises by rise / Cs from mid scale to full scale on both sides, as (v - vcm)^2, so the lag
    # of both sides is tau0 + rise sin^2(theta) and each sample is A sin(theta - w tau0 - w rise sin^2).
    # Written as A sin(theta - b + beta cos 2 theta) with beta = w rise / 2 and b = w tau0 + beta, the
    # Jacobi-Anger expansion gives its third harmonic as J1(beta) cos(3 theta - b) + J2(beta) sin(3 theta + b).
    amplitude, middle, bottom = 0.5, 300.0, 700.0
    parameters = lagging(quadratic_side(middle, rise / 1e-12), ron_bottom_ohm=bottom)
    samples = held_samples(parameters, sine(FIN, amplitude, 0.3), COUNT)

    w = 2 * np.pi * FIN
    tau0 = (200 + middle + bottom) * 1e-12
    beta = w * rise / 2
    b = w * tau0 + beta
    j0, j1, j2 = (bessel(order, beta) for order in (0, 1, 2))
    third = amplitude * math.sqrt(j1 ** 2 + j2 ** 2 + 2 * j1 * j2 * math.sin(2 * b))
    first = amplitude * math.sqrt(j0 ** 2 + j1 ** 2 - 2 * j0 * j1 * math.sin(2 * b))

    assert harmonic(samples, 3) == pytest.approx(third, rel=1e-5)
    assert harmonic(samples, 1) == pytest.approx(first, rel=1e-9)

    # the FFT's bin agrees with the direct sum, and to first order it is 2 pi fin dtau / 4
    dbc = spur_dbc(samples.held, CYCLES, alias(3 * CYCLES, COUNT))
    assert dbc == pytest.approx(20 * math.log10(third / first), abs=1e-6)
    assert dbc == pytest.approx(20 * math.log10(w * rise / 4), abs=0.5)


def test_level_outside_the_ron_table_fails():
    parameters = lagging(flat_side())
    with pytest.raises(ModelError, match="outside the Ron table"):
        held_samples(parameters, lambda t: np.full_like(t, 0.6), 4)
    held_samples(parameters, lambda t: np.full_like(t, 0.5), 4)
    with pytest.raises(ModelError, match="1.2 V"):
        tracking_lag(parameters, parameters.path_a.positive, 1.2)


# the switches bench's levels, 0.65 to 1.15 V in 25 mV steps
MILLIVOLTS = range(650, 1151, 25)


def switch_figures(ron=lambda path, side, level: 40.0 + 100.0 * (level - 0.65), cs_pf=1.02):
    figures = {f"track_{path}{side}_{millivolts:04d}_ohm": ron(path, side, millivolts / 1e3)
               for path in "ab" for side in "pn" for millivolts in MILLIVOLTS}
    figures.update({f"cs_{path}{side}_pf": cs_pf for path in "ab" for side in "pn"})
    figures["ron_bottom_kohm"] = 0.79
    return figures


FIGURES = {
    "dc_gain": 3162.0, "beta": 0.92, "tau_ns": 28.5, "slew_v_per_us": 35.0, "settle_ns": 400.0,
    "cm_error_mv": 2.23, "gain_a_pct": 0.044, "gain_b_pct": -0.03, "offset_a_mv": 0.12,
    "offset_b_mv": -0.13, "delay_a_ns": 1.3, "delay_b_ns": 1.3051, "memory_pct": 0.014,
    **switch_figures(),
}


def test_from_figures_scales_every_unit():
    parameters = from_figures({**FIGURES, "gain_error_pct": 0.09})
    assert parameters.dc_gain == 3162.0
    assert parameters.beta == 0.92
    assert parameters.tau_s == pytest.approx(28.5e-9, rel=1e-12)
    assert parameters.slew_v_per_us == 35.0
    assert parameters.settle_s == pytest.approx(400e-9, rel=1e-12)
    assert parameters.cm_error_v == pytest.approx(2.23e-3, rel=1e-12)
    a, b = parameters.path_a, parameters.path_b
    assert (a.gain_mismatch, a.offset_v, a.delay_s) == pytest.approx((0.00044, 0.12e-3, 1.3e-9))
    assert (b.gain_mismatch, b.offset_v, b.delay_s) == pytest.approx((-0.0003, -0.13e-3, 1.3051e-9))
    assert b.delay_s - a.delay_s == pytest.approx(5.1e-12, rel=1e-6)
    assert (a.bend2_per_v, a.bend3_per_v2) == (0.0, 0.0)
    assert parameters.ron_bottom_ohm == pytest.approx(790.0, rel=1e-12)
    assert parameters.source_ohm == 200.0
    assert a.positive.levels_v == pytest.approx([level / 1e3 for level in MILLIVOLTS], rel=1e-12)
    assert a.positive.ron_ohm[0] == pytest.approx(40.0) and a.negative.ron_ohm[-1] == pytest.approx(90.0)
    assert b.negative.cs_f == pytest.approx(1.02e-12, rel=1e-12)
    assert parameters.memory == pytest.approx(1.4e-4, rel=1e-12)
    assert parameters.period_s == 1e-6
    assert parameters.vcm_v == 0.9

    defaults = dict(FIGURES)
    del defaults["memory_pct"]
    assert from_figures(defaults).memory == 0.0
    assert from_figures({**FIGURES, "period_us": 2.0}).period_s == pytest.approx(2e-6, rel=1e-12)

    bent = from_figures({**FIGURES, "bend2_a_per_v": 1e-4, "bend3_b_per_v2": -3e-3})
    assert bent.path_a.bend2_per_v == 1e-4 and bent.path_a.bend3_per_v2 == 0.0
    assert bent.path_b.bend3_per_v2 == -3e-3


def test_from_figures_gives_each_side_its_own_table():
    def ron(path, side, level):
        return {"ap": 50.0, "an": 60.0, "bp": 70.0, "bn": 80.0}[path + side] + 1000 * (level - 0.9) ** 2

    parameters = from_figures({**FIGURES, **switch_figures(ron), "cs_bn_pf": 1.1})
    for path, side, base in (("a", "positive", 50.0), ("a", "negative", 60.0), ("b", "positive", 70.0),
                             ("b", "negative", 80.0)):
        table = getattr(getattr(parameters, f"path_{path}"), side)
        assert table.ron_ohm[10] == pytest.approx(base), (path, side)
        assert table.ron_ohm[0] == pytest.approx(base + 62.5), (path, side)
    assert parameters.path_b.negative.cs_f == pytest.approx(1.1e-12)

    # (200 + Ron + Ron_bottom) Cs at 0.9 V
    assert tracking_lag(parameters, parameters.path_b.negative, 0.9) == pytest.approx((200 + 80 + 790) * 1.1e-12)


def test_from_figures_needs_every_table_with_the_same_levels():
    figures = {name: value for name, value in FIGURES.items() if not name.startswith("track_bn_")}
    with pytest.raises(ModelError, match="track_bn"):
        from_figures(figures)

    figures = dict(FIGURES)
    del figures["track_ap_0900_ohm"]
    with pytest.raises(ModelError, match="levels"):
        from_figures(figures)

    figures = dict(FIGURES)
    del figures["cs_an_pf"], figures["ron_bottom_kohm"]
    with pytest.raises(ModelError, match="ron_bottom_kohm"):
        from_figures(figures)
    figures["ron_bottom_kohm"] = 0.79
    with pytest.raises(ModelError, match="cs_an_pf"):
        from_figures(figures)

    with pytest.raises(ModelError, match="track_ap_0650_ohm"):
        from_figures({**FIGURES, "track_ap_0650_ohm": math.nan})
    with pytest.raises(ModelError, match="ron_ohm"):
        from_figures({**FIGURES, "track_ap_0650_ohm": -1.0})


def test_from_figures_names_every_missing_figure():
    figures = dict(FIGURES)
    del figures["tau_ns"], figures["delay_b_ns"]
    with pytest.raises(ModelError, match="tau_ns, delay_b_ns"):
        from_figures(figures)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "fast"])
@pytest.mark.parametrize("name", ["beta", "offset_b_mv", "memory_pct", "bend3_a_per_v2", "cs_bp_pf"])
def test_from_figures_refuses_a_value_that_is_not_a_finite_number(name, value):
    with pytest.raises(ModelError, match=name):
        from_figures({**FIGURES, name: value})


@pytest.mark.parametrize("name, value", [
    ("dc_gain", 0.0), ("dc_gain", -10.0), ("beta", 0.0), ("beta", 1.01), ("tau_s", 0.0),
    ("slew_v_per_us", -1.0), ("settle_s", 0.0), ("settle_s", 600e-9), ("period_s", 0.0),
    ("memory", 1.0), ("dc_gain", math.nan), ("cm_error_v", math.inf), ("vcm_v", None),
])
def test_check_names_the_parameter_out_of_range(name, value):
    parameters = replace(still(), **{name: value})
    with pytest.raises(ModelError, match=name):
        check(parameters)
    with pytest.raises(ModelError, match=name):
        held_samples(parameters, lambda t: 0.0, 4)


def test_check_looks_into_each_path():
    with pytest.raises(ModelError, match=r"path_b\.delay_s"):
        check(still(path_b=Path(0.0, 0.0, math.nan)))
    with pytest.raises(ModelError, match=r"path_a\.bend3_per_v2"):
        check(still(path_a=Path(0.0, 0.0, 0.0, bend3_per_v2=math.inf)))
    with pytest.raises(ModelError, match="path_a"):
        check(still(path_a=None))
    check(still())


@pytest.mark.parametrize("side, message", [
    (Side((0.65, 1.15), (10.0,), 1e-12), "two or more levels"),
    (Side((1.15, 0.65), (10.0, 20.0), 1e-12), "must rise"),
    (Side((0.65, 1.15), (10.0, -1.0), 1e-12), "ron_ohm"),
    (Side((0.65, 1.15), (10.0, math.nan), 1e-12), "not finite"),
    (Side((0.65, 1.15), (10.0, 20.0), 0.0), "cs_f"),
    (Side((0.65,), (10.0,), 1e-12), "two or more levels"),
    ((0.65, 1.15), "not a Side"),
])
def test_check_looks_into_each_side(side, message):
    with pytest.raises(ModelError, match=message):
        check(lagging(side))


def test_check_needs_a_table_on_every_side_or_none():
    side = flat_side()
    with pytest.raises(ModelError, match=r"path_b\.negative has no Ron table"):
        check(still(path_a=Path(0.0, 0.0, 0.0, positive=side, negative=side),
                    path_b=Path(0.0, 0.0, 0.0, positive=side)))


def test_held_samples_refuses_bad_calls():
    with pytest.raises(ModelError, match="first_path"):
        held_samples(still(), lambda t: 0.0, 4, first_path="c")
    with pytest.raises(ModelError, match="count"):
        held_samples(still(), lambda t: 0.0, 0)
    with pytest.raises(ModelError, match="shape"):
        held_samples(still(), lambda t: np.zeros(3), 4)
    with pytest.raises(ModelError, match="not finite"):
        held_samples(still(), lambda t: np.full_like(t, math.nan), 4)


def test_coherent_record_repeats_the_same_tone():
    parameters = still()
    frequency, once = coherent_record(parameters, 29, 64, 0.5)
    again, four = coherent_record(parameters, 29, 64, 0.5, repeats=4)
    assert frequency == again == pytest.approx(29 / 64 * 2e6)
    assert once.size == 64 and four.size == 256
    assert four[:64] == pytest.approx(once, abs=1e-12)
    assert four[192:] == pytest.approx(once, abs=1e-9)

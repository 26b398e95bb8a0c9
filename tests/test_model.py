import math
from dataclasses import replace

import numpy as np
import pytest

from crest_hold.measure import least_squares
from crest_hold.model import (
    ModelError, Parameters, Path, check, closed_loop_gain, from_figures, held_samples,
    settling_residual,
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


FIGURES = {
    "dc_gain": 3162.0, "beta": 0.92, "tau_ns": 28.5, "slew_v_per_us": 35.0, "settle_ns": 400.0,
    "cm_error_mv": 2.23, "gain_a_pct": 0.044, "gain_b_pct": -0.03, "offset_a_mv": 0.12,
    "offset_b_mv": -0.13, "delay_a_ns": 1.3, "delay_b_ns": 1.3051, "memory_pct": 0.014,
}


def test_from_figures_scales_every_unit():
    parameters = from_figures({**FIGURES, "gain_error_pct": 0.09})
    assert parameters.dc_gain == 3162.0
    assert parameters.beta == 0.92
    assert parameters.tau_s == pytest.approx(28.5e-9, rel=1e-12)
    assert parameters.slew_v_per_us == 35.0
    assert parameters.settle_s == pytest.approx(400e-9, rel=1e-12)
    assert parameters.cm_error_v == pytest.approx(2.23e-3, rel=1e-12)
    assert parameters.path_a == Path(pytest.approx(0.00044), pytest.approx(0.12e-3), pytest.approx(1.3e-9))
    assert parameters.path_b == Path(pytest.approx(-0.0003), pytest.approx(-0.13e-3), pytest.approx(1.3051e-9))
    assert parameters.path_b.delay_s - parameters.path_a.delay_s == pytest.approx(5.1e-12, rel=1e-6)
    assert parameters.memory == pytest.approx(1.4e-4, rel=1e-12)
    assert parameters.period_s == 1e-6
    assert parameters.vcm_v == 0.9

    defaults = dict(FIGURES)
    del defaults["memory_pct"]
    assert from_figures(defaults).memory == 0.0
    assert from_figures({**FIGURES, "period_us": 2.0}).period_s == pytest.approx(2e-6, rel=1e-12)


def test_from_figures_names_every_missing_figure():
    figures = dict(FIGURES)
    del figures["tau_ns"], figures["delay_b_ns"]
    with pytest.raises(ModelError, match="tau_ns, delay_b_ns"):
        from_figures(figures)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "fast"])
@pytest.mark.parametrize("name", ["beta", "offset_b_mv", "memory_pct"])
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
    with pytest.raises(ModelError, match="path_a"):
        check(still(path_a=None))
    check(still())


def test_held_samples_refuses_bad_calls():
    with pytest.raises(ModelError, match="first_path"):
        held_samples(still(), lambda t: 0.0, 4, first_path="c")
    with pytest.raises(ModelError, match="count"):
        held_samples(still(), lambda t: 0.0, 0)
    with pytest.raises(ModelError, match="shape"):
        held_samples(still(), lambda t: np.zeros(3), 4)
    with pytest.raises(ModelError, match="not finite"):
        held_samples(still(), lambda t: np.full_like(t, math.nan), 4)

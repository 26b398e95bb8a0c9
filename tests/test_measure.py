import math

import numpy as np
import pytest

from crest_hold.measure import (
    MeasureError, average_power, crossings, least_squares, linear_fit, phase_margin,
    settle_error, value_at, worst,
)


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [0.25, 3.5])
    np.testing.assert_allclose(crossings(t, v, 0.5, "fall"), [2.75])
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(crossings(t, v, 0.5, "fall")) == [3.0]


def test_value_at_interpolates_inside_the_record_only():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([1.0, 3.0, -1.0])
    np.testing.assert_allclose(value_at(t, v, [0.5, 2.0, 3.0]), [2.0, 1.0, -1.0])
    for outside in (-1e-9, 3.0 + 1e-9):
        with pytest.raises(MeasureError, match="outside the record"):
            value_at(t, v, [1.0, outside])


# hold phase: rising edge at 100 ns, falling edge at 600 ns, end 1 ns before it
TAU = 60e-9
SWING = 0.8
STEP = 0.5e-9


def hold_phase():
    t = np.arange(0, 700e-9 + STEP / 2, STEP)
    phase = np.clip((t - 100e-9) / 1e-9 + 0.5, 0, 1) * np.clip((600e-9 - t) / 1e-9 + 0.5, 0, 1)
    v = SWING * (1 - np.exp(-np.clip(t - 100e-9, 0, None) / TAU))
    return t, phase, v


def settle_from(t, phase, v, direction, delay):
    edge = crossings(t, phase, 0.5, direction)[0]
    end = crossings(t, phase, 0.5, "fall")[0] - 1e-9
    return settle_error(t, v, edge, delay, end)


def test_settle_error_of_known_exponential():
    t, phase, v = hold_phase()
    end = 600e-9 - 1e-9 - 100e-9
    expected = SWING * (math.exp(-400e-9 / TAU) - math.exp(-end / TAU))
    assert settle_from(t, phase, v, "rise", 400e-9) == pytest.approx(expected, rel=1e-6)

    wrong_delay = settle_from(t, phase, v, "rise", 200e-9)
    assert wrong_delay == pytest.approx(SWING * (math.exp(-200e-9 / TAU) - math.exp(-end / TAU)), rel=1e-6)
    assert wrong_delay > 10 * expected

    # measured from the falling edge the point lies past the end of the hold phase
    with pytest.raises(MeasureError):
        settle_from(t, phase, v, "fall", 400e-9)


def test_settle_error_sign_free():
    t, _, v = hold_phase()
    assert settle_error(t, -v, 100e-9, 400e-9, 599e-9) == settle_error(t, v, 100e-9, 400e-9, 599e-9) > 0


def test_least_squares_recovers_line():
    x = np.linspace(-0.5, 0.5, 8)
    slope, intercept = least_squares(x, 0.997 * x + 0.0015)
    assert slope == pytest.approx(0.997, rel=1e-12)
    assert intercept == pytest.approx(0.0015, rel=1e-9)
    with pytest.raises(MeasureError):
        least_squares([0.1], [0.2])
    with pytest.raises(MeasureError):
        least_squares([0.1, 0.1], [0.2, 0.3])


def test_linear_fit_separates_two_columns():
    x = np.linspace(-0.5, 0.5, 8)[[5, 1, 4, 3, 0, 7, 2, 6]]
    previous = np.linspace(-0.5, 0.5, 8)[[2, 1, 2, 4, 5, 7, 6, 0]]
    gain, memory, offset = linear_fit([x, previous], 0.998 * x - 0.0012 * previous + 0.0007)
    assert gain == pytest.approx(0.998, rel=1e-12)
    assert memory == pytest.approx(-0.0012, rel=1e-9)
    assert offset == pytest.approx(0.0007, rel=1e-9)

    # columns swapped give the coefficients swapped
    memory, gain, _ = linear_fit([previous, x], 0.998 * x - 0.0012 * previous + 0.0007)
    assert (gain, memory) == (pytest.approx(0.998, rel=1e-12), pytest.approx(-0.0012, rel=1e-9))


def test_linear_fit_refuses_dependent_columns_and_short_records():
    x = np.linspace(-0.5, 0.5, 8)
    with pytest.raises(MeasureError):
        linear_fit([x, 0.99 * x + 0.001], x)
    with pytest.raises(MeasureError):
        linear_fit([x[:3], x[:3] ** 2], x[:3])
    with pytest.raises(MeasureError):
        linear_fit([x, x ** 2], x[:7])


def test_average_power_over_window():
    t = np.linspace(0, 4e-6, 4001)
    vdd = np.full_like(t, 1.8)
    current = 50e-6 + 20e-6 * (t > 2e-6)
    # window from 1 us to 3 us: half at 50 uA, half at 70 uA, and the step edge spans one sample
    power = average_power(t, vdd, current, 1e-6, 3e-6)
    assert power == pytest.approx(1.8 * 60e-6, rel=1e-3)
    assert average_power(t, vdd, current, 0.5e-6, 1.5e-6) == pytest.approx(90e-6, rel=1e-12)
    with pytest.raises(MeasureError):
        average_power(t, vdd, current, 2e-6, 2e-6)
    with pytest.raises(MeasureError):
        average_power(t, vdd, current, 1e-6, 5e-6)


def two_pole(f, gain, first, second):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 10, 8 * 40 + 1)
    gain, first, second = 2000.0, 8e3, 40e6
    loop_gain = two_pole(f, gain, first, second)

    # unity: gain^2 = (1 + (fu/first)^2)(1 + (fu/second)^2)
    a, b = 1 / first**2 + 1 / second**2, 1 / (first * second) ** 2
    unity = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain**2 - 1))) / (2 * b))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    pm, fu, dc_gain = phase_margin(f, loop_gain)
    assert pm == pytest.approx(margin, abs=0.1)
    assert 60 < margin < 70
    assert fu == pytest.approx(unity, rel=0.01)
    assert dc_gain == pytest.approx(20 * math.log10(abs(loop_gain[0])), abs=1e-12)
    assert dc_gain == pytest.approx(66.0, abs=0.1)

    faster = phase_margin(f, two_pole(f, gain, first, 2 * second))[0]
    assert faster - pm > 5


def test_phase_margin_refuses_bad_loops():
    f = np.logspace(2, 10, 321)
    loop_gain = two_pole(f, 2000.0, 8e3, 40e6)
    with pytest.raises(MeasureError, match="not positive"):
        phase_margin(f, -loop_gain)
    with pytest.raises(MeasureError, match="below one"):
        phase_margin(f, loop_gain / 5000)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f[:100], loop_gain[:100])


@pytest.mark.parametrize("order", [["low", "high", "middle"], ["high", "middle", "low"]])
def test_worst_picks_by_sense_in_any_order(order):
    figures = {"low": 0.12, "middle": 0.3, "high": 0.41}
    values = {name: figures[name] for name in order}
    assert worst(values, "max") == ("high", 0.41)
    assert worst(values, "min") == ("low", 0.12)


def test_worst_refuses_empty_and_non_finite():
    with pytest.raises(MeasureError):
        worst({}, "max")
    for bad in (math.nan, math.inf, -math.inf):
        with pytest.raises(MeasureError):
            worst({"tt": 0.1, "ss_hot": bad}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 0.1}, "largest")

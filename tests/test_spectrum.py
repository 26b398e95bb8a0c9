import math

import numpy as np
import pytest

from crest_hold.spectrum import (
    SpectrumError, alias, coherent_frequency, coherent_sine, figures, quantise, sine, spur_dbc, tone,
)

FS = 2e6
COUNT = 1024
CYCLES = 463


def test_coherent_sine_fills_whole_cycles():
    assert coherent_frequency(FS, 29, 64) == pytest.approx(906.25e3, rel=1e-15)
    samples = coherent_sine(FS, 29, 64, 0.5, phase=0.2)
    np.testing.assert_allclose(samples, sine(906.25e3, 0.5, 0.2)(np.arange(64) / FS), rtol=1e-12)
    assert tone(samples, 29) == pytest.approx(0.5, rel=1e-12)

    for cycles, count in ((32, 64), (0, 64), (30, 64), (29.0, 64)):
        with pytest.raises(SpectrumError):
            coherent_frequency(FS, cycles, count)


def test_alias_folds_into_the_first_nyquist_zone():
    assert alias(3 * 29, 64) == 23
    assert alias(64 - 29, 64) == 29
    assert alias(32 - 29, 64) == 3
    assert alias(64, 64) == 0


def test_tone_reads_amplitudes_at_dc_in_band_and_nyquist():
    n = np.arange(64)
    samples = 0.25 + 0.3 * np.cos(2 * np.pi * 5 * n / 64 + 1.0) + 0.002 * (-1.0) ** n
    assert tone(samples, 0) == pytest.approx(0.25, rel=1e-12)
    assert tone(samples, 5) == pytest.approx(0.3, rel=1e-12)
    assert tone(samples, 32) == pytest.approx(0.002, rel=1e-9)
    assert tone(samples, 6) == pytest.approx(0.0, abs=1e-15)


def test_ideal_quantiser_gives_ten_bits():
    quantised = quantise(coherent_sine(FS, CYCLES, COUNT, 0.5))
    result = figures(quantised, CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.5)
    assert result.enob == pytest.approx(10.0, abs=0.1)
    assert result.sfdr_db > result.sndr_db

    nine = figures(quantise(coherent_sine(FS, CYCLES, COUNT, 0.5), bits=9), CYCLES)
    assert nine.enob == pytest.approx(9.0, abs=0.1)


def test_quantiser_is_mid_rise_and_clips():
    step = 1.0 / 1024
    levels = quantise([0.0, -1e-9, 0.3 * step, 1.7 * step, -0.5, 0.4999, 0.5, 2.0, -2.0])
    expected = np.array([0.5, -0.5, 0.5, 1.5, -511.5, 511.5, 511.5, 511.5, -511.5]) * step
    np.testing.assert_allclose(levels, expected, rtol=1e-15)

    coarse = quantise([0.2, -0.2], bits=2, full_scale_v=2.0)
    np.testing.assert_allclose(coarse, [0.25, -0.25])
    with pytest.raises(SpectrumError):
        quantise([0.0], bits=0)
    with pytest.raises(SpectrumError):
        quantise([0.0], full_scale_v=0.0)


def test_pure_sine_has_no_noise():
    result = figures(coherent_sine(FS, CYCLES, COUNT, 0.5), CYCLES)
    assert result.sndr_db > 200
    assert result.sfdr_db > 200

    # an exactly sampled sine leaves every other bin at zero
    exact = np.array([0.0, 1.0, 0.0, -1.0] * 16)
    result = figures(exact, 16)
    assert result.sndr_db == result.sfdr_db == result.enob == math.inf
    assert spur_dbc(exact, 16, 5) == -math.inf


def test_spur_dbc_of_a_known_small_tone():
    n = np.arange(COUNT)
    small = 0.5 * 10 ** (-70 / 20)
    samples = coherent_sine(FS, CYCLES, COUNT, 0.5) + small * np.cos(2 * np.pi * 49 * n / COUNT + 0.4)
    assert spur_dbc(samples, CYCLES, 49) == pytest.approx(-70.0, abs=0.01)
    assert spur_dbc(samples, CYCLES, 50) < -200

    # the spur of a double-sampled path mismatch lies at fs/2 - fin
    image = COUNT // 2 - CYCLES
    samples = coherent_sine(FS, CYCLES, COUNT, 0.5) + small * np.cos(2 * np.pi * image * n / COUNT)
    assert spur_dbc(samples, CYCLES, image) == pytest.approx(-70.0, abs=0.01)


def test_sfdr_of_a_known_third_harmonic():
    n = np.arange(COUNT)
    third = alias(3 * CYCLES, COUNT)
    assert third == 3 * CYCLES - COUNT == 365
    fundamental = 0.5 * np.sin(2 * np.pi * CYCLES * n / COUNT)
    distorted = fundamental - 0.5e-3 * np.sin(2 * np.pi * 3 * CYCLES * n / COUNT)
    result = figures(distorted, CYCLES)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)
    assert spur_dbc(distorted, CYCLES, third) == pytest.approx(-60.0, abs=0.01)

    # a smaller second harmonic adds to the noise but leaves SFDR with the third
    second = distorted + 0.25e-3 * np.sin(2 * np.pi * 2 * CYCLES * n / COUNT)
    result = figures(second, CYCLES)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.sndr_db == pytest.approx(-10 * math.log10(1e-6 + 0.25e-6), abs=0.01)


def test_dc_is_left_out_of_the_noise():
    samples = coherent_sine(FS, CYCLES, COUNT, 0.5) + 0.1
    assert figures(samples, CYCLES).sndr_db > 200


def test_record_without_signal_fails():
    with pytest.raises(SpectrumError, match="no energy in signal bin 29"):
        figures(np.zeros(64), 29)
    with pytest.raises(SpectrumError, match="no energy in signal bin 29"):
        figures(coherent_sine(FS, 31, 64, 0.5) + 0.1, 29)
    with pytest.raises(SpectrumError, match="no energy"):
        spur_dbc(np.full(64, 0.2), 29, 3)


def test_record_of_the_wrong_length_fails():
    with pytest.raises(SpectrumError, match="signal bin 29 lies outside bins 1 to 16 of a 32-sample record"):
        figures(coherent_sine(FS, 13, 32, 0.5), 29)
    with pytest.raises(SpectrumError, match="spur bin 40"):
        spur_dbc(coherent_sine(FS, 29, 64, 0.5), 29, 40)
    with pytest.raises(SpectrumError, match="tone bin 33"):
        tone(np.zeros(64), 33)
    for short in ([], [0.1, 0.2, 0.3], np.zeros((8, 8))):
        with pytest.raises(SpectrumError, match="at least 4 samples"):
            figures(short, 1)


def test_bad_bins_fail():
    samples = coherent_sine(FS, 29, 64, 0.5)
    with pytest.raises(SpectrumError, match="Nyquist"):
        figures(samples, 32)
    with pytest.raises(SpectrumError, match="signal bin 0"):
        figures(samples, 0)
    with pytest.raises(SpectrumError, match="is the signal bin"):
        spur_dbc(samples, 29, 29)
    with pytest.raises(SpectrumError, match="whole number"):
        tone(samples, 2.5)
    with pytest.raises(SpectrumError, match="not finite"):
        figures(np.where(np.arange(64) == 3, math.nan, samples), 29)

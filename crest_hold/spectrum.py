"""Spectral figures of coherent records of held samples."""

import math
from dataclasses import dataclass
from numbers import Integral

import numpy as np


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    enob: float
    sfdr_db: float


def coherent_frequency(fs, cycles, count):
    if not all(isinstance(number, Integral) and not isinstance(number, bool) for number in (cycles, count)):
        raise SpectrumError("cycles and count of a coherent record must be whole numbers")
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples do not lie between DC and fs/2")

    # Shared factors would make the record repeat, so it would visit fewer codes of a quantiser.
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles and {count} samples share a factor")
    return fs * cycles / count


def sine(frequency, amplitude, phase=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * np.asarray(t, dtype=float) + phase)


def coherent_sine(fs, cycles, count, amplitude, phase=0.0):
    frequency = coherent_frequency(fs, cycles, count)
    return sine(frequency, amplitude, phase)(np.arange(count) / fs)


def alias(bin, count):
    folded = bin % count
    return min(folded, count - folded)


def record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise SpectrumError(f"a record needs one row of at least 4 samples, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds samples that are not finite")
    return samples


def check_bin(bin, count, what, lowest=0):
    if isinstance(bin, bool) or not isinstance(bin, Integral):
        raise SpectrumError(f"{what} bin must be a whole number, not {bin!r}")
    if not lowest <= bin <= count // 2:
        raise SpectrumError(
            f"{what} bin {bin} lies outside bins {lowest} to {count // 2} of a {count}-sample record"
        )


def bin_powers(samples):
    # Mean-square power of each bin, so that the bins add up to the record's mean square.
    count = samples.size
    powers = 2 * np.abs(np.fft.rfft(samples)) ** 2 / count**2
    powers[0] /= 2
    if count % 2 == 0:
        powers[-1] /= 2
    return powers


def tone(samples, bin):
    samples = record(samples)
    check_bin(bin, samples.size, "tone")
    powers = bin_powers(samples)
    if bin == 0 or 2 * bin == samples.size:
        return float(math.sqrt(powers[bin]))
    return float(math.sqrt(2 * powers[bin]))


def signal_power(powers, samples, signal_bin):
    check_bin(signal_bin, samples.size, "signal", lowest=1)
    if 2 * signal_bin == samples.size:
        raise SpectrumError(f"signal bin {signal_bin} is the Nyquist bin of a {samples.size}-sample record")

    # Rounding alone leaves a bin about 1e-16 of the peak, so a tone far below that is no signal.
    peak = float(np.max(np.abs(samples)))
    if peak == 0 or math.sqrt(2 * powers[signal_bin]) <= 1e-9 * peak:
        raise SpectrumError(f"the record has no energy in signal bin {signal_bin}")
    return float(powers[signal_bin])


def ratio_db(power, reference):
    if power == 0:
        return -math.inf
    return math.inf if reference == 0 else 10 * math.log10(power / reference)


def spur_dbc(samples, signal_bin, spur_bin):
    samples = record(samples)
    powers = bin_powers(samples)
    signal = signal_power(powers, samples, signal_bin)
    check_bin(spur_bin, samples.size, "spur")
    if spur_bin == signal_bin:
        raise SpectrumError(f"spur bin {spur_bin} is the signal bin")

    return ratio_db(float(powers[spur_bin]), signal)


def figures(samples, signal_bin):
    samples = record(samples)
    powers = bin_powers(samples)
    signal = signal_power(powers, samples, signal_bin)

    # An exact record leaves nothing outside the signal bin, and the figures are then infinite.
    rest = np.delete(powers, [0, signal_bin])
    noise = float(np.sum(rest))
    spur = float(np.max(rest)) if rest.size else 0.0
    sndr = ratio_db(signal, noise)
    sfdr = ratio_db(signal, spur)
    return Figures(sndr, (sndr - 1.76) / 6.02, sfdr)


def quantise(samples, bits=10, full_scale_v=1.0):
    if isinstance(bits, bool) or not isinstance(bits, Integral) or bits < 1:
        raise SpectrumError(f"bits must be a whole number of at least 1, not {bits!r}")
    if not (math.isfinite(full_scale_v) and full_scale_v > 0):
        raise SpectrumError(f"full scale must be above 0, not {full_scale_v!r}")
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("samples to quantise must be finite")

    step = full_scale_v / 2**bits
    codes = np.clip(np.floor(samples / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * step

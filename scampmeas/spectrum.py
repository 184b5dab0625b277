import math

import numpy as np

from .wave import MeasError


def harmonic_bins(n, cycles, harmonics=10):
    """FFT bins of harmonics 2..harmonics of a sine of `cycles` periods in n
    samples, folded into 0..n/2."""
    bins = []
    for h in range(2, harmonics + 1):
        b = (h * cycles) % n
        bins.append(min(b, n - b))
    return bins


def thd_dbc(x, cycles, harmonics=10):
    """THD of samples x holding exactly `cycles` periods of a sine, in dBc:
    the power of harmonics 2..harmonics (aliases folded back) over that of
    the fundamental. cycles and len(x) must be coprime, so that every
    harmonic falls on a bin of its own."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if x.ndim != 1 or n < 16:
        raise MeasError(f"THD needs at least 16 samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise MeasError("a sample that is not finite")
    if not (0 < cycles < n / 2) or math.gcd(cycles, n) != 1:
        raise MeasError(f"{cycles} cycles in {n} samples is not coherent sampling "
                        f"(coprime, under half the samples)")
    if harmonics < 2 or 2 * harmonics >= n:
        raise MeasError(f"cannot fold {harmonics} harmonics into {n} samples")
    power = np.abs(np.fft.rfft(x)) ** 2
    bins = harmonic_bins(n, cycles, harmonics)
    if cycles in bins or 0 in bins:
        raise MeasError("a harmonic falls on the fundamental or on DC")
    fundamental = power[cycles]
    if not fundamental > 0:
        raise MeasError("no fundamental in the record")
    distortion = float(np.sum(power[bins]))
    if not distortion > 0:
        raise MeasError("no power at all in the harmonic bins")
    return float(10 * np.log10(distortion / fundamental))

"""Measurements on hokfilt waveforms: sampling, spectra, impulse response and settling."""

from pathlib import Path

import numpy as np
from scipy import optimize


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasurementError(f"{path}: expected {len(header)} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in names}


def crossings(time, wave, level, edge):
    """Interpolated times at which wave crosses level, on rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    """Values of wave at the given instants, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the waveform")
    return np.interp(instants, time, wave)


def harmonic_bins(count, tone_bin):
    """Spectrum bins (0 to count/2) that hold harmonics 2, 3, ... of tone_bin after folding."""
    bins = set()
    for order in range(2, count):
        folded = (order * tone_bin) % count
        folded = min(folded, count - folded)
        if folded not in (0, tone_bin):
            bins.add(folded)
    return sorted(bins)


def _power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError("a spectrum needs at least 8 samples")
    spectrum = np.fft.rfft(samples - samples.mean())
    return np.abs(spectrum) ** 2


def _tone_spectrum(samples, tone_bin):
    power = _power_spectrum(samples)
    if not 0 < tone_bin < len(samples) / 2:
        raise MeasurementError(f"tone bin {tone_bin} outside the spectrum")
    if power[tone_bin] <= 0:
        raise MeasurementError("no tone in the samples")
    return power


def thd_dbc(samples, tone_bin):
    """Total harmonic distortion of a coherently sampled tone, in dB below the tone."""
    power = _tone_spectrum(samples, tone_bin)
    distortion = sum(power[k] for k in harmonic_bins(len(samples), tone_bin))
    return 10 * np.log10(max(distortion, 1e-30) / power[tone_bin])


def sndr_db(samples, tone_bin):
    """Tone power against the power of every other bin but DC, for a coherently sampled tone."""
    power = _tone_spectrum(samples, tone_bin)
    weights = np.ones(power.size)
    weights[0] = 0.0
    if len(samples) % 2 == 0:
        weights[-1] = 0.5
    rest = np.sum(weights * power) - power[tone_bin]
    return 10 * np.log10(power[tone_bin] / max(rest, 1e-30))


def tone_gain_db(inputs, outputs, tone_bin):
    """Gain of the tone from one coherently sampled record to another."""
    if len(inputs) != len(outputs):
        raise MeasurementError("input and output records differ in length")
    power_in = _power_spectrum(inputs)[tone_bin]
    power_out = _power_spectrum(outputs)[tone_bin]
    if power_in <= 0:
        raise MeasurementError("no tone at the input")
    return 10 * np.log10(power_out / power_in)


def frequency_response(impulse, frequency, rate):
    """H(exp(j 2 pi f / fs)) = sum over n of h[n] exp(-j 2 pi f n / fs)."""
    impulse = np.asarray(impulse, dtype=float)
    omega = 2 * np.pi * np.atleast_1d(frequency) / rate
    return np.exp(-1j * np.outer(omega, np.arange(impulse.size))) @ impulse


def impulse_f3db(impulse, rate):
    """-3 dB frequency (Hz) and DC gain (dB) of a sampled impulse response."""
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size < 4 or not np.all(np.isfinite(impulse)):
        raise MeasurementError("an impulse response needs at least 4 finite samples")
    dc = abs(impulse.sum())
    if dc <= 0:
        raise MeasurementError("impulse response with no DC gain")

    def excess(frequency):
        return abs(frequency_response(impulse, frequency, rate)[0]) - dc / np.sqrt(2)

    grid = np.linspace(0, rate / 2, 4097)
    magnitude = np.abs(frequency_response(impulse, grid, rate)) - dc / np.sqrt(2)
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its DC gain")
    first = below[0]
    f3db = optimize.brentq(excess, grid[first - 1], grid[first], xtol=1e-6 * rate)
    return f3db, 20 * np.log10(dc)


def settled_value(samples, resolution=1e-6):
    """Final value of a record that settles as a second-order system.

    The samples obey y[n] - y_end = a1 (y[n-1] - y_end) + a2 (y[n-2] - y_end), so that
    y[n] = c + a1 y[n-1] + a2 y[n-2] with y_end = c / (1 - a1 - a2). A record whose last four
    samples lie within the resolution is settled already and gives their mean.
    """
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or y.size < 8:
        raise MeasurementError("a settled value needs at least 8 samples")
    if np.ptp(y[-4:]) < resolution:
        return float(y[-4:].mean())
    design = np.column_stack([np.ones(y.size - 2), y[1:-1], y[:-2]])
    (c, a1, a2), *_ = np.linalg.lstsq(design, y[2:], rcond=None)
    poles = np.roots([1.0, -a1, -a2])
    if np.max(np.abs(poles)) >= 0.98:
        raise MeasurementError(f"the record does not decay (poles {poles[0]:.3f}, {poles[1]:.3f})")
    return float(c / (1.0 - a1 - a2))


def settle_time(instants, values, target, tolerance, start):
    """Time after start until values stay within tolerance of target, a level or one per instant;
    zero when already there."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.size == 0 or instants.size != values.size:
        raise MeasurementError("settling needs matching, non-empty instants and values")
    target = np.broadcast_to(np.asarray(target, dtype=float), values.shape)
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise MeasurementError(f"never settled within {tolerance:g} of {target[-1]:g} by {instants[-1]:g}")
    if outside.size == 0:
        return 0.0
    return max(0.0, instants[outside[-1] + 1] - start)

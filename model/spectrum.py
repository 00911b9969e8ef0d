import numpy as np
from scipy.signal import windows


class SpectrumError(Exception):
    """The record cannot be measured."""


def _record(bits):
    record = np.asarray(bits, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise SpectrumError(f"a record needs one dimension and at least 64 samples, not shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    return record


def power_spectrum(bits):
    """|FFT|^2 of the Hann-windowed record, one-sided bins 0 to N/2."""
    record = _record(bits)
    window = windows.hann(record.size, sym=False)
    return np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2


def sndr_db(bits, rate, signal_bin, band):
    """Signal over noise and distortion in 0 to band, the signal taken as its bin and two each side.

    Bins 0 to 2 hold DC and its window leakage and are left out.
    """
    record = _record(bits)
    spectrum = power_spectrum(record)
    last = int(band / rate * record.size)
    if not 3 <= signal_bin - 2 or signal_bin + 2 > last:
        raise SpectrumError(f"signal bin {signal_bin} and its window must lie inside bins 3 to {last}")
    signal = spectrum[signal_bin - 2:signal_bin + 3].sum()
    noise = spectrum[3:last + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def worst_sndr_db(records, rate, signal_bin, band):
    """The lowest SNDR over the rows of a batch of records, and every row's figure."""
    figures = np.array([sndr_db(row, rate, signal_bin, band) for row in np.atleast_2d(records)])
    return float(figures.min()), figures


def rising_frequency(bits, rate):
    """Frequency of a bitstream from its first to its last rising edge."""
    record = _record(bits)
    if not np.all((record == 0) | (record == 1)):
        raise SpectrumError("a bitstream holds only 0 and 1")
    rising = np.flatnonzero((record[1:] == 1) & (record[:-1] == 0)) + 1
    if rising.size < 3:
        raise SpectrumError(f"{rising.size} rising edges, fewer than the three that two periods need")
    return (rising.size - 1) * rate / (rising[-1] - rising[0])

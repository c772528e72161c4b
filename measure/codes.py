"""Output codes and transitions from saved converter waveforms."""

import numpy as np

LSB = 0.02
LEVELS = 15


class MeasureError(Exception):
    pass


def load_wrdata(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            text = handle.read()
        if not text.strip():
            raise MeasureError(f"{path}: no data")
        rows = np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    return rows


def column(rows, header, name):
    try:
        return rows[:, header.index(name)]
    except ValueError:
        raise MeasureError(f"no column {name} in {header}") from None


def read_header(path):
    try:
        with open(path) as handle:
            return [name.lower() for name in handle.readline().split()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error


def sample_codes(time, bits_msb_first, threshold, sample_times):
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("sample time outside the saved waveform")
    codes = np.zeros(len(sample_times), dtype=int)
    for bit in bits_msb_first:
        level = np.interp(sample_times, time, bit)
        codes = codes * 2 + (level > threshold)
    return codes


def crossing(vin, codes, level, rising=True):
    """Input at transition level, halfway between the samples either side of it.

    Rising, the step is the one into the first sample with code level or
    more; falling, the step out of the last such sample.
    """
    hits = np.flatnonzero(np.asarray(codes) >= level)
    if hits.size == 0:
        raise MeasureError(f"no crossing of transition {level}")
    if rising:
        index = hits[0]
        if index == 0:
            raise MeasureError(f"transition {level} lies below the start of the record")
        return 0.5 * float(vin[index - 1] + vin[index])
    index = hits[-1]
    if index == len(codes) - 1:
        raise MeasureError(f"transition {level} lies beyond the end of the record")
    return 0.5 * float(vin[index] + vin[index + 1])


def transitions(vin, codes, rising=True):
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if len(vin) != len(codes) or len(vin) == 0:
        raise MeasureError("input and code records differ in length or are empty")
    return np.array([crossing(vin, codes, k, rising) for k in range(1, LEVELS + 1)])


def span_lsb(levels, lsb=LSB):
    return (levels[-1] - levels[0]) / lsb


def code_width(levels):
    return (levels[-1] - levels[0]) / (LEVELS - 1)


def dnl(levels):
    width = code_width(levels)
    if width <= 0:
        raise MeasureError("transitions do not rise")
    return np.diff(levels) / width - 1.0


def dnl_lsb(levels):
    return float(np.max(np.abs(dnl(levels))))


def inl(levels):
    width = code_width(levels)
    ideal = levels[0] + width * np.arange(LEVELS)
    return (levels - ideal) / width


def reversals(codes, rising=True):
    steps = np.diff(np.asarray(codes))
    return int(np.sum(steps < 0) if rising else np.sum(steps > 0))


def codes_seen(codes):
    return int(len(np.unique(codes)))

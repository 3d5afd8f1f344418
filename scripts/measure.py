"""Phase, gain, THD and tone amplitude of bhira-phase waveforms.

Every figure is a least-squares fit of sines over whole cycles of the
fundamental, after the samples are put on a uniform grid.  A waveform that
does not cover the requested window, or that cannot be read, raises
MeasureError and never gives a number.
"""

import math
import sys

import numpy as np


SMALLEST = 1e-6


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform ({error.strerror})") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: waveform holds {max(len(lines) - 1, 0)} samples")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def resample(time, value, start, stop, points):
    """Values on a uniform grid of `points` samples over [start, stop)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the waveform "
            f"({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us): truncated"
        )
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def fit_tones(time, value, frequencies, start, cycles, base, points_per_cycle=256):
    """Complex amplitudes of the given tones over `cycles` whole cycles of `base`.

    Each tone must be a whole multiple of `base`, so that the window holds
    whole cycles of every tone.  The result maps each frequency to A*exp(j*theta)
    for a component A*cos(2*pi*f*t + theta); the key 0 holds the mean.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"the window must hold a whole number of cycles, not {cycles}")
    for frequency in frequencies:
        ratio = frequency / base
        if frequency <= 0 or abs(ratio - round(ratio)) > 1e-9:
            raise MeasureError(f"{frequency} Hz is not a whole multiple of {base} Hz")

    stop = start + cycles / base
    grid, samples = resample(time, value, start, stop, int(cycles * points_per_cycle))
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns.append(np.cos(2 * math.pi * frequency * grid))
        columns.append(np.sin(2 * math.pi * frequency * grid))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)

    tones = {0: complex(solution[0])}
    for index, frequency in enumerate(frequencies):
        cosine, sine = solution[1 + 2 * index], solution[2 + 2 * index]
        tones[frequency] = complex(cosine, -sine)
    return tones


def harmonics(time, value, fundamental, start, cycles, count=9):
    """Complex amplitudes of harmonics 1..count of `fundamental`."""
    frequencies = [fundamental * order for order in range(1, count + 1)]
    tones = fit_tones(time, value, frequencies, start, cycles, fundamental)
    return [tones[frequency] for frequency in frequencies]


def transfer(time, vin, vout, fundamental, start, cycles, count=9):
    """Phase (degrees, arg of Vout/Vin in (-180, 180]), gain (dB) and output THD (%)."""
    inputs = harmonics(time, vin, fundamental, start, cycles, count)
    outputs = harmonics(time, vout, fundamental, start, cycles, count)
    if abs(inputs[0]) < SMALLEST:
        raise MeasureError("the input has no component at the fundamental")
    if abs(outputs[0]) < SMALLEST:
        raise MeasureError("the output has no component at the fundamental")

    ratio = outputs[0] / inputs[0]
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    if phase <= -180:
        phase += 360
    gain = 20 * math.log10(abs(ratio))
    distortion = math.sqrt(sum(abs(tone) ** 2 for tone in outputs[1:])) / abs(outputs[0])
    return {"phase_deg": phase, "gain_db": gain, "thd_pct": 100 * distortion}


def tone_amplitude(time, value, frequency, start, cycles, base, others=()):
    """Amplitude of one tone, fitted together with `others` over whole cycles of `base`."""
    tones = fit_tones(time, value, [frequency, *others], start, cycles, base)
    return abs(tones[frequency])


def crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of `level` after `after`, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    begin = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(begin, 1), time.size):
        before, now = value[index - 1], value[index]
        if (before < 0 <= now) if rising else (before > 0 >= now):
            fraction = before / (before - now)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} V")


def mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the waveform: truncated"
        )
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest sample over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the waveform: truncated"
        )
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(inside.max() - inside.min())


def band_limited_peak_to_peak(time, value, fundamental, start, cycles, bandwidth, points_per_cycle=2048):
    """Largest minus smallest of a waveform with its content above `bandwidth` removed.

    The window holds whole cycles of `fundamental`, so its harmonics fall on the bins of the
    discrete transform and nothing below `bandwidth` leaks past the cut.
    """
    points = int(cycles * points_per_cycle)
    _, samples = resample(time, value, start, start + cycles / fundamental, points)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(points, d=1 / (fundamental * points_per_cycle))
    if bandwidth >= frequency[-1]:
        raise MeasureError(f"bandwidth {bandwidth:g} Hz lies above the resampled band")
    spectrum[frequency > bandwidth] = 0
    kept = np.fft.irfft(spectrum, points)
    return float(kept.max() - kept.min())


def report(script, compute):
    """Print the figures that compute() returns as NAME = VALUE lines, or the reason it failed.

    A measurement that cannot be made, or a waveform without a vector that it needs, prints the
    reason and returns 1, so that the bench's run fails; otherwise it returns 0.
    """
    try:
        result = compute()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"{script}: the waveform has no vector {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0

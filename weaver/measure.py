import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    found = {"scale": data[:, 0]}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header[:8])})")
        found[name] = data[:, header.index(name)]
    return found


def tone(time, value, frequency, start, stop):
    """Complex peak amplitude of one tone over a window of whole periods: value = |A| cos(wt + arg A)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    product = samples * np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(product, grid) / (stop - start)


def period_means(time, value, period, centers):
    """Mean of value over one period centred on each of centers, from the running trapezoid integral.

    Every steady tone at a multiple of 1 / period averages to nothing, so what is left is the drift."""
    time, value, centers = np.asarray(time, float), np.asarray(value, float), np.asarray(centers, float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily beside one value a time point")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    if not period > 0 or centers.min() - period / 2 < time[0] or centers.max() + period / 2 > time[-1] * (1 + 1e-9):
        raise MeasureError(f"a period of {period:g} s about the centres reaches outside the run ({time[0]:g} to {time[-1]:g} s)")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    ends = np.clip(centers + period / 2, time[0], time[-1])
    return (np.interp(ends, time, integral) - np.interp(centers - period / 2, time, integral)) / period


def tone_over_drift(time, value, frequency, start, stop, order=2, centers=201):
    """Complex peak amplitude of one tone, as tone() gives it, after a slow drift is taken away.

    Every tone at the output of the chain is a multiple of the 5 MHz IF (LO1 380, LO2 50, RF 435 and
    325 MHz), so the mean over one IF period holds the drift alone. A polynomial of the given order
    fitted to those means, from half a period before the window to half a period after it as far as
    the run allows, is the drift; it is taken from the samples before the tone is read. A drift of
    slope b over a window of one period T would otherwise add j b T / pi to the tone."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (isinstance(order, int) and 0 <= order <= 3):
        raise MeasureError(f"drift order {order!r} is not 0 to 3")
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency!r} is not positive")
    period = 1 / frequency
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("one value a time point is needed")
    low = max(start - period / 2, time[0] + period / 2)
    high = min(stop + period / 2, time[-1] - period / 2)
    if high - low < period * (1 - 1e-9):
        raise MeasureError(f"the run ({time[0]:g} to {time[-1]:g} s) holds less than one period of drift means about {start:g} to {stop:g} s")
    middle, half = (start + stop) / 2, (stop - start) / 2
    where = np.linspace(low, high, centers)
    drift = np.polynomial.Polynomial.fit((where - middle) / half, period_means(time, value, period, where), order, domain=[-1, 1])
    return tone(time, value - drift((time - middle) / half), frequency, start, stop)


def irr_db(wanted, image):
    """Image rejection from the output amplitudes of the wanted and the image run."""
    for name, amplitude in (("wanted", wanted), ("image", image)):
        if not (isinstance(amplitude, (int, float, complex, np.number)) and math.isfinite(abs(amplitude)) and abs(amplitude) > 0):
            raise MeasureError(f"the {name} amplitude {amplitude!r} is not a positive finite number")
    return 20 * math.log10(abs(wanted) / abs(image))


def irr_less_off(wanted, image, off):
    """Image rejection after the RF-off output of the same codes is taken from both tone runs."""
    if not (isinstance(off, (int, float, complex, np.number)) and math.isfinite(abs(off))):
        raise MeasureError(f"the RF-off amplitude {off!r} is not a finite number")
    for name, amplitude in (("wanted", wanted), ("image", image)):
        if not (isinstance(amplitude, (int, float, complex, np.number)) and math.isfinite(abs(amplitude))):
            raise MeasureError(f"the {name} amplitude {amplitude!r} is not a finite number")
    return irr_db(wanted - off, image - off)


def window_spread(figures, limit):
    """Largest difference between the two window figures of any case, from {case: (first, second)}.

    Raises MeasureError naming every case whose windows differ by more than limit, with both figures."""
    if not figures:
        raise MeasureError("no case to compare")
    spreads, apart = {}, []
    for case, pair in figures.items():
        if not (isinstance(pair, (tuple, list)) and len(pair) == 2
                and all(isinstance(figure, (int, float, np.floating)) and math.isfinite(figure) for figure in pair)):
            raise MeasureError(f"case {case}: {pair!r} is not two finite figures")
        spreads[case] = abs(pair[0] - pair[1])
        if spreads[case] > limit:
            apart.append(f"{case} read {pair[0]:.3f} and {pair[1]:.3f} dB")
    if apart:
        raise MeasureError(f"the two windows differ by more than {limit:g} dB: {'; '.join(apart)}")
    return max(spreads.values())


def settling_time(time, value, start, share=0.02):
    """Time from start until value stays within share of its final value (the last sample)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = value[-1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final!r} can't set a band")
    band = share * abs(final)
    after = np.flatnonzero(time >= start)
    tail = value[after[-max(3, after.size // 20):]]
    if np.ptp(tail) > band:
        raise MeasureError("the value still moves by more than its band at the end of the run")
    outside = after[np.abs(value[after] - final) > band]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def best(codes, figures):
    """The code whose figure is largest; a tie goes to the first."""
    if len(codes) != len(figures) or not codes:
        raise MeasureError("codes and figures differ in number, or are empty")
    if not all(math.isfinite(figure) for figure in figures):
        raise MeasureError("a figure is not finite")
    return codes[int(np.argmax(figures))]


def flip(codes, decisions):
    """The first code at which a monotonic comparator answer changes, or MeasureError if it never or twice does."""
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1:
        raise MeasureError(f"the answer changes {len(changes)} times over the codes")
    return codes[changes[0]]


def detector_readings(log, codes):
    """Detector voltages per code from the lines "detector CODE SHORTED THETA DELTA" of a sweep log.

    Returns {code: ((theta, delta), (theta shorted, delta shorted))}, the second pair read with the
    trim's multiplier x-port shorted."""
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if not words or words[0] != "detector":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            code, shorted = int(words[1]), int(words[2])
            reading = (float(words[3]), float(words[4]))
        except ValueError:
            raise MeasureError(f"garbled detector line: {line.strip()[:60]}") from None
        if shorted not in (0, 1) or not all(math.isfinite(value) for value in reading):
            raise MeasureError(f"garbled detector line: {line.strip()[:60]}")
        if (code, shorted) in found:
            raise MeasureError(f"code {code} read twice {'with' if shorted else 'without'} the short")
        found[code, shorted] = reading
    missing = [f"{code}{' shorted' if shorted else ''}" for code in codes for shorted in (0, 1) if (code, shorted) not in found]
    if missing or len(found) != 2 * len(set(codes)):
        raise MeasureError(f"the detector readings hold codes {sorted(set(key[0] for key in found))}, not {sorted(codes)}"
                           + (f" (missing {', '.join(missing)})" if missing else ""))
    return {code: (found[code, 0], found[code, 1]) for code in codes}


def zeroed_flip(readings, column, stored_code):
    """Flip code of a comparator that stored its offset once, from the shorted reading at stored_code:
    the answer at each code is the sign of its normal reading less that one, in the given column
    (0 theta, 1 Delta)."""
    if stored_code not in readings:
        raise MeasureError(f"no shorted reading at the stored code {stored_code}")
    stored = readings[stored_code][1][column]
    codes = sorted(readings)
    return flip(codes, [readings[code][0][column] - stored > 0 for code in codes])


def logic_code(levels, vdd):
    """Code from the voltages of its bits, most significant first. Each must lie within a fifth of vdd
    of a rail, so a bit caught between the rails fails rather than being read as either."""
    if not levels:
        raise MeasureError("no bits to read")
    code = 0
    for level in levels:
        if not (isinstance(level, (int, float, np.floating)) and math.isfinite(level)):
            raise MeasureError(f"bit level {level!r} is not a finite number")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"bit level {level:.3g} V lies between the rails of {vdd:g} V")
        code = 2 * code + (level >= 0.8 * vdd)
    return code


def detector_null(codes, readings):
    """Code at which zeroed detector readings cross zero, interpolated between the two codes read
    nearest to it on either side. Sorted by code, the readings must change sign exactly once, as a
    successive-approximation search's readings do when every answer follows its reading's sign."""
    if len(codes) != len(readings) or len(codes) < 2:
        raise MeasureError("codes and readings differ in number, or are fewer than two")
    if len(set(codes)) != len(codes):
        raise MeasureError(f"a code is read twice: {sorted(codes)}")
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in readings):
        raise MeasureError("a reading is not finite")
    pairs = sorted(zip(codes, readings))
    changes = [index for index in range(1, len(pairs)) if (pairs[index][1] > 0) != (pairs[index - 1][1] > 0)]
    if len(changes) != 1:
        listed = ", ".join(f"{code}: {value:.4g}" for code, value in pairs)
        raise MeasureError(f"the readings change sign {len(changes)} times over the codes ({listed})")
    (low, below), (high, above) = pairs[changes[0] - 1], pairs[changes[0]]
    return low + (high - low) * below / (below - above)

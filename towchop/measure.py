"""Measurements on ngspice results for the bench post-scripts."""

from collections.abc import Mapping
from pathlib import Path

import numpy as np


# ngspice wrdata files

def read_wrdata(path, names=(), complex_names=()):
    """Read a file written by ngspice `wrdata` into a dict of name -> array.

    The deck must `set wr_singlescale` and `set wr_vecnames`, so the file has
    one header line of names, one scale column first (time, frequency) and one
    column per real vector. A complex vector (every vector of an AC run) is
    written as two neighbouring columns under the same name, real part first,
    then imaginary part. The caller lists those vectors in `complex_names` and
    gets them back as complex arrays. A doubled name that is not listed there
    is refused, because reading it as two real vectors would be wrong.

    Names are compared in lower case, as ngspice writes them. Every name in
    `names` and `complex_names` must be in the file. The scale is returned
    under its own name. Raises ValueError on a missing or empty file, a row
    with the wrong number of columns, a value that is not a finite number, or
    a requested name that is absent.
    """
    path = Path(path)
    names = (names,) if isinstance(names, str) else tuple(names)
    complex_names = (complex_names,) if isinstance(complex_names, str) else tuple(complex_names)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.lower() for name in lines[0][1]]
    if _is_number(header[0]):
        raise ValueError(f"{path} has no header line (write it with `set wr_vecnames`)")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header but no data rows")

    # values
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise ValueError(f"{path}:{number}: {field!r} is not a number") from None
        raise
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}:{rows[row][0]}: value is not finite")

    # columns to vectors
    wanted_complex = {name.lower() for name in complex_names}
    if header[0] in wanted_complex:
        raise ValueError(f"{path}: the scale {header[0]!r} is real, not complex")
    vectors = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise ValueError(
                f"{path}: {name!r} appears more than once (is `set wr_singlescale` missing?)"
            )
        doubled = column + 1 < len(header) and header[column + 1] == name
        if name in wanted_complex:
            if not doubled:
                raise ValueError(f"{path}: {name!r} has one column, not a real and an imaginary one")
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            if doubled:
                raise ValueError(f"{path}: {name!r} is written as complex; list it in complex_names")
            vectors[name] = data[:, column]
            column += 1

    missing = [name for name in [*names, *complex_names] if name.lower() not in vectors]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    return vectors


def read_raw(path):
    """Names and values (points by variables) of an ngspice binary raw file with real data."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:split].decode("latin-1").splitlines()
    names, count, points, listing = [], None, None, False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path} holds complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and len(line.split()) >= 3:
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path} has a garbled header")
    values = np.frombuffer(data[split + len(marker):], dtype=np.float64)
    if values.size != count * points:
        raise ValueError(f"{path} holds {values.size} values, expected {count * points}")
    return names, values.reshape(points, count)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# input checks

def _trace(t, y, what="y"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if not np.iscomplexobj(y):
        y = y.astype(float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time and {what} must be 1-D arrays of one length, got {t.shape} and {y.shape}")
    if len(t) < 2:
        raise ValueError(f"need at least two samples, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"time or {what} holds a value that is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, y


def _edges(t_edges, t):
    edges = np.asarray(t_edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a 1-D array of finite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    if len(edges) and (edges[0] < t[0] or edges[-1] > t[-1]):
        raise ValueError(f"edge times run from {edges[0]:.6g} to {edges[-1]:.6g}, outside the record")
    return edges


def _positive_count(n_periods):
    if isinstance(n_periods, bool) or int(n_periods) != n_periods or n_periods < 1:
        raise ValueError(f"n_periods must be a whole number of at least 1, got {n_periods!r}")
    return int(n_periods)


def _interp(x, xp, fp):
    if np.iscomplexobj(fp):
        return np.interp(x, xp, fp.real) + 1j * np.interp(x, xp, fp.imag)
    return np.interp(x, xp, fp)


def _segment(t, y, start, stop):
    """Samples strictly inside (start, stop) plus y interpolated at both ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([_interp(start, t, y)], y[inside], [_interp(stop, t, y)]))
    return times, values


def _trapezoid(times, values):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))


# clock edges and whole periods

def clock_edges(t, clk, threshold, edge):
    """Times where clk crosses threshold, edge = "rising" or "falling".

    Each crossing is placed by linear interpolation between the two samples
    around it. A sample exactly at the threshold counts as high. Raises
    ValueError if there is no such edge in the record.
    """
    t, clk = _trace(t, clk, "clk")
    threshold = float(threshold)
    if not np.isfinite(threshold):
        raise ValueError("threshold must be finite")
    high = clk >= threshold
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f'edge must be "rising" or "falling", got {edge!r}')
    if len(index) == 0:
        raise ValueError(f"clk has no {edge} edge through {threshold:g}")

    fraction = (threshold - clk[index]) / (clk[index + 1] - clk[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period_window(t, t_edges, n_periods, end=None):
    """Start and stop of the last n whole periods between consecutive edges.

    The periods are the last n that end at or before `end` (the record's end
    when None). Raises ValueError if fewer than n complete periods exist.
    """
    t = np.asarray(t, dtype=float)
    n_periods = _positive_count(n_periods)
    edges = _edges(t_edges, t)
    if end is not None:
        end = float(end)
        if not t[0] <= end <= t[-1]:
            raise ValueError(f"end {end:.6g} is outside the record ({t[0]:.6g} to {t[-1]:.6g})")
        edges = edges[edges <= end]
    if len(edges) < n_periods + 1:
        limit = t[-1] if end is None else end
        found = max(len(edges) - 1, 0)
        raise ValueError(f"need {n_periods} whole periods, found {found} before {limit:.6g}")
    return edges[-n_periods - 1], edges[-1]


def period_average(t, y, t_edges, n_periods, end=None):
    """Mean of y over exactly n whole periods delimited by t_edges.

    See period_window for which periods. y is integrated with the trapezoid
    rule on the simulator's own time grid, with y interpolated at both edges.
    """
    t, y = _trace(t, y)
    start, stop = period_window(t, t_edges, n_periods, end)
    times, values = _segment(t, y, start, stop)
    return float(_trapezoid(times, values) / (stop - start))


def tone_amplitude(t, y, t_edges, n_periods, end=None):
    """Peak amplitude of the fundamental of y over n whole periods.

    The fundamental is n cycles in the window of period_window (the clock
    frequency for clock edges). Its DFT coefficient is integrated with the
    trapezoid rule on the simulator's grid, with y interpolated at both edges.
    """
    t, y = _trace(t, y)
    start, stop = period_window(t, t_edges, n_periods, end)
    times, values = _segment(t, y, start, stop)
    omega = 2 * np.pi * n_periods / (stop - start)
    coefficient = 2 * _trapezoid(times, values * np.exp(-1j * omega * (times - start))) / (stop - start)
    return float(abs(coefficient))


def phase_end_values(t, y, clk_t_rise, clk_t_fall, guard):
    """y at `guard` before every clock edge, as (end of phase 1, end of phase 2).

    Phase 1 is while clk is low, so it ends at each rising edge and phase 2
    ends at each falling edge. Edges less than `guard` after the start of the
    record are skipped. Raises ValueError if guard is not shorter than every
    half period, if the rising and falling edges do not alternate, or if
    either phase has no value left.
    """
    t, y = _trace(t, y)
    rises = _edges(clk_t_rise, t)
    falls = _edges(clk_t_fall, t)
    guard = float(guard)
    if not (np.isfinite(guard) and guard > 0):
        raise ValueError(f"guard must be a positive time, got {guard!r}")

    # edges must alternate
    merged = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(len(rises)), np.zeros(len(falls))))
    order = np.argsort(merged, kind="stable")
    if np.any(np.diff(kinds[order]) == 0):
        raise ValueError("rising and falling clock edges do not alternate")
    if len(merged) > 1 and guard >= np.min(np.diff(merged[order])):
        raise ValueError(f"guard {guard:.3g} s is not shorter than the shortest half period")

    rises = rises[rises - guard >= t[0]]
    falls = falls[falls - guard >= t[0]]
    if len(rises) == 0 or len(falls) == 0:
        raise ValueError("no phase ends after the start of the record")
    return np.interp(rises - guard, t, y), np.interp(falls - guard, t, y)


# step response

def settling_time(t, y, final, tolerance, t0):
    """Time from t0 until |y - final| <= tolerance holds to the end of the record.

    The entry into the band after the last sample outside it is placed by
    linear interpolation. The result is 0 if y is inside the band from t0 on.
    Raises ValueError if the last sample is outside the band.
    """
    t, y = _trace(t, y)
    final = float(final)
    tolerance = float(tolerance)
    t0 = float(t0)
    if not np.isfinite(final):
        raise ValueError("final value must be finite")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"t0 {t0:.6g} is outside the record ({t[0]:.6g} to {t[-1]:.6g})")

    times, values = _segment(t, y, t0, t[-1])
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        error = abs(values[-1] - final)
        raise ValueError(f"never settled: |y - final| is {error:.3g} at the end, tolerance {tolerance:.3g}")
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    level = final + tolerance if values[last] > final else final - tolerance
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


def recovery_time(times, values, threshold, start):
    """Time from start until |value| <= threshold holds for every later entry.

    times and values are one entry per period (a phase-end difference and
    when it was read). The result runs to the first entry of the last run of
    entries inside the bound, 0 if every entry after start is inside it.
    Raises ValueError if no entry follows start or the last one is outside.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times and values must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not (np.isfinite(threshold) and threshold > 0):
        raise ValueError(f"threshold must be positive, got {threshold!r}")
    later = times > start
    if not np.any(later):
        raise ValueError(f"no entry after {start:.6g}")
    times, values = times[later], values[later]
    outside = np.abs(values) > threshold
    if outside[-1]:
        raise ValueError(f"never recovered: {abs(values[-1]):.3g} at the last entry, bound {threshold:.3g}")
    if not np.any(outside):
        return 0.0
    return float(times[np.flatnonzero(outside)[-1] + 1] - start)


def half_periods(t, y, t_edges, guard):
    """(start, times, values, settled value) of each half period between consecutive edges.

    Each half period runs from one edge of t_edges (rising and falling
    together, in time order) to `guard` before the next, and its settled value
    is y there. Raises ValueError for fewer than two edges or a guard not
    shorter than every half period.
    """
    t, y = _trace(t, y)
    edges = np.sort(_edges(t_edges, t))
    if len(edges) < 2:
        raise ValueError("need at least two clock edges")
    if guard <= 0 or guard >= np.min(np.diff(edges)):
        raise ValueError(f"guard {guard!r} must be positive and shorter than every half period")
    for start, stop in zip(edges[:-1], edges[1:]):
        end = stop - guard
        times, values = _segment(t, y, start, end)
        yield start, times, values, float(np.interp(end, t, y))


def edge_settling(t, y, t_edges, rel_tolerance, guard):
    """Longest time after a clock edge before y stays within rel_tolerance of its phase-end value.

    The half periods and their settled values are those of half_periods, and
    the band is rel_tolerance of the settled value's magnitude. A zero settled
    value raises ValueError.
    """
    return max(settling_time(times, values, final, rel_tolerance * abs(final), start)
               for start, times, values, final in half_periods(t, y, t_edges, guard))


def edge_kick(t, y, t_edges, guard):
    """Largest |y - phase-end value| after any clock edge, over the half periods of half_periods."""
    return max(float(np.max(np.abs(values - final))) for _, _, values, final in half_periods(t, y, t_edges, guard))


# noise

def _log_interp(f0, freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape or len(freq) < 2:
        raise ValueError(f"{what}: frequency and values must be 1-D arrays of one length, at least two")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise ValueError(f"{what}: frequencies must be positive, finite and increasing")
    if np.iscomplexobj(values):
        values = np.abs(values)
    values = values.astype(float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"{what}: every value must be positive and finite")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{what}: {f0:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(f0), np.log(freq), np.log(values))))


def input_noise(freq, out_density, gain_freq, gain_mag, f0):
    """Input-referred noise density in V/rtHz at f0.

    out_density is the output noise density of ngspice .noise
    (onoise_spectrum, V/rtHz) and gain_mag the closed-loop gain from the same
    input to the same output (a complex AC result is taken by magnitude). Both
    are interpolated at f0 on log-log axes. Raises ValueError if f0 is outside
    either sweep or a density or gain is not positive and finite.
    """
    f0 = float(f0)
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive frequency, got {f0!r}")
    density = _log_interp(f0, freq, out_density, "output noise")
    gain = _log_interp(f0, gain_freq, gain_mag, "gain")
    return density / gain


# loop gain

def tian_loop_gain(v_vrun, i_vrun, v_irun, i_irun):
    """Complex loop gain T from the two AC runs of a Tian probe.

    The loop is broken at one node (every feedback path must pass through
    that break) by a series voltage source, and a current source feeds the
    node on the source's plus side. In ngspice, with the break between nodes
    `d` and `l`:

        vprobe l d dc 0 ac 0
        iprobe 0 l dc 0 ac 0

    `iprobe 0 l` pushes its current into `l`, the plus node of vprobe, and
    i(vprobe) is the current from `l` through the source into `d`. Either
    side of the break may be `l`, as long as the current source and v()
    are on the plus node. Two AC runs are made:

    | run | vprobe acmag | iprobe acmag | recorded |
    |---|---|---|---|
    | vrun | 1 | 0 | v(l), i(vprobe) |
    | irun | 0 | 1 | v(l), i(vprobe) |

    for example with `alter @vprobe[acmag]=1` before the first `ac` and
    `alter @vprobe[acmag]=0` and `alter @iprobe[acmag]=1` before the second.
    The result is T = (Y_dl + Y_ld) / (Y_dd + Y_ll) for the two-port that the
    rest of the circuit presents at nodes d and l. That is the return ratio
    of a unilateral loop, positive for negative feedback. Transmission back
    across the break counts in T as well, so the break is placed where it is
    small, at an amplifier output or input.

    A fully differential loop gets one probe pair per side (vprobep lp dp with
    iprobep 0 lp, vproben ln dn with iproben 0 ln) at mirror positions. For
    the differential-mode loop both runs excite the two sides in antiphase
    (`alter @vprobep[acmag]=1`, `alter @vproben[acmag]=1` and
    `alter @vproben[acphase]=180` in the vrun, the same on iprobep and
    iproben in the irun). For the common-mode loop both sides get phase 0.
    In a symmetric circuit each excitation drives only its own half circuit,
    so T comes from the p side alone: v(lp) and i(vprobep) of the two runs.
    This needs a circuit without mismatch.
    """
    arrays = [np.asarray(a, dtype=complex) for a in (v_vrun, i_vrun, v_irun, i_irun)]
    if any(a.shape != arrays[0].shape for a in arrays) or arrays[0].ndim != 1:
        raise ValueError("the four probe quantities must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a probe quantity is not finite")
    v_vrun, i_vrun, v_irun, i_irun = arrays

    # T = u / (1 - u) with 1 - u = (Y_dd + Y_ll) / (sum of all four Y)
    u = 2 * (i_vrun * v_irun - v_vrun * i_irun) + v_vrun + i_irun
    if np.any(u == 1):
        raise ValueError("loop gain is infinite at some frequency (check the probe runs)")
    return u / (1 - u)


def crossover(freq, loop_gain):
    """First frequency where |T| falls through 1, and the phase of T there.

    The phase (degrees) is unwrapped from the lowest frequency, where T must
    be above 1 in magnitude and within 90 degrees of the positive real axis
    (negative feedback). Between samples the crossing is found on log |T|
    against log f, and the phase is interpolated at the same point.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or loop_gain.shape != freq.shape or len(freq) < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of one length, at least two")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise ValueError("frequencies must be positive, finite and increasing")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise ValueError("loop gain must be finite and nonzero")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] < 1:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.3g} at {freq[0]:g} Hz)")
    if abs(phase[0]) >= 90:
        raise ValueError(
            f"T at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, not negative feedback (probe reversed?)"
        )

    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falling) == 0:
        raise ValueError(f"|T| never falls through 1 up to {freq[-1]:g} Hz")
    k = falling[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    log_f = np.log(freq[k]) + fraction * (np.log(freq[k + 1]) - np.log(freq[k]))
    return float(np.exp(log_f)), float(phase[k] + fraction * (phase[k + 1] - phase[k]))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees, 180 plus the phase of T at the crossover."""
    return 180.0 + crossover(freq, loop_gain)[1]


# worst case

def worst(values, key=abs):
    """The (label, value) whose key(value) is largest.

    values is a mapping label -> value (corner, seed) or a sequence, whose
    labels are then the indices. The default picks the largest magnitude.
    For a figure where less is worse, such as a phase margin, pass
    key=lambda x: -x. Ties go to the first. Raises ValueError when empty or
    when a value is not finite.
    """
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick a worst case from")
    for label, value in items:
        if not np.isfinite(value):
            raise ValueError(f"value for {label!r} is not finite: {value!r}")
    best = items[0]
    for item in items[1:]:
        if key(item[1]) > key(best[1]):
            best = item
    return best

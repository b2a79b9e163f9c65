"""Nitcur bench measurements"""

import argparse
import math
import sys

import numpy as np

# Whole periods the harmonic window must hold
MINIMUM_PERIODS = 4

# Spread of time steps accepted as uniform, as a fraction of the step
STEP_TOLERANCE = 0.01

# Distance between a record's fundamental and the stated test frequency, as a fraction
FREQUENCY_TOLERANCE = 0.01
# Drain current below which a MOS counts as off, in amperes
OFF_CURRENT = 1e-9

# Operating-point quantities that the headroom needs of every MOS
HEADROOM_QUANTITIES = ("vds", "vdss", "ids")

# Share of its current at rest below which a MOS at a signal peak is left out
# At a peak each class-AB array turns one half off: that half's diode, diode cascode,
# units, unit cascodes and driver fall to 3 to 40 % of their idle current (the most at
# fast_hot), while every other MOS keeps 90 % or more. The off half's diode cascode
# leaves saturation as its current falls (to -130 mV at fast_hot on the landed core),
# which passes almost nothing to the output; hd3 and the gain rows judge that half.
PEAK_OFF_SHARE = 0.5


class MeasureError(Exception):
    """A bench file or a response from which no figure can be taken."""


# Bench files


def read_table(path, scale, real_vectors=(), complex_vectors=()):
    """Read an ngspice wrdata file and return its columns by name.

    The file holds a header of names and rows of numbers; the first column
    is the scale, a real vector takes one column and a complex vector two
    (real, imaginary) under the same name.
    """
    # read the text
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    numbered = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not numbered:
        raise MeasureError(f"{path}: the file is empty")

    # locate the columns
    header = numbered[0][1]
    if header[0] != scale:
        raise MeasureError(
            f"{path}: the first column is '{header[0]}', expected '{scale}'")
    places = {}
    for place, name in enumerate(header):
        places.setdefault(name, []).append(place)
    for name in (*real_vectors, *complex_vectors):
        if name not in places:
            raise MeasureError(
                f"{path}: no column '{name}' in the header "
                f"({', '.join(header)})")
    for name in real_vectors:
        if len(places[name]) != 1:
            raise MeasureError(f"{path}: '{name}' should be one real column")
    for name in complex_vectors:
        first, *rest = places[name]
        if rest != [first + 1]:
            raise MeasureError(
                f"{path}: '{name}' should be two adjacent columns, real and "
                "imaginary")

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} fields where the header "
                f"names {len(header)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(
                    f"{path}, line {number}: '{field}' is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: the file holds a header but no data rows")

    # gather the vectors
    data = np.array(rows)
    table = {scale: data[:, 0]}
    for name in real_vectors:
        table[name] = data[:, places[name][0]]
    for name in complex_vectors:
        first = places[name][0]
        table[name] = data[:, first] + 1j * data[:, first + 1]
    return table


def format_figures(figures):
    """Return the figures as 'name = number' lines, or fail on any non-finite one."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


# Frequency response


def check_frequency(frequency):
    """Fail unless the frequencies are positive and rise strictly."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasureError("a response needs at least two frequency points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and rise strictly")
    return frequency


def log_crossing(frequency, level, target):
    """Return the frequency where level crosses target between two points.

    The level (in dB or in log magnitude) is taken as linear in log frequency
    between frequency[0] and frequency[1].
    """
    fraction = (target - level[0]) / (level[1] - level[0])
    log_frequency = np.log10(frequency)
    return 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))


def corner_frequency(frequency, gain):
    """Return the -3 dB corner in Hz of a low-pass magnitude response.

    The reference is the magnitude at the lowest frequency; the corner is the
    first frequency where the magnitude reaches reference / sqrt(2),
    interpolated in log frequency against dB.
    """
    frequency = check_frequency(frequency)
    gain = np.asarray(gain, dtype=float)
    if gain.shape != frequency.shape:
        raise MeasureError("the gain and frequency vectors differ in length")
    if np.any(gain <= 0):
        raise MeasureError("the gain magnitude must be positive")

    # find the first point below
    level = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain <= level)
    if below.size == 0:
        raise MeasureError(
            "the gain never falls 3 dB below its value at the lowest frequency")
    k = below[0]

    # refuse a response that comes back
    above = np.flatnonzero(gain[k:] > level)
    if above.size:
        raise MeasureError(
            "the gain rises above its -3 dB level again at "
            f"{frequency[k + above[0]]:.4g} Hz, after falling through it")

    # interpolate dB against log frequency
    decibels = 20 * np.log10(gain[k - 1:k + 1])
    return log_crossing(frequency[k - 1:k + 1], decibels, 20 * math.log10(level))


def drift_percent(corner_at_temperature, corner_at_25c):
    """Return the corner drift in percent from its 25 C value."""
    return 100 * (corner_at_temperature / corner_at_25c - 1)


# Loop gain


def tian_loop_gain(v1, i1, v2, i2):
    """Return the loop gain T by Tian's two-run method.

    The loop is broken between node x, the output of the amplifier that
    closes it, and node y, the input it feeds back to:

        vprobe x y dc 0 ac ...     (positive terminal at x)
        iprobe 0 x dc 0 ac ...     (current injected into x)

    Run 1 drives vprobe with ac 1, run 2 drives iprobe with ac 1.  V is v(x)
    and I is i(vprobe), the current from x through the source to y.  Then

        D = V1 + I2 + 2 (I1 V2 - V1 I2)
        T = D / (1 - D)

    T is the return ratio: positive at low frequency for a negative-feedback
    loop.  If the circuit seen from the break takes currents
    [jx, jy] = Y [vx, vy], this gives T = (Yxy + Yyx) / (Yxx + Yyy); for a
    unilateral break (Yyx = 0) it is the amplifier gain times the divider
    Zin / (Zin + Zout) formed by the output and input impedances.
    """
    v1, i1, v2, i2 = (np.asarray(vector, dtype=complex) for vector in (v1, i1, v2, i2))
    # combine the two runs
    d = v1 + i2 + 2 * (i1 * v2 - v1 * i2)
    with np.errstate(divide="ignore", invalid="ignore"):
        return d / (1 - d)


def phase_margin(frequency, loop_gain):
    """Return (phase margin in degrees, crossover frequency in Hz) of a loop gain.

    The margin is 180 degrees plus the phase of T at a frequency where |T|
    passes through 1, interpolated in log frequency. The phase is unwrapped
    from the lowest frequency, where T must be positive in its real part.
    Where |T| passes through 1 more than once, the least margin is returned
    with its crossover.
    """
    frequency = check_frequency(frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError("the loop gain and frequency vectors differ in length")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError("the loop gain is zero or not finite at some frequency")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # check the loop at the lowest frequency
    if magnitude[0] < 1:
        raise MeasureError("|T| is below 1 at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError(
            "the loop gain is negative at the lowest frequency "
            f"(phase {phase[0]:.1f} deg), so the loop is not a negative-feedback "
            "loop or its probe is reversed")

    # find every passage through unity
    log_magnitude = np.log10(magnitude)
    above = log_magnitude >= 0
    passages = np.flatnonzero(above[:-1] != above[1:])
    if passages.size == 0:
        raise MeasureError("|T| never falls through 1 within the data")

    # interpolate each crossover and its phase
    results = []
    for k in passages:
        window = slice(k, k + 2)
        crossover = log_crossing(frequency[window], log_magnitude[window], 0.0)
        fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
        crossover_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((180 + crossover_phase, crossover))
    return min(results)


# Harmonic distortion


def harmonics(time, signal, frequency, count=3):
    """Return the complex amplitudes of harmonics 1..count of a sampled signal.

    The window is the last whole number of periods in the data (at least
    MINIMUM_PERIODS); amplitudes are peak values with phase referred to t = 0.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasureError("the signal and time vectors differ in length")
    if time.size < 2:
        raise MeasureError("the record needs at least two time points")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("the test frequency must be positive")

    # check the time steps
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasureError(
            "the time steps are not uniform; sample the record with linearize")

    # take the last whole periods
    period = 1 / frequency
    periods = math.floor((time[-1] - time[0]) / period + 1e-6)
    if periods < MINIMUM_PERIODS:
        raise MeasureError(
            f"the record holds {(time[-1] - time[0]) / period:.2f} periods of "
            f"{frequency:g} Hz; at least {MINIMUM_PERIODS} are needed")
    span = periods * period
    start = time[-1] - span
    inside = time >= start - 1e-6 * step
    t, x = time[inside], signal[inside]

    # The Hann taper keeps the fundamental and any offset out of the
    # harmonics when the period is not a whole number of time steps; on
    # whole steps it is exact.
    weight = np.clip(0.5 - 0.5 * np.cos(2 * np.pi * (t - start) / span), 0, None)

    # transform at each harmonic
    orders = np.arange(1, count + 1)
    kernel = np.exp(-2j * np.pi * frequency * np.outer(orders, t))
    return 2 * (kernel @ (weight * x)) / weight.sum()


def dominant_frequency(time, signal):
    """Return the frequency in Hz of the strongest line of a uniformly sampled signal.

    The mean is taken out, a Hann taper applied and the spectrum padded
    sixteen times; the peak is placed by a parabola through the log
    magnitudes of its three highest bins.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or time.size < 8:
        raise MeasureError("the record is too short to find its fundamental")
    step = (time[-1] - time[0]) / (time.size - 1)

    # transform the tapered signal
    padding = 16
    size = 1 << int(math.ceil(math.log2(padding * time.size)))
    taper = np.hanning(time.size)
    spectrum = np.abs(np.fft.rfft((signal - signal.mean()) * taper, size))

    # skip the bins that the mean leaks into
    lowest = 2 * size // time.size
    if spectrum.size < lowest + 3 or not np.any(spectrum[lowest:] > 0):
        raise MeasureError("the record holds no line to take as its fundamental")
    k = lowest + int(np.argmax(spectrum[lowest:-1]))

    # place the peak between bins
    left, middle, right = np.log(spectrum[k - 1:k + 2] + 1e-300)
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (k + offset) / (size * step)


def check_fundamental(time, signal, frequency, name):
    """Fail unless the strongest line of the signal lies at the stated frequency."""
    found = dominant_frequency(time, signal)
    if abs(found / frequency - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(
            f"the fundamental of {name} lies at {found / 1e3:.4g} kHz, not at the "
            f"stated {frequency / 1e3:.4g} kHz")


def signed_gain(output_amplitude, input_amplitude):
    """Return |output| / |input| with the sign of the cosine of their phase difference."""
    if input_amplitude == 0:
        raise MeasureError("the input has no fundamental")
    ratio = output_amplitude / input_amplitude
    return abs(ratio) if ratio.real >= 0 else -abs(ratio)


def gain_name(frequency):
    """Return the figure name of the gain at a test frequency: gain_100k for 1e5 Hz."""
    kilohertz = frequency / 1e3
    if kilohertz == round(kilohertz):
        return f"gain_{round(kilohertz)}k"
    return f"gain_{kilohertz:g}k".replace(".", "p")


def recovery_percent(time, signal, frequency, burst_end):
    """Return how far the period after the first one that follows a burst is from the last period.

    The figure is the largest difference between the two periods, point by
    point, in percent of the last period's peak-to-peak swing over two. The
    period from burst_end is left to the filter's own settling; the next one
    must already match the steady state.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or time.size < 2:
        raise MeasureError("the signal and time vectors differ in length or are empty")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("the test frequency must be positive")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise MeasureError(
            "the time steps are not uniform; sample the record with linearize")

    # cut the period after the settling one, and the last one
    period = 1 / frequency
    start = burst_end + period
    if burst_end < time[0] or start + 2 * period > time[-1] + 1e-6 * step:
        raise MeasureError(
            f"the record from {time[0]:.3g} s to {time[-1]:.3g} s does not hold the "
            f"burst end at {burst_end:.3g} s and two whole periods after the settling one")
    points = int(round(period / step))
    after = np.interp(start + step * np.arange(points), time, signal)
    steady = np.interp(time[-1] - period + step * np.arange(points), time, signal)

    # compare against the steady swing
    swing = (steady.max() - steady.min()) / 2
    if swing <= 0:
        raise MeasureError("the last period of the record does not swing")
    return 100 * np.max(np.abs(after - steady)) / swing
# Headroom


def read_devices(path):
    """Read ngspice's 'show' listing (set altshow) and return {device: {quantity: value}}.

    Each device opens with its full instance name and a colon, then one line
    for its model and one 'quantity value' line for each quantity asked; a
    quantity that the device lacks reads as a row of question marks.
    """
    # read the text
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    # split into devices
    devices = {}
    current = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 1 and line[0] != " " and fields[0].endswith(":"):
            current = {}
            devices[fields[0][:-1]] = current
        elif current is None:
            raise MeasureError(f"{path}, line {number}: a value before any device name")
        elif fields[0] == "model":
            current["model"] = fields[-1]
        elif len(fields) == 2:
            current[fields[0]] = fields[1]
        else:
            raise MeasureError(f"{path}, line {number}: '{line.strip()}' is not 'quantity value'")
    if not devices:
        raise MeasureError(f"{path}: no device in the listing")
    return devices


def mos_values(devices):
    """Return {device: {quantity: number}} of HEADROOM_QUANTITIES for every MOS.

    A MOS is a device that reports all of HEADROOM_QUANTITIES as numbers (PSP
    gives vds and vdss of either polarity as positive when the device is
    forward biased). A device that reports none of them is some other element and is
    skipped.
    """
    mos = {}
    for name, quantities in devices.items():
        # skip other elements
        present = [quantity for quantity in HEADROOM_QUANTITIES
                   if quantities.get(quantity, "?").strip("?")]
        if not present:
            continue
        if len(present) != len(HEADROOM_QUANTITIES):
            missing = sorted(set(HEADROOM_QUANTITIES) - set(present))
            raise MeasureError(f"{name}: no value for {', '.join(missing)}")

        # read the numbers
        values = {}
        for quantity in HEADROOM_QUANTITIES:
            try:
                values[quantity] = float(quantities[quantity])
            except ValueError:
                raise MeasureError(
                    f"{name}: {quantity} '{quantities[quantity]}' is not a number") from None
            if not math.isfinite(values[quantity]):
                raise MeasureError(f"{name}: {quantity} is not a finite number")
        mos[name] = values
    return mos


def saturation_margins(devices):
    """Return {device: (vds - vdsat, vds, vdsat)} of every MOS that conducts.

    A MOS below OFF_CURRENT, such as a start-up device at rest, is skipped.
    """
    margins = {name: (values["vds"] - values["vdss"], values["vds"], values["vdss"])
               for name, values in mos_values(devices).items()
               if abs(values["ids"]) >= OFF_CURRENT}
    if not margins:
        raise MeasureError("no conducting MOS in the listing")
    return margins


def peak_margins(rest_devices, peak_devices):
    """Return the margins at a peak of every MOS that conducts at rest, and the names left out.

    A MOS that carries less than PEAK_OFF_SHARE of its current at rest is the
    off side of a class-AB pair and is left out.
    """
    rest, peak = mos_values(rest_devices), mos_values(peak_devices)
    margins, left_out = {}, []
    for name, at_rest in rest.items():
        if abs(at_rest["ids"]) < OFF_CURRENT:
            continue
        if name not in peak:
            raise MeasureError(f"{name} conducts at rest but is not in the listing at the peak")
        values = peak[name]
        if abs(values["ids"]) < PEAK_OFF_SHARE * abs(at_rest["ids"]):
            left_out.append(name)
            continue
        margins[name] = (values["vds"] - values["vdss"], values["vds"], values["vdss"])
    if not margins:
        raise MeasureError("no MOS conducts at the peak")
    return margins, left_out


# Subcommands


def measure_corner(path):
    """Return the -3 dB corner in MHz of an AC gain file."""
    table = read_table(path, "frequency", real_vectors=["gain"])
    try:
        corner = corner_frequency(table["frequency"], table["gain"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {"f3db_mhz": corner / 1e6}


def measure_drift(path_at_temperature, path_at_25c):
    """Return both corners in MHz and the drift in percent."""
    at_temperature = measure_corner(path_at_temperature)["f3db_mhz"]
    at_25c = measure_corner(path_at_25c)["f3db_mhz"]
    return {
        "f3db_mhz_temperature": at_temperature,
        "f3db_mhz_25c": at_25c,
        "drift_pct": drift_percent(at_temperature, at_25c),
    }


def read_loop(name, path_run1, path_run2):
    """Return (frequency, loop gain) of one loop from its two probe runs."""
    names = ["probe_v", "probe_i"]
    run1 = read_table(path_run1, "frequency", complex_vectors=names)
    run2 = read_table(path_run2, "frequency", complex_vectors=names)
    frequency = run1["frequency"]
    if run2["frequency"].shape != frequency.shape or not np.allclose(
            run2["frequency"], frequency, rtol=1e-6, atol=0):
        raise MeasureError(
            f"loop {name}: {path_run1} and {path_run2} hold different frequencies")
    return frequency, tian_loop_gain(
        run1["probe_v"], run1["probe_i"], run2["probe_v"], run2["probe_i"])


def measure_loop(name, path_run1, path_run2):
    """Return (phase margin, crossover) of one loop from its two probe runs."""
    frequency, loop_gain = read_loop(name, path_run1, path_run2)
    try:
        return phase_margin(frequency, loop_gain)
    except MeasureError as error:
        raise MeasureError(f"loop {name}: {error}") from None


def measure_loops(a_run1, a_run2, b_run1, b_run2):
    """Return the margins and crossovers of loops a and b and the lesser margin."""
    margin_a, crossover_a = measure_loop("a", a_run1, a_run2)
    margin_b, crossover_b = measure_loop("b", b_run1, b_run2)
    return {
        "pm_a_deg": margin_a,
        "fc_a_mhz": crossover_a / 1e6,
        "pm_b_deg": margin_b,
        "fc_b_mhz": crossover_b / 1e6,
        "pm_deg": min(margin_a, margin_b),
    }


def measure_named_loops(runs):
    """Return each loop's margin and crossover, and the least margin, from {name: (run 1, run 2)}.

    A loop whose |T| stays below 1 at every frequency is stable by its gain
    alone: it gets its peak |T| in dB and no margin, and takes no part in the least.
    """
    figures, margins = {}, []
    for name, (path_run1, path_run2) in runs.items():
        frequency, loop_gain = read_loop(name, path_run1, path_run2)
        peak = np.max(np.abs(loop_gain))
        if np.isfinite(peak) and peak < 1:
            figures[f"peak_{name}_db"] = 20 * math.log10(peak)
            continue
        try:
            margin, crossover = phase_margin(frequency, loop_gain)
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_mhz"] = crossover / 1e6
        margins.append(margin)
    if not margins:
        raise MeasureError("no loop crosses unity gain, so no phase margin exists")
    figures["pm_deg"] = min(margins)
    return figures


def measure_hd3(path, frequency):
    """Return HD3, HD2 and the signed gain at the test frequency of a transient file."""
    table = read_table(path, "time", real_vectors=["iout", "iin"])
    try:
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError("the test frequency must be positive")
        for name in ("iout", "iin"):
            check_fundamental(table["time"], table[name], frequency, name)
        out1, out2, out3 = harmonics(table["time"], table["iout"], frequency)
        in1, = harmonics(table["time"], table["iin"], frequency, count=1)
        if out1 == 0:
            raise MeasureError("the output has no fundamental")
        return {
            "hd3_dbc": 20 * np.log10(abs(out3) / abs(out1)),
            "hd2_dbc": 20 * np.log10(abs(out2) / abs(out1)),
            gain_name(frequency): signed_gain(out1, in1),
        }
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def measure_recovery(path, frequency, burst_end):
    """Return the recovery error of a transient file after a burst."""
    table = read_table(path, "time", real_vectors=["iout"])
    try:
        check_fundamental(table["time"], table["iout"], frequency, "iout")
        return {"recovery_pct": recovery_percent(
            table["time"], table["iout"], frequency, burst_end)}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
def least_margin(margins, where):
    """Return the least margin in mV and the line that names its device."""
    device = min(margins, key=lambda name: margins[name][0])
    margin, vds, vdsat = margins[device]
    note = (f"least margin of {len(margins)} conducting MOS {where}: {device}, "
            f"vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return margin * 1e3, note


def measure_headroom(path, plus=None, minus=None):
    """Return the least saturation margin in mV at rest, and at both peaks when their
    listings are given, with the lines that name each device."""
    devices = read_devices(path)
    try:
        margin, note = least_margin(saturation_margins(devices), "at rest")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    figures, notes = {"margin_mv": margin}, [note]
    if plus is None and minus is None:
        return figures, notes
    if plus is None or minus is None:
        raise MeasureError("the peaks need both listings, at +100 uA and at -100 uA")

    # take each peak against the rest
    for name, peak_path, where in (("plus", plus, "at +100 uA"), ("minus", minus, "at -100 uA")):
        try:
            margins, left_out = peak_margins(devices, read_devices(peak_path))
        except MeasureError as error:
            raise MeasureError(f"{peak_path}: {error}") from None
        figures[f"{name}_margin_mv"], note = least_margin(margins, where)
        notes.append(note)
        notes.append(f"left out {len(left_out)} MOS {where} that carry less than "
                     f"{PEAK_OFF_SHARE:.0%} of their current at rest"
                     + (f": {', '.join(sorted(left_out))}" if left_out else ""))
    figures["peak_margin_mv"] = min(figures["plus_margin_mv"], figures["minus_margin_mv"])
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nitcur.measure",
        description="Print Nitcur figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="-3 dB corner of an AC gain file")
    corner.add_argument("file")
    drift = commands.add_parser("drift", help="corner drift from its 25 C value")
    drift.add_argument("file_at_temperature")
    drift.add_argument("file_at_25c")
    loop = commands.add_parser("loop", help="phase margins by Tian's method")
    for name in ("a_run1", "a_run2", "b_run1", "b_run2"):
        loop.add_argument(name)
    hd3 = commands.add_parser("hd3", help="harmonics and gain of a transient file")
    hd3.add_argument("file")
    hd3.add_argument("--frequency", type=float, required=True, metavar="HZ")
    recovery = commands.add_parser("recovery", help="settling after an overload burst")
    recovery.add_argument("file")
    recovery.add_argument("--frequency", type=float, required=True, metavar="HZ")
    recovery.add_argument("--burst-end", type=float, required=True, metavar="SECONDS")
    headroom = commands.add_parser(
        "headroom", help="least vds - vdsat of every MOS in an ngspice 'show' listing")
    headroom.add_argument("file", help="listing at rest")
    headroom.add_argument("--plus", metavar="FILE", help="listing at +100 uA of DC input")
    headroom.add_argument("--minus", metavar="FILE", help="listing at -100 uA of DC input")
    arguments = parser.parse_args(argv)

    # measure before printing anything
    notes = []
    try:
        if arguments.command == "corner":
            figures = measure_corner(arguments.file)
        elif arguments.command == "drift":
            figures = measure_drift(arguments.file_at_temperature, arguments.file_at_25c)
        elif arguments.command == "loop":
            figures = measure_loops(
                arguments.a_run1, arguments.a_run2, arguments.b_run1, arguments.b_run2)
        elif arguments.command == "headroom":
            figures, notes = measure_headroom(arguments.file, arguments.plus, arguments.minus)
        elif arguments.command == "hd3":
            figures = measure_hd3(arguments.file, arguments.frequency)
        else:
            figures = measure_recovery(arguments.file, arguments.frequency, arguments.burst_end)
        report = format_figures(figures)
    except MeasureError as error:
        print(f"nitcur.measure {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"nitcur.measure {arguments.command}: {note}")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())

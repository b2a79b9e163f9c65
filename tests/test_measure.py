"""Tests of the Nitcur bench measurements"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# import the package from this checkout
sys.path.insert(0, str(ROOT))
from nitcur import bias_loops, measure  # noqa: E402

# Twenty points a decade, and a hundred for drift
GRID = np.logspace(3, 9, 6 * 20 + 1)
FINE_GRID = np.logspace(3, 9, 6 * 100 + 1)


# Helpers


def write_wrdata(path, scale_name, scale, **vectors):
    """Write vectors as ngspice wrdata does; a complex vector takes two columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, vector in vectors.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector)
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run_main(argv, capsys):
    """Run the command line in process; return (exit code, stdout, stderr)."""
    code = measure.main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    """Parse 'name = number' lines."""
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def nitcur_biquad(frequency, c1=5e-12, c2=5e-12, r1=20e3, r2=10e3):
    """Return the polynomial of the filter's H(s) and H at the frequencies."""
    g1, g2 = 1 / r1, 1 / r2
    denominator = [c1 * c2, g1 * c1 + g2 * c1 + g1 * c2, g1 * g2]
    s = 2j * np.pi * np.asarray(frequency)
    return denominator, g1 * g2 / np.polyval(denominator, s)


def exact_biquad_corner(denominator):
    """Solve |D(jw)|^2 = 2 D(0)^2 for the exact -3 dB corner in Hz."""
    a, b, c = denominator
    # |D|^2 = a^2 w^4 + (b^2 - 2ac) w^2 + c^2, a quadratic in w^2
    roots = np.roots([a * a, b * b - 2 * a * c, c * c - 2 * c * c])
    square = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root))
    return math.sqrt(square) / (2 * math.pi)


def first_order(frequency, corner, dc_gain=1.0):
    return dc_gain / np.sqrt(1 + (np.asarray(frequency) / corner) ** 2)


def probe_runs(yxx, yxy, yyx, yyy):
    """Solve the broken loop for both probe runs; return V1, I1, V2, I2.

    The circuit seen from the break takes currents [jx, jy] = Y [vx, vy];
    vprobe x y sets vx - vy = Vs, iprobe injects Is into x, and i flows from x
    through vprobe to y.  Unknowns are vx, vy and i.
    """
    size = np.broadcast(yxx, yxy, yyx, yyy).shape
    matrix = np.zeros(size + (3, 3), dtype=complex)
    # KCL at x: Is - i - jx = 0
    matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 0, 2] = -yxx, -yxy, -1
    # KCL at y: i - jy = 0
    matrix[..., 1, 0], matrix[..., 1, 1], matrix[..., 1, 2] = -yyx, -yyy, 1
    # source: vx - vy = Vs
    matrix[..., 2, 0], matrix[..., 2, 1] = 1, -1
    results = []
    for source, injection in ((1, 0), (0, 1)):
        right = np.broadcast_to(np.array([-injection, 0, source], dtype=complex), size + (3,))
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        results += [solution[..., 0], solution[..., 2]]
    return results


class AmplifierLoop:
    """An inverting two-pole amplifier with output impedance, into a loaded input.

    The amplifier drives x through Zout with -A(s) v(y); y sees Zin to ground.
    Its loop gain is A Zin / (Zin + Zout).
    """

    def __init__(self, gain=1000, pole1=1e3, pole2=1e6, output=5e3, input=10e3,
                 input_capacitance=1e-12):
        self.gain, self.pole1, self.pole2 = gain, pole1, pole2
        self.output, self.input, self.input_capacitance = output, input, input_capacitance

    def parts(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        amplifier = self.gain / ((1 + s / (2 * np.pi * self.pole1))
                                 * (1 + s / (2 * np.pi * self.pole2)))
        input_impedance = self.input / (1 + s * self.input * self.input_capacitance)
        return amplifier, self.output, input_impedance

    def loop_gain(self, frequency):
        amplifier, output, input_impedance = self.parts(frequency)
        return amplifier * input_impedance / (input_impedance + output)

    def runs(self, frequency):
        amplifier, output, input_impedance = self.parts(frequency)
        zero = np.zeros_like(amplifier)
        return probe_runs(1 / output + zero, amplifier / output, zero, 1 / input_impedance)

    def margin(self):
        """Bisect for the crossover and return the exact phase margin."""
        low, high = 1e3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.loop_gain(middle)) > 1 else (low, middle)
        return 180 + math.degrees(np.angle(self.loop_gain(low)))


# Corner


def test_corner_of_the_nitcur_biquad():
    denominator, response = nitcur_biquad(GRID)
    exact = exact_biquad_corner(denominator)
    assert exact == pytest.approx(0.907e6, rel=1e-3)
    assert measure.corner_frequency(GRID, np.abs(response)) == pytest.approx(exact, rel=2e-3)


@pytest.mark.parametrize("corner, dc_gain", [(123e3, 1.0), (2.71e6, 0.5)])
def test_corner_of_a_first_order_lowpass(corner, dc_gain):
    response = first_order(GRID, corner, dc_gain)
    assert measure.corner_frequency(GRID, response) == pytest.approx(corner, rel=2e-3)


def test_corner_fails_without_a_crossing():
    with pytest.raises(measure.MeasureError, match="never falls 3 dB"):
        measure.corner_frequency(GRID, first_order(GRID, 1e12))


def test_corner_command_prints_megahertz(tmp_path, capsys):
    _, response = nitcur_biquad(GRID)
    path = write_wrdata(tmp_path / "ac.txt", "frequency", GRID, gain=np.abs(response))
    code, out, err = run_main(["corner", path], capsys)
    assert (code, err) == (0, "")
    result = figures(out)
    assert result["f3db_mhz"] == pytest.approx(0.907, rel=3e-3)
    assert "dc_gain" not in result


# Drift


@pytest.mark.parametrize("hot, cold", [(1.03e6, 1.0e6), (1.0e6, 1.03e6)])
def test_drift_follows_the_argument_order(tmp_path, capsys, hot, cold):
    at_temperature = write_wrdata(tmp_path / "t.txt", "frequency", FINE_GRID,
                                  gain=first_order(FINE_GRID, hot))
    at_25c = write_wrdata(tmp_path / "25.txt", "frequency", FINE_GRID,
                          gain=first_order(FINE_GRID, cold))
    code, out, err = run_main(["drift", at_temperature, at_25c], capsys)
    assert (code, err) == (0, "")
    result = figures(out)
    assert result["f3db_mhz_temperature"] == pytest.approx(hot / 1e6, rel=2e-4)
    assert result["f3db_mhz_25c"] == pytest.approx(cold / 1e6, rel=2e-4)
    assert result["drift_pct"] == pytest.approx(100 * (hot / cold - 1), abs=0.02)


# Loop gain


def test_tian_recovers_a_known_loop():
    loop = AmplifierLoop()
    loop_gain = measure.tian_loop_gain(*loop.runs(GRID))
    np.testing.assert_allclose(loop_gain, loop.loop_gain(GRID), rtol=1e-6)
    margin, crossover = measure.phase_margin(GRID, loop_gain)
    assert 50 < loop.margin() < 70
    assert margin == pytest.approx(loop.margin(), abs=0.5)
    assert abs(loop.loop_gain(crossover)) == pytest.approx(1, abs=0.02)


def test_tian_counts_both_directions_of_a_bilateral_break():
    yxx, yxy, yyx, yyy = 2e-4 + 1e-5j, 3e-2 - 2e-3j, -4e-5 + 3e-6j, 1e-4 + 2e-5j
    loop_gain = measure.tian_loop_gain(*probe_runs(yxx, yxy, yyx, yyy))
    assert loop_gain == pytest.approx((yxy + yyx) / (yxx + yyy), rel=1e-9)


def test_tian_sign_convention_in_ngspice(tmp_path, capsys):
    # The deck's amplifier is the AmplifierLoop default without input capacitance.
    deck = """Tian probe sign convention
ri y 0 10k
e1 n1 0 y 0 -1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
e3 n5 0 n4 0 1
ro n5 x 5k
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let probe_v = v(x)
let probe_i = i(vprobe)
wrdata run1.txt probe_v probe_i
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let probe_v = v(x)
let probe_i = i(vprobe)
wrdata run2.txt probe_v probe_i
.endc
.end
"""
    (tmp_path / "probe.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "probe.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=30)
    run1, run2 = (measure.read_table(tmp_path / name, "frequency",
                                     complex_vectors=["probe_v", "probe_i"])
                  for name in ("run1.txt", "run2.txt"))
    loop = AmplifierLoop(input_capacitance=0)
    frequency = run1["frequency"]
    loop_gain = measure.tian_loop_gain(run1["probe_v"], run1["probe_i"],
                                       run2["probe_v"], run2["probe_i"])
    # compare to the printed precision of nine digits
    np.testing.assert_allclose(loop_gain, loop.loop_gain(frequency), rtol=1e-4, atol=1e-5)
    code, out, err = run_main(["loop", tmp_path / "run1.txt", tmp_path / "run2.txt",
                               tmp_path / "run1.txt", tmp_path / "run2.txt"], capsys)
    assert (code, err) == (0, "")
    assert figures(out)["pm_a_deg"] == pytest.approx(loop.margin(), abs=0.5)


def write_probe_runs(tmp_path, loops):
    """Write both probe runs of each named loop; return {name: [run 1 path, run 2 path]}."""
    paths = {}
    for name, loop in loops:
        v1, i1, v2, i2 = loop.runs(GRID)
        paths[name] = [write_wrdata(tmp_path / f"{name}{run}.txt", "frequency", GRID,
                                    probe_v=v, probe_i=i)
                       for run, (v, i) in ((1, (v1, i1)), (2, (v2, i2)))]
    return paths


def test_loop_margin_is_the_lesser_in_either_order(tmp_path, capsys):
    low, high = AmplifierLoop(pole2=1e6), AmplifierLoop(pole2=5e6)
    paths = write_probe_runs(tmp_path, (("low", low), ("high", high)))
    assert high.margin() - low.margin() > 10
    for first, second in (("low", "high"), ("high", "low")):
        code, out, err = run_main(["loop", *paths[first], *paths[second]], capsys)
        assert (code, err) == (0, "")
        result = figures(out)
        margins = {"low": low.margin(), "high": high.margin()}
        assert result["pm_a_deg"] == pytest.approx(margins[first], abs=0.5)
        assert result["pm_b_deg"] == pytest.approx(margins[second], abs=0.5)
        assert result["pm_deg"] == min(result["pm_a_deg"], result["pm_b_deg"])


@pytest.mark.parametrize("order", [1, -1])
def test_named_loops_take_the_least_margin_in_either_order(tmp_path, order):
    low, high = AmplifierLoop(pole2=1e6), AmplifierLoop(pole2=5e6)
    runs = write_probe_runs(tmp_path, (("low", low), ("high", high))[::order])
    result = measure.measure_named_loops(runs)
    assert result["pm_low_deg"] == pytest.approx(low.margin(), abs=0.5)
    assert result["pm_high_deg"] == pytest.approx(high.margin(), abs=0.5)
    assert result["pm_deg"] == pytest.approx(low.margin(), abs=0.5)


def test_a_loop_below_unity_gets_its_peak_and_no_margin(tmp_path):
    stable, weak = AmplifierLoop(), AmplifierLoop(gain=0.5)
    runs = write_probe_runs(tmp_path, (("stable", stable), ("weak", weak)))
    result = measure.measure_named_loops(runs)
    peak = max(abs(weak.loop_gain(GRID)))
    assert result["peak_weak_db"] == pytest.approx(20 * math.log10(peak), abs=0.01)
    assert "pm_weak_deg" not in result
    assert result["pm_deg"] == pytest.approx(stable.margin(), abs=0.5)
    with pytest.raises(measure.MeasureError, match="no loop crosses unity"):
        measure.measure_named_loops({"weak": runs["weak"]})


@pytest.mark.parametrize("scale, message", [(0.5, "below 1 at the lowest"),
                                            (10.0, "never falls through 1")])
def test_loop_fails_without_a_crossover(scale, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.phase_margin(GRID, scale * np.ones_like(GRID, dtype=complex))


# Harmonic distortion


def tone_record(gain, step, periods, frequency=1e5, hd2_dbc=-60.0, hd3_dbc=-50.0):
    """Return time, iout, iin of a 100 uA tone after 13.7 us of settling."""
    time = 13.7e-6 + step * np.arange(int(periods / frequency / step))
    phase = 2 * np.pi * frequency * time + 0.3
    iin = 100e-6 * np.cos(phase)
    fundamental = abs(gain) * 100e-6
    iout = (np.sign(gain) * fundamental * np.cos(phase - 0.2)
            + fundamental * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 1.0)
            + fundamental * 10 ** (hd3_dbc / 20) * np.cos(3 * phase + 0.5)
            + 3e-6)
    return time, iout, iin


@pytest.mark.parametrize("gain", [0.98, -0.98])
@pytest.mark.parametrize("step", [10e-9, 7.3e-9])
def test_harmonics_of_a_known_tone(tmp_path, capsys, gain, step):
    time, iout, iin = tone_record(gain, step, periods=6.3)
    path = write_wrdata(tmp_path / "tran.txt", "time", time, iout=iout, iin=iin)
    code, out, err = run_main(["hd3", path, "--frequency", "1e5"], capsys)
    assert (code, err) == (0, "")
    result = figures(out)
    assert result["hd3_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert result["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["gain_100k"] == pytest.approx(gain, rel=1e-3)


def test_harmonics_fail_on_too_few_periods():
    time, iout, _ = tone_record(0.98, 10e-9, periods=3.9)
    with pytest.raises(measure.MeasureError, match="at least 4"):
        measure.harmonics(time, iout, 1e5)


def test_harmonics_fail_on_uneven_steps():
    time, iout, _ = tone_record(0.98, 10e-9, periods=6.3)
    time[100:] += 0.5e-9
    with pytest.raises(measure.MeasureError, match="not uniform"):
        measure.harmonics(time, iout, 1e5)


# Headroom


def write_listing(path, devices):
    """Write devices as ngspice's 'show' does with altshow; None prints as question marks."""
    lines = []
    for name, model, quantities in devices:
        lines.append(f"{name}:")
        lines.append(f"    {'model':<19}= {model}")
        for quantity, value in quantities.items():
            shown = "?????????" if value is None else f"{value:g}"
            lines.append(f"{quantity:>11} {shown:>21}")
    path.write_text("\n".join(lines) + "\n")
    return path


def mos(name, vds, vdss, ids=1e-5):
    return (f"n.x1.{name}.nsg13_hv_nmos", f"x1.{name}:sg13g2_hv_nmos_psp",
            {"vds": vds, "vdss": vdss, "ids": ids})


RESISTOR = ("n.x1.xr.nr1", "x1.xr:res_rppd", {"vds": None, "vdss": None, "ids": None})


def headroom_output(out):
    """Split the command's output into its note and its figures."""
    note, *rest = out.splitlines()
    return note, figures("\n".join(rest))


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_is_the_least_margin_in_either_order(tmp_path, capsys, order):
    devices = [mos("xwide", 0.45, 0.15), mos("xnarrow", 0.33, 0.25), RESISTOR,
               mos("xmiddle", 0.40, 0.20, ids=-2e-6)][::order]
    path = write_listing(tmp_path / "headroom.txt", devices)
    code, out, err = run_main(["headroom", path], capsys)
    assert (code, err) == (0, "")
    note, result = headroom_output(out)
    assert result["margin_mv"] == pytest.approx(80.0, abs=1e-6)
    assert "n.x1.xnarrow.nsg13_hv_nmos" in note and "of 3 conducting MOS" in note


def test_headroom_keeps_the_sign_of_a_device_out_of_saturation(tmp_path, capsys):
    devices = [mos("xgood", 0.50, 0.20), mos("xlinear", 0.05, 0.25)]
    path = write_listing(tmp_path / "headroom.txt", devices)
    code, out, err = run_main(["headroom", path], capsys)
    assert code == 0
    assert headroom_output(out)[1]["margin_mv"] == pytest.approx(-200.0, abs=1e-6)


def test_headroom_skips_a_device_that_is_off(tmp_path, capsys):
    devices = [mos("xstart", 0.01, 0.12, ids=7e-20), mos("xunit", 0.35, 0.22)]
    path = write_listing(tmp_path / "headroom.txt", devices)
    code, out, err = run_main(["headroom", path], capsys)
    assert code == 0
    note, result = headroom_output(out)
    assert result["margin_mv"] == pytest.approx(130.0, abs=1e-6)
    assert "xunit" in note and "of 1 conducting MOS" in note


@pytest.mark.parametrize("devices, message", [
    ([RESISTOR], "no conducting MOS"),
    ([mos("xunit", 0.35, 0.22, ids=1e-12)], "no conducting MOS"),
    ([("n.x1.xm.nsg13_hv_nmos", "x1.xm:sg13g2_hv_nmos_psp",
       {"vds": 0.3, "vdss": None, "ids": 1e-5})], "no value for vdss"),
])
def test_headroom_fails_without_a_whole_device(tmp_path, capsys, devices, message):
    path = write_listing(tmp_path / "headroom.txt", devices)
    code, out, err = run_main(["headroom", path], capsys)
    assert code == 1 and out == ""
    assert message in err


@pytest.mark.parametrize("text, message", [
    ("", "no device in the listing"),
    ("       vds  0.3\n", "a value before any device name"),
    ("n.x1.xm.nsg13_hv_nmos:\n       vds  0.3x1\n      vdss  0.2\n       ids  1e-05\n",
     "vds '0.3x1' is not a number"),
    ("n.x1.xm.nsg13_hv_nmos:\n       vds  0.3 V\n", "is not 'quantity value'"),
])
def test_headroom_fails_on_a_garbled_listing(tmp_path, capsys, text, message):
    path = tmp_path / "headroom.txt"
    path.write_text(text)
    code, out, err = run_main(["headroom", path], capsys)
    assert code == 1 and out == ""
    assert message in err


def test_headroom_fails_on_a_missing_listing(tmp_path, capsys):
    code, out, err = run_main(["headroom", tmp_path / "absent.txt"], capsys)
    assert code == 1 and out == "" and "no such file" in err


# Headroom at the signal peaks

# At rest every unit idles at 8 uA; at the peak the on side triples and the off side fades
PEAK_REST = [mos("xon", 0.40, 0.20, ids=8e-6), mos("xoff", 0.40, 0.20, ids=8e-6),
             mos("xbias", 0.45, 0.20, ids=10e-6), mos("xstart", 0.01, 0.12, ids=1e-20), RESISTOR]
PEAK_HIGH = [mos("xon", 0.31, 0.25, ids=24e-6), mos("xoff", 0.02, 0.15, ids=2e-6),
             mos("xbias", 0.45, 0.20, ids=10e-6), mos("xstart", 0.01, 0.12, ids=1e-20), RESISTOR]
PEAK_LOW = [mos("xon", 0.38, 0.22, ids=5e-6), mos("xoff", 0.33, 0.25, ids=24e-6),
            mos("xbias", 0.44, 0.20, ids=10e-6), mos("xstart", 0.01, 0.12, ids=1e-20), RESISTOR]


def write_peaks(tmp_path, order=1):
    """Write the three listings of the peak bench, each device list in the given order."""
    return [write_listing(tmp_path / f"headroom{suffix}.txt", devices[::order])
            for suffix, devices in (("", PEAK_REST), ("_plus", PEAK_HIGH), ("_minus", PEAK_LOW))]


@pytest.mark.parametrize("order", [1, -1])
def test_peak_headroom_leaves_out_the_off_side(tmp_path, capsys, order):
    rest, high, low = write_peaks(tmp_path, order)
    code, out, err = run_main(["headroom", rest, "--plus", high, "--minus", low], capsys)
    assert (code, err) == (0, "")
    lines = out.splitlines()
    notes, result = lines[:5], figures("\n".join(lines[5:]))
    # xoff carries a quarter of its idle current at +100 uA, so its -130 mV does not count
    assert result["margin_mv"] == pytest.approx(200.0, abs=1e-6)
    assert result["plus_margin_mv"] == pytest.approx(60.0, abs=1e-6)
    assert result["minus_margin_mv"] == pytest.approx(80.0, abs=1e-6)
    assert result["peak_margin_mv"] == pytest.approx(60.0, abs=1e-6)
    assert "at +100 uA: n.x1.xon.nsg13_hv_nmos" in notes[1]
    assert "left out 1 MOS at +100 uA" in notes[2] and "xoff" in notes[2]
    assert "at -100 uA: n.x1.xoff.nsg13_hv_nmos" in notes[3]
    assert "left out 0 MOS at -100 uA" in notes[4]


def test_peak_headroom_takes_the_lesser_peak_in_either_order(tmp_path, capsys):
    rest, high, low = write_peaks(tmp_path)
    code, out, err = run_main(["headroom", rest, "--plus", low, "--minus", high], capsys)
    assert (code, err) == (0, "")
    result = figures("\n".join(out.splitlines()[5:]))
    assert (result["plus_margin_mv"], result["minus_margin_mv"]) == pytest.approx((80.0, 60.0))
    assert result["peak_margin_mv"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda high: high[1:], "n.x1.xon.nsg13_hv_nmos conducts at rest but is not in the listing"),
    (lambda high: [mos("xon", 0.31, None, ids=24e-6)] + high[1:], "no value for vdss"),
])
def test_peak_headroom_fails_on_a_short_or_garbled_peak(tmp_path, capsys, change, message):
    rest, _, low = write_peaks(tmp_path)
    high = write_listing(tmp_path / "headroom_plus.txt", change(PEAK_HIGH))
    code, out, err = run_main(["headroom", rest, "--plus", high, "--minus", low], capsys)
    assert code == 1 and out == ""
    assert message in err and str(high) in err


def test_peak_headroom_needs_both_peaks(tmp_path, capsys):
    rest, high, _ = write_peaks(tmp_path)
    code, out, err = run_main(["headroom", rest, "--plus", high], capsys)
    assert code == 1 and out == "" and "both listings" in err


def test_peak_headroom_fails_on_a_garbled_listing_file(tmp_path, capsys):
    rest, _, low = write_peaks(tmp_path)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("n.x1.xon.nsg13_hv_nmos:\n       vds  0.3 V\n")
    code, out, err = run_main(["headroom", rest, "--plus", garbled, "--minus", low], capsys)
    assert code == 1 and out == "" and "is not 'quantity value'" in err


# Bad inputs


@pytest.mark.parametrize("name, message", [
    ("absent_ac.txt", "no such file"),
    ("garbled_ac.txt", "'9.9998x1e-01' is not a number"),
    ("unnamed_ac.txt", "no column 'gain'"),
    ("empty_ac.txt", "the file is empty"),
    ("ragged_ac.txt", "3 fields where the header names 2"),
    ("nan_ac.txt", "'nan' is not a finite number"),
])
def test_bad_file_stops_the_command(capsys, name, message):
    path = CASES / name
    code, out, err = run_main(["corner", path], capsys)
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and str(path) in err and message in err


def test_module_runs_from_the_command_line(tmp_path):
    path = write_wrdata(tmp_path / "ac.txt", "frequency", GRID, gain=first_order(GRID, 0.9e6))
    command = [sys.executable, "-m", "nitcur.measure", "corner"]
    good = subprocess.run(command + [path], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert figures(good.stdout)["f3db_mhz"] == pytest.approx(0.9, rel=2e-3)
    bad = subprocess.run(command + [str(CASES / "garbled_ac.txt")], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert bad.stderr.startswith("nitcur.measure corner: error:")


# Cases that once gave a plausible figure


def crossing_loop(phase_points):
    """Return a loop gain that crosses unity near 1.05, 3.3 and 10.5 MHz.

    log10|T| is a cubic in log10 f with roots at 6.02, 6.52 and 7.02, and the
    phase is linear in log10 f between the given (log10 f, degrees) points.
    """
    x = np.log10(GRID)
    magnitude = 10 ** (-0.5 * (x - 6.02) * (x - 6.52) * (x - 7.02))
    points, degrees = zip(*phase_points)
    phase = np.interp(x, points, degrees)
    crossings = np.array([6.02, 6.52, 7.02])
    margins = 180 + np.interp(crossings, points, degrees)
    return magnitude * np.exp(1j * np.radians(phase)), 10 ** crossings, margins


@pytest.mark.parametrize("phase_points", [
    [(3, -20), (6.0, -95.4), (6.5, -150), (7.0, -235), (9, -300)],
    [(3, -20), (6.0, -200), (6.5, -150), (7.0, -95.4), (9, -120)],
])
def test_margin_is_the_worst_of_all_crossings(phase_points):
    loop_gain, crossings, margins = crossing_loop(phase_points)
    worst = int(np.argmin(margins))
    margin, crossover = measure.phase_margin(GRID, loop_gain)
    assert margin == pytest.approx(margins[worst], abs=0.5)
    assert crossover == pytest.approx(crossings[worst], rel=0.02)


def test_margin_refuses_a_sign_inverted_loop():
    loop = AmplifierLoop()
    with pytest.raises(measure.MeasureError, match="negative at the lowest frequency"):
        measure.phase_margin(GRID, -loop.loop_gain(GRID))


def test_corner_refuses_a_response_that_comes_back():
    bump = 0.9 * np.exp(-((np.log10(GRID) - 7.3) / 0.05) ** 2)
    response = first_order(GRID, 0.9e6) + bump
    with pytest.raises(measure.MeasureError, match="rises above its -3 dB level again"):
        measure.corner_frequency(GRID, response)


@pytest.mark.parametrize("stated", ["1.1e5", "9e4", "2e5"])
def test_harmonics_refuse_a_frequency_the_record_does_not_hold(tmp_path, capsys, stated):
    time, iout, iin = tone_record(0.98, 10e-9, periods=10)
    path = write_wrdata(tmp_path / "tran.txt", "time", time, iout=iout, iin=iin)
    code, out, err = run_main(["hd3", path, "--frequency", stated], capsys)
    assert code == 1 and out == ""
    assert "fundamental of iout lies at 100 kHz" in err


def test_dominant_frequency_of_a_known_tone():
    time, iout, _ = tone_record(0.98, 10e-9, periods=10, frequency=123.4e3)
    assert measure.dominant_frequency(time, iout) == pytest.approx(123.4e3, rel=2e-3)


# Overload recovery


def burst_record(tail_amplitude, tail_time, step=10e-9, end=120e-6, frequency=1e5):
    """Return time and a 100 uA tone with a decaying offset that starts at the burst end, 40 us."""
    time = step * np.arange(int(round(end / step)) + 1)
    tone = 100e-6 * np.sin(2 * np.pi * frequency * time)
    after = time >= 40e-6
    tail = np.where(after, tail_amplitude * np.exp(-(time - 40e-6) / tail_time), 0.0)
    return time, tone + tail


@pytest.mark.parametrize("tail_amplitude, tail_time", [(20e-6, 4e-6), (-20e-6, 4e-6)])
def test_recovery_of_a_known_tail(tail_amplitude, tail_time):
    time, signal = burst_record(tail_amplitude, tail_time)
    # the compared period starts 10 us after the burst end, where the tail is largest
    expected = 100 * abs(tail_amplitude) * math.exp(-10e-6 / tail_time) / 100e-6
    assert expected == pytest.approx(1.64, abs=0.01)
    result = measure.recovery_percent(time, signal, 1e5, 40e-6)
    assert result == pytest.approx(expected, rel=0.02)


def test_recovery_of_a_clean_tone_is_zero():
    time, signal = burst_record(0.0, 1e-6)
    assert measure.recovery_percent(time, signal, 1e5, 40e-6) < 1e-6


def test_recovery_needs_two_periods_after_settling():
    time, signal = burst_record(0.0, 1e-6, end=65e-6)
    with pytest.raises(measure.MeasureError, match="two whole periods"):
        measure.recovery_percent(time, signal, 1e5, 40e-6)


def test_recovery_command_reads_its_file(tmp_path, capsys):
    time, signal = burst_record(20e-6, 4e-6)
    path = write_wrdata(tmp_path / "overload.txt", "time", time, iout=signal)
    code, out, err = run_main(["recovery", path, "--frequency", "1e5",
                               "--burst-end", "40e-6"], capsys)
    assert (code, err) == (0, "")
    assert figures(out)["recovery_pct"] == pytest.approx(1.64, rel=0.02)
    code, out, err = run_main(["recovery", CASES / "garbled_ac.txt", "--frequency", "1e5",
                               "--burst-end", "40e-6"], capsys)
    assert code == 1 and out == "" and "first column" in err

# Bias loop probe

BIAS = """.subckt nitcur_bias vdd vss iref vcm vcg vbn vbnc vbp vbpc
X17 iref vbnc ref_source vss sg13_hv_nmos w=16u l=1u
X3 ref_source vbn vss vss sg13_hv_nmos w=8u
+ l=2u
X9 vbp_tail vbn vss vss sg13_hv_nmos w=8u l=2u
X4 replica_drain vcg replica vss sg13_hv_nmos w=48u l=1u ng=2
X5 vcg replica common vss sg13_hv_nmos w=20u l=4u
.ends nitcur_bias
.subckt nitcur_tr vdd vss inp inn a vcg vbn vbnc vbp vbpc
X1 inp_drain vcg inp vss sg13_hv_nmos w=24u l=1u
.ends nitcur_tr
"""

# The probes that every host gets before its end
PROBES = ["vprobe_vcg vcg vcg_return dc 0 ac 0", "iprobe_vcg 0 vcg dc 0 ac 0",
          "vprobe_reference vbn reference_return dc 0 ac 0", "iprobe_reference 0 vbn dc 0 ac 0"]


def test_probe_breaks_each_loop_at_its_closing_gate():
    probed, host = bias_loops.break_loops(BIAS)
    probed = probed.splitlines()
    assert host == "nitcur_bias"
    assert "X3 ref_source reference_return vss vss sg13_hv_nmos w=8u l=2u" in probed
    assert "X4 replica_drain vcg_return replica vss sg13_hv_nmos w=48u l=1u ng=2" in probed
    # the other gates on vbn and vcg stay where they were
    assert "X9 vbp_tail vbn vss vss sg13_hv_nmos w=8u l=2u" in probed
    assert "X1 inp_drain vcg inp vss sg13_hv_nmos w=24u l=1u" in probed
    bias_end = probed.index(".ends nitcur_bias")
    assert probed[bias_end - 4:bias_end] == PROBES


# An extracted core: flat, inner nets prefixed, fingers apart, drain and source either way
CORE = """.subckt nitcur_core vdd vss iref vcm ina oa1 oa4 inb ob1 ob4
X0 vss vbn xbias_ref_source vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u
X1 xbias_replica_drain vcg xbias_replica vss sg13_hv_nmos w=24u l=1u
X2 xbias_replica vcg xbias_replica_drain vss sg13_hv_nmos w=24u l=1u
X3 xbias_vbp_tail vbn vss vss sg13_hv_nmos w=8u l=2u
X4 xcoa_a_xcoa_xtr_inp_drain vcg ina vss sg13_hv_nmos w=24u l=1u
.ends nitcur_core
"""


def test_probe_breaks_the_loops_of_an_extracted_core():
    probed, host = bias_loops.break_loops(CORE)
    probed = probed.splitlines()
    assert host == "nitcur_core"
    assert probed[1].split()[2] == "reference_return"
    assert probed[2].split()[2] == "vcg_return" and probed[3].split()[2] == "vcg_return"
    assert probed[4].split()[2] == "vbn" and probed[5].split()[2] == "vcg"
    assert probed[6:10] == PROBES


def test_probe_fails_without_a_bias_host():
    with pytest.raises(bias_loops.ProbeError, match="no subcircuit"):
        bias_loops.break_loops(CORE.replace("nitcur_core", "other_core"))


def test_probe_fails_when_a_loop_is_not_found():
    with pytest.raises(bias_loops.ProbeError, match="loop vcg"):
        bias_loops.break_loops(BIAS.replace("vcg replica vss", "vcg other vss"))

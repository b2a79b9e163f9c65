"""Nitcur model parameters from block runs"""

import math
import re
from pathlib import Path

import numpy as np

from nitcur.measure import MeasureError, log_crossing, read_table
from nitcur.model import NOISE_BAND, Coa, Coupling, Noise, Passives

ROOT = Path(__file__).resolve().parents[1]

# Where each passive of the filter is instanced, by instance name
PASSIVE_FILES = {
    ROOT / "circuits" / "nitcur_openloop.sp": r"xr1|xr2|xc1|xc2|xwire_\w+",
    ROOT / "benches" / "fixture.sp": r"xrsource|xcsource|xrload",
}
PASSIVE_MODELS = ("rppd", "cap_cmim", "cparasitic")

# Model node of each net that carries wiring, once both loops are closed
WIRED_NODES = {"in": "in", "oa4": "in", "top": "top", "middle": "middle",
               "inb": "inb", "ob1": "inb", "out": "out"}

# Each COA's block runs: its input meter, its fed-back output and its free output
COAS = {
    "a": {"input": "ina", "fed_back": "o4", "feedback_net": "oa4"},
    "b": {"input": "inb", "fed_back": "o1", "feedback_net": "ob1"},
}

# Frequency at which a capacitance is read from an admittance, in Hz
CAPACITANCE_FREQUENCY = 1e6


# Passives


def passive_lines():
    """Return {name: (terminals, model, parameters)} of the filter's passives."""
    passives = {}
    for path, pattern in PASSIVE_FILES.items():
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or not re.fullmatch(pattern, fields[0], flags=re.IGNORECASE):
                continue
            models = [k for k, field in enumerate(fields) if field in PASSIVE_MODELS]
            if not models:
                raise MeasureError(f"{path.name}: {fields[0]} names no passive model")
            k = models[0]
            passives[fields[0].lower()] = (fields[1:k], fields[k], " ".join(fields[k + 1:]))
    return passives


def passives_deck():
    """Return the body of a deck that drives each passive alone from a 1 V source.

    The first terminal is driven and every other one grounded; each resistor's
    noise current is read through a sensing source, noise runs first so that
    their plots are numbered from one.
    """
    lines, noise = [], []
    resistors = []
    for name, (terminals, model, parameters) in passive_lines().items():
        grounded = " ".join("0" for _ in terminals[1:])
        lines.append(f"vdrive_{name} drive_{name} 0 dc 0 ac 1")
        lines.append(f"{name} drive_{name} {grounded} {model} {parameters}")
        if model == "rppd":
            lines.append(f"hsense_{name} sense_{name} 0 vdrive_{name} 1")
            resistors.append(name)
    for k, name in enumerate(resistors):
        noise += [f"noise v(sense_{name}) vdrive_{name} dec 20 100 10meg",
                  f"setplot noise{2 * k + 1}",
                  f"wrdata {name}_noise.txt onoise_spectrum"]
    drives = " ".join(f"i(vdrive_{name})" for name in passive_lines())
    control = [".control", "set wr_singlescale", "set wr_vecnames", *noise,
               f"save {drives}", "ac dec 10 1k 10meg", f"wrdata passives.txt {drives}",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_passives(folder):
    """Return the Passives measured in a folder of passive runs."""
    folder = Path(folder)
    passives = passive_lines()
    names = [f"i(vdrive_{name})" for name in passives]
    table = read_table(folder / "passives.txt", "frequency", complex_vectors=names)
    frequency = table["frequency"]
    low = 0
    high = int(np.argmin(np.abs(frequency - CAPACITANCE_FREQUENCY)))

    # read each admittance
    values, wiring = {}, {}
    for name, (terminals, model, _) in passives.items():
        admittance = -table[f"i(vdrive_{name})"]
        if model == "rppd":
            values[name] = 1 / admittance[low].real
        else:
            values[name] = admittance[high].imag / (2 * math.pi * frequency[high])
        if name.startswith("xwire_"):
            node = WIRED_NODES[terminals[0]]
            wiring[node] = wiring.get(node, 0.0) + values[name]
        if not values[name] > 0:
            raise MeasureError(f"{name}: measured {values[name]:.4g}, not a positive value")

    # read each resistor's noise
    noise = {}
    for key, name in (("r1", "xr1"), ("r2", "xr2"), ("source", "xrsource"), ("load", "xrload")):
        density = read_table(folder / f"{name}_noise.txt", "frequency",
                             real_vectors=["onoise_spectrum"])
        noise[key] = fit_noise(density["frequency"], density["onoise_spectrum"])
    return Passives(
        r1=values["xr1"], r2=values["xr2"], c1=values["xc1"], c2=values["xc2"],
        source_resistance=values["xrsource"], source_capacitance=values["xcsource"],
        load_resistance=values["xrload"], wiring=wiring, noise=noise)


# Noise


def fit_noise(frequency, density, band=NOISE_BAND):
    """Fit white^2 (1 + corner/f) to a density in A/rtHz over the band.

    The fit weighs each point by its own level, so that the white floor and
    the flicker slope count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four noise points lie inside the band")
    if np.any(power[inside] <= 0):
        raise MeasureError("the noise density must be positive")
    columns = np.column_stack([1 / power[inside], 1 / (frequency[inside] * power[inside])])
    (white_power, flicker), *_ = np.linalg.lstsq(columns, np.ones(columns.shape[0]), rcond=None)
    if white_power <= 0:
        raise MeasureError("the noise fit gives no positive white part")
    return Noise(white=math.sqrt(white_power), corner=max(flicker, 0.0) / white_power)


# COA block runs


def read_run(folder, coa, run, extra=None):
    """Return the frequency and the measured vectors of one block run."""
    names = COAS[coa]
    vectors = dict(extra or {})
    vectors |= {
        "input_current": f"i(vmeter_{coa})",
        "fed_back_current": f"i(vfeed_{coa})",
        "free_current": f"i(voutput_{coa})",
        "input_voltage": f"v({names['input']})",
        "fed_back_voltage": f"v({names['feedback_net']})",
        "node_a": "node_a",
    }
    table = read_table(Path(folder) / f"{coa}_{run}.txt", "frequency",
                       complex_vectors=list(vectors.values()))
    return table["frequency"], {key: table[name] for key, name in vectors.items()}


def read_rest(folder):
    """Return the figures of the rest point, as printed by ngspice."""
    path = Path(folder) / "rest.txt"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    rest = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'")
        try:
            rest[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: '{match[2]}' is not a number") from None
    for name in ("offset_a", "offset_b", "level_a", "level_b"):
        if name not in rest or not math.isfinite(rest[name]):
            raise MeasureError(f"{path}: no figure {name}")
    return rest


def unit_gain(folder, coa):
    """Return the frequency, K1(s) and K4(s) of a COA, each per input current.

    The fed-back output is solved from two runs, the input injection and the
    output drive, as i_out = K i_e - Y v_out; the free output is held at a
    fixed level, so the injection run gives its K alone.
    """
    frequency, injected = read_run(folder, coa, "input")
    _, driven = read_run(folder, coa, "feedback")
    e1, e2 = injected["input_current"], driven["input_current"]
    v1, v2 = injected["fed_back_voltage"], driven["fed_back_voltage"]
    o1, o2 = injected["fed_back_current"], driven["fed_back_current"]
    determinant = -e1 * v2 + e2 * v1
    fed_back_gain = (-o1 * v2 + o2 * v1) / determinant
    fed_back_admittance = (e1 * o2 - e2 * o1) / determinant
    free_gain = injected["free_current"] / e1
    if COAS[coa]["fed_back"] == "o4":
        return frequency, free_gain, fed_back_gain, fed_back_admittance
    return frequency, fed_back_gain, free_gain, fed_back_admittance


def dominant_pole(frequency, gain):
    """Return the frequency where |K| falls 3 dB below its low-frequency value."""
    level = np.abs(gain)
    target = level[0] / math.sqrt(2)
    below = np.flatnonzero(level <= target)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the COA's gain never falls 3 dB inside the run")
    k = below[0]
    return log_crossing(frequency[k - 1:k + 1], np.log10(level[k - 1:k + 1]),
                        math.log10(target))


def second_pole(frequency, gain, loop_gain, pole):
    """Return the pole that gives the excess phase of K at the loop's crossover.

    The excess phase is what K lags beyond its dominant pole alone; one pole at
    f2 = fc / tan(excess) gives the same lag at the crossover fc.
    """
    level = np.abs(loop_gain)
    below = np.flatnonzero(level <= 1)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the COA's loop gain never crosses unity inside the run")
    k = below[0]
    crossover = log_crossing(frequency[k - 1:k + 1], np.log10(level[k - 1:k + 1]), 0.0)
    phase = np.unwrap(np.angle(gain * np.sign(gain[0].real)))
    lag = -np.interp(math.log10(crossover), np.log10(frequency), phase)
    excess = lag - math.atan(crossover / pole)
    if not 0 < excess < math.pi / 2:
        raise MeasureError(
            f"the COA's excess phase at {crossover:.4g} Hz is {math.degrees(excess):.1f} deg")
    return crossover / math.tan(excess)


def read_coa(folder, coa):
    """Return the Coa measured in a folder of block runs."""
    frequency, gain_o1, gain_o4, fed_back_admittance = unit_gain(folder, coa)
    _, injected = read_run(folder, coa, "input")
    _, free_driven = read_run(folder, coa, "output")
    rest = read_rest(folder)
    high = int(np.argmin(np.abs(frequency - CAPACITANCE_FREQUENCY)))
    omega = 2 * math.pi * frequency[high]

    # take K0, its poles, the ratio and the sign
    gain = abs(gain_o1[0])
    pole = dominant_pole(frequency, gain_o1)
    fed_back = gain_o4 if COAS[coa]["fed_back"] == "o4" else gain_o1
    ratio = abs(gain_o4[0] / gain_o1[0])
    sign = 1 if gain_o1[0].real > 0 else -1

    # take the input and output impedances
    input_impedance = injected["input_voltage"] / injected["input_current"]
    free_admittance = -free_driven["free_current"]
    pairs = {}
    for name, value in (("fed_back", fed_back_admittance), ("free", free_admittance)):
        pairs[name] = (value[0].real, value[high].imag / omega)
    o1, o4 = ((pairs["free"], pairs["fed_back"]) if COAS[coa]["fed_back"] == "o4"
              else (pairs["fed_back"], pairs["free"]))

    # read the input noise current and voltage
    current_noise = read_table(Path(folder) / f"{coa}_noise.txt", "frequency",
                               real_vectors=["inoise_spectrum"])
    voltage_noise = read_table(Path(folder) / f"{coa}_voltage_noise.txt", "frequency",
                               real_vectors=["onoise_spectrum"])
    return Coa(
        gain=gain, pole=pole, second_pole=second_pole(frequency, gain_o1, fed_back, pole),
        ratio=ratio, sign=sign, input_resistance=input_impedance[0].real,
        o1_admittance=o1, o4_admittance=o4,
        transresistance=abs(injected["node_a"][0] / injected["input_current"][0]),
        noise=fit_noise(current_noise["frequency"], current_noise["inoise_spectrum"]),
        voltage_noise=fit_noise(voltage_noise["frequency"], voltage_noise["onoise_spectrum"]),
        offset=rest[f"offset_{coa}"], input_error=rest[f"level_{coa}"])


def read_coupling(folder):
    """Return the Coupling of COA A's input into COA B, from A's injection run.

    With COA B's input open, the voltage at that input is the series part, and
    what COA B's o4 gives beyond its input current, over its o4 gain, is the
    part that drives node a.
    """
    frequency, injected = read_run(folder, "a", "input", extra={
        "b_input_current": "i(vmeter_b)", "b_input_voltage": "v(inb)",
        "b_free_current": "i(voutput_b)"})
    b_frequency, gain_o1, gain_o4, _ = unit_gain(folder, "b")
    _, b_injected = read_run(folder, "b", "input")
    if b_frequency.shape != frequency.shape or not np.allclose(b_frequency, frequency):
        raise MeasureError("the runs of COA A and COA B hold different frequencies")
    input_impedance = b_injected["input_voltage"] / b_injected["input_current"]
    input_voltage = injected["input_voltage"]
    series = injected["b_input_voltage"] - injected["b_input_current"] * input_impedance
    drive = injected["b_free_current"] / gain_o4 - injected["b_input_current"]
    return Coupling(frequency=frequency, voltage=series / input_voltage,
                    current=drive / input_voltage)

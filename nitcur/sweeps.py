"""Nitcur amplitude sweeps"""

import copy
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import Chebyshev

from nitcur import measure
from nitcur.bias_loops import inline

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sweeps.sp"

# Node a of each COA in the schematic core, and as Magic names it in the extracted core
NODE_A = {
    "schematic": {"a": "xcore.xcoa_a.xcoa.a", "b": "xcore.xcoa_b.xcoa.a"},
    "extracted": {"a": "xcore.xcoa_a_xcoa_a", "b": "xcore.xcoa_b_xcoa_a"},
}

# Ladder devices copied from the filter, with the deck's nets for their two ends
LADDER_NETLIST = ROOT / "circuits" / "nitcur_openloop.sp"
LADDER = {"xc1": ("c1_plus", "vss"), "xr1": ("r1_plus", "r1_minus"),
          "xc2": ("c2_plus", "vss"), "xr2": ("r2_plus", "r2_minus")}

# Files that the block run writes: a DC transfer of each COA at each level of its free
# output (transfer_a_SWING.txt), and the AC runs with their vectors
TRANSFER = ["a", "output", "input", "error", "o1", "o4"]
AC_RECORDS = {
    "ac_a": ["transresistance", "source", "load", "c1", "c2", "r1", "r2"],
    "ac_b": ["transresistance"],
}
LEAST_LEVELS = 3

TEST_FREQUENCY = 100e3

# Peak-to-peak input amplitudes of the sweep
AMPLITUDES = (50e-6, 100e-6, 150e-6, 200e-6, 250e-6, 300e-6)

# Time steps of the integration
STEPS_PER_PERIOD = 1000
SETTLING_PERIODS = 3
MEASURED_PERIODS = 4

# Degree of the polynomial through each swept transfer, and the largest residual
# accepted, as a fraction of the swept current's span
FIT_DEGREE = 15
FIT_TOLERANCE = 1e-4

# Sweep points on either side of rest over which a slope is taken
SLOPE_POINTS = 4

# Newton iterations of one time step, and the voltage change that ends them
NEWTON_ITERATIONS = 8
NEWTON_TOLERANCE = 1e-9


class SweepError(Exception):
    """A block run, a parameter or a model run from which no figure can be taken."""


# Model


@dataclass
class Coa:
    """One COA as the model sees it, every quantity taken from rest.

    The transresistance stage is CA dv_a/dt = polarity * i_e - v_a / RA, or
    - static(v_a) in place of v_a / RA when the swept curve is used. Its input
    pin holds v_in = Rin i_e. The outputs are o1(v_a) and o4(v_a), feedback
    names the one that closes the loop, and the other, free output is
    free(v_a, v) at a swing v of its own voltage when its surface is used.
    """

    RA: float
    CA: float
    polarity: float
    Rin: float
    o1: object
    o4: object
    feedback: str = "o4"
    free: object = None
    static: object = None
    span: tuple = (-math.inf, math.inf)

    def stage(self, error, a):
        """Return CA dv_a/dt."""
        leak = self.static(a) if self.static is not None else a / self.RA
        return self.polarity * error - leak

    @property
    def gm(self):
        """Return the slope of the feedback output's transfer at rest."""
        output = getattr(self, self.feedback)
        step = 1e-4
        return (output(step) - output(-step)) / (2 * step)

    @property
    def K(self):
        """Return the DC current gain of the feedback output."""
        return abs(self.RA * self.gm)


@dataclass
class Filter:
    """The whole filter: COA A, the Kilinc-Cam ladder, COA B, the source and the load."""

    coa_a: Coa
    coa_b: Coa
    C1: float
    C2: float
    R1: float
    R2: float
    Rsource: float
    Csource: float
    Rload: float

    def node_currents(self, state, signal):
        """Return the charging current of each state's capacitor, and the output current.

        The states are the input pin of COA A (v_in, across Csource), node a of
        each COA, and the ladder's top and middle. The input pin of COA B has no
        capacitor of its own, so its voltage follows from R2, o1 of COA B and Rin.
        """
        v_in, a_a, top, middle, a_b = state
        coa_a, coa_b = self.coa_a, self.coa_b

        # close coa a through o4
        error_a = v_in / coa_a.Rin
        charge_in = signal + coa_a.o4(a_a) - v_in / self.Rsource - error_a
        charge_a_a = coa_a.stage(error_a, a_a)

        # drive the ladder from o1 of coa a
        o1_a = coa_a.free(a_a, top) if coa_a.free is not None else coa_a.o1(a_a)

        # close coa b through o1
        o1_b = coa_b.o1(a_b)
        v_inb = (middle / self.R2 + o1_b) / (1 / self.R2 + 1 / coa_b.Rin)
        error_b = v_inb / coa_b.Rin
        charge_a_b = coa_b.stage(error_b, a_b)

        # pass the ladder
        through_r1 = (top - middle) / self.R1
        through_r2 = (middle - v_inb) / self.R2
        charge_top = o1_a - through_r1
        charge_middle = through_r1 - through_r2

        # load o4 of coa b
        # The load's swing follows the output current, so one pass from the held
        # level is enough: the output conductance is a thousand times below 1 / Rload.
        output = coa_b.o4(a_b)
        if coa_b.free is not None:
            output = coa_b.free(a_b, self.Rload * output)
        charges = np.array([charge_in, charge_a_a, charge_top, charge_middle, charge_a_b])
        return charges, output

    @property
    def capacitances(self):
        return np.array([self.Csource, self.coa_a.CA, self.C1, self.C2, self.coa_b.CA])

    def run(self, amplitudes, frequency=TEST_FREQUENCY):
        """Integrate the filter from rest for each peak-to-peak amplitude at once.

        The trapezoidal rule with Newton's method keeps the fast input pin
        stable at a step sized for the test frequency. Return the time, the
        input currents and the output currents of the measured periods.
        """
        amplitudes = np.asarray(amplitudes, dtype=float)
        step = 1 / (frequency * STEPS_PER_PERIOD)
        count = (SETTLING_PERIODS + MEASURED_PERIODS) * STEPS_PER_PERIOD
        kept = MEASURED_PERIODS * STEPS_PER_PERIOD + 1
        capacitance = self.capacitances[:, None]
        size = len(capacitance)

        # start from rest
        state = np.zeros((size, amplitudes.size))
        signal = np.zeros(amplitudes.size)
        charges, output = self.node_currents(state, signal)
        times = step * np.arange(count + 1)
        inputs = 0.5 * amplitudes[None, :] * np.sin(2 * np.pi * frequency * times[:, None])
        outputs = np.empty_like(inputs)
        outputs[0] = output

        # step with the trapezoidal rule
        for k in range(1, count + 1):
            signal = inputs[k]
            guess = state + step * charges / capacitance
            for _ in range(NEWTON_ITERATIONS):
                new_charges, output = self.node_currents(guess, signal)
                residual = capacitance * (guess - state) - 0.5 * step * (charges + new_charges)
                jacobian = self.jacobian(guess, signal, new_charges, capacitance, step)
                change = np.linalg.solve(jacobian, -residual.T[:, :, None])[:, :, 0].T
                guess = guess + change
                if np.max(np.abs(change)) < NEWTON_TOLERANCE:
                    break
            else:
                raise SweepError(f"the time step at {times[k] * 1e6:.3f} us did not converge")
            state = guess
            charges, output = self.node_currents(state, signal)
            outputs[k] = output
            self.check_span(state, times[k])
        return times[-kept:], inputs[-kept:], outputs[-kept:]

    def jacobian(self, state, signal, charges, capacitance, step, delta=1e-7):
        """Return the Jacobian of the trapezoidal residual, one matrix for each amplitude."""
        size, count = state.shape
        matrix = np.empty((count, size, size))
        for j in range(size):
            moved = state.copy()
            moved[j] += delta
            slope = (self.node_currents(moved, signal)[0] - charges) / delta
            matrix[:, :, j] = -0.5 * step * slope.T
        matrix += np.eye(size)[None] * capacitance[:, 0][None, :, None]
        return matrix

    def check_span(self, state, time):
        """Fail when node a of a COA leaves the range over which its transfer was swept."""
        for name, coa, a in (("A", self.coa_a, state[1]), ("B", self.coa_b, state[4])):
            low, high = coa.span
            if np.any(a < low) or np.any(a > high):
                raise SweepError(
                    f"node a of COA {name} left its swept range at {time * 1e6:.3f} us")


def distortion(filter_model, amplitudes, frequency=TEST_FREQUENCY):
    """Return [(hd3 in dBc, gain)] at each peak-to-peak amplitude."""
    time, inputs, outputs = filter_model.run(amplitudes, frequency)
    results = []
    for column in range(len(amplitudes)):
        out1, _, out3 = measure.harmonics(time, outputs[:, column], frequency)
        in1, = measure.harmonics(time, inputs[:, column], frequency, count=1)
        if out1 == 0:
            raise SweepError("the model's output has no fundamental")
        hd3 = 20 * math.log10(abs(out3) / abs(out1))
        results.append((hd3, measure.signed_gain(out1, in1)))
    return results


# Block run


def ladder_devices(netlist):
    """Return the test copies of the ladder's devices, taken from the filter's netlist."""
    lines = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in LADDER:
            if len(fields) < 4:
                raise SweepError(f"'{line.strip()}' is not a two-terminal device")
            plus, minus = LADDER[fields[0].lower()]
            lines[fields[0].lower()] = " ".join([fields[0], plus, minus, *fields[3:]])
    missing = sorted(set(LADDER) - set(lines))
    if missing:
        raise SweepError(f"{', '.join(missing)} not found in {LADDER_NETLIST.name}")
    return "\n".join(lines[name] for name in LADDER)


def write_deck(folder, header, cells):
    """Write the block-run deck into the folder and return its path."""
    names = {name.lower() for name in
             re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.IGNORECASE | re.MULTILINE)}
    view = "schematic" if "nitcur_coa" in names else "extracted"
    title, _, body = inline(DECK, names).partition("\n")

    # name node a and copy the ladder
    for coa in ("a", "b"):
        body = body.replace(NODE_A["schematic"][coa], NODE_A[view][coa])
    devices = ladder_devices(LADDER_NETLIST.read_text())
    body = body.replace("\n.control", f"\n{devices}\n.control", 1)
    path = folder / "sweeps.sp"
    path.write_text(f"{title}\n{header}\n{cells}\n{body}\n")
    return path, view


def read_records(folder):
    """Return the block run's records: {"transfer_a": [(swing, table)], ..., "ac_a": table}.

    Each COA's transfers are sorted by the swing of the free output from its
    level in the file named 0.
    """
    records = {}
    for coa, free_output in (("a", "oa1"), ("b", "ob4")):
        paths = sorted(folder.glob(f"transfer_{coa}_*.txt"))
        if not (folder / f"transfer_{coa}_0.txt") in paths:
            raise SweepError(f"{folder / f'transfer_{coa}_0.txt'}: no such file")
        if len(paths) < LEAST_LEVELS:
            raise SweepError(f"COA {coa.upper()}: {len(paths)} levels of {free_output}, "
                             f"at least {LEAST_LEVELS} are needed")
        tables = {path: measure.read_table(path, "i-sweep", real_vectors=TRANSFER)
                  for path in paths}
        held = tables[folder / f"transfer_{coa}_0.txt"]["output"].mean()
        records[f"transfer_{coa}"] = sorted(
            (table["output"].mean() - held, table) for table in tables.values())
    for name, vectors in AC_RECORDS.items():
        records[name] = measure.read_table(folder / f"{name}.txt", "frequency",
                                           complex_vectors=vectors)
    return records


def at_frequency(record, name, frequency):
    """Return a complex vector of an AC record at one of its frequencies."""
    place = np.argmin(np.abs(np.log(record["frequency"] / frequency)))
    if abs(record["frequency"][place] / frequency - 1) > 1e-3:
        raise SweepError(f"the AC run holds no point at {frequency:g} Hz")
    return record[name][place]


def rest_slope(x, y):
    """Return dy/dx at the middle of a sweep by a line through the points around it."""
    middle = len(x) // 2
    window = slice(middle - SLOPE_POINTS, middle + SLOPE_POINTS + 1)
    return np.polyfit(x[window], y[window], 1)[0]


def fit(x, y, name, span=None):
    """Return a polynomial through y(x), checked against every swept point.

    The residual is judged against span, by default the swept curve's own.
    """
    polynomial = Chebyshev.fit(x, y, FIT_DEGREE)
    span = np.ptp(y) if span is None else span
    worst = np.max(np.abs(polynomial(x) - y))
    if not span > 0 or worst > FIT_TOLERANCE * span:
        raise SweepError(f"{name}: the fit misses the swept curve by {worst:.3g} of {span:.3g}")
    return polynomial


class Surface:
    """A free output's current against node a and the swing of its own voltage.

    Each level's transfer is a polynomial in v_a; between levels the current is
    the Lagrange polynomial through them in the swing.
    """

    def __init__(self, swings, curves):
        self.swings, self.curves = list(swings), list(curves)

    def __call__(self, a, swing):
        total = 0.0
        for k, (level, curve) in enumerate(zip(self.swings, self.curves)):
            weight = 1.0
            for j, other in enumerate(self.swings):
                if j != k:
                    weight = weight * (swing - other) / (level - other)
            total = total + weight * curve(a)
        return total


def coa_from_run(transfers, transresistance, frequency, name, feedback, free_output):
    """Return a COA's model from its swept transfers and its AC run."""
    # place every curve at the rest of the held level
    held = dict((round(swing, 9), table) for swing, table in transfers)[0.0]
    rest = np.argmin(np.abs(held["i-sweep"]))
    if abs(held["i-sweep"][rest]) > 1e-12:
        raise SweepError(f"{name}: the sweep does not pass through zero drive")
    a = held["a"] - held["a"][rest]
    if not (np.all(np.diff(a) > 0) or np.all(np.diff(a) < 0)):
        raise SweepError(f"{name}: node a does not move monotonically with the drive")

    # take RA and CA from the transresistance
    lowest = transresistance["transresistance"][0]
    polarity = math.copysign(1.0, lowest.real)
    admittance = polarity / at_frequency(transresistance, "transresistance", frequency)
    RA = abs(lowest.real)
    CA = admittance.imag / (2 * math.pi * frequency)
    if abs(lowest.imag) > 0.01 * abs(lowest.real) or CA <= 0:
        raise SweepError(f"{name}: the transresistance is not a dominant pole")

    # fit the outputs and the input pin at the held level
    error = held["error"] - held["error"][rest]
    o1 = fit(a, held["o1"] - held["o1"][rest], f"{name} o1")
    o4 = fit(a, held["o4"] - held["o4"][rest], f"{name} o4")
    static = fit(a, polarity * error, f"{name} static transresistance")
    Rin = rest_slope(error, held["input"])

    # fit the free output at every level
    curves = [fit(table["a"] - held["a"][rest], table[free_output] - held[free_output][rest],
                  f"{name} {free_output} at {swing:+.2f} V", span=np.ptp(held[free_output]))
              for swing, table in transfers]
    free = Surface([swing for swing, _ in transfers], curves)
    return Coa(RA=RA, CA=CA, polarity=polarity, Rin=Rin, o1=o1, o4=o4, feedback=feedback,
               free=free, static=static, span=(a.min(), a.max()))


def filter_from_run(records, frequency=TEST_FREQUENCY):
    """Return the whole filter's model from the records of one block run."""
    ac = records["ac_a"]
    omega = 2 * math.pi * frequency
    source = at_frequency(ac, "source", frequency)
    return Filter(
        coa_a=coa_from_run(records["transfer_a"], ac, frequency, "COA A", "o4", "o1"),
        coa_b=coa_from_run(records["transfer_b"], records["ac_b"], frequency, "COA B",
                           "o1", "o4"),
        C1=at_frequency(ac, "c1", frequency).imag / omega,
        C2=at_frequency(ac, "c2", frequency).imag / omega,
        R1=1 / ac["r1"][0].real,
        R2=1 / ac["r2"][0].real,
        Rsource=1 / source.real,
        Csource=source.imag / omega,
        Rload=1 / ac["load"][0].real,
    )


def held_outputs(filter_model):
    """Return a copy of the model with its free outputs held and RA linear."""
    held = copy.deepcopy(filter_model)
    for coa in (held.coa_a, held.coa_b):
        coa.static = None
        coa.free = None
    return held


def figures(filter_model, sweeps, frequency=TEST_FREQUENCY):
    """Return the model's parameters and its sweeps as named figures.

    sweeps maps a suffix of the figure names to [(hd3, gain)] at AMPLITUDES.
    """
    omega = 2 * math.pi * frequency
    values = {}
    for name, coa in (("a", filter_model.coa_a), ("b", filter_model.coa_b)):
        values[f"ra_{name}_mohm"] = coa.RA / 1e6
        values[f"ca_{name}_pf"] = coa.CA * 1e12
        values[f"k_{name}"] = coa.K
        values[f"loop_{name}_100k"] = abs(coa.gm) / (omega * coa.CA)
        values[f"rin_{name}_ohm"] = coa.Rin
    values.update({
        "c1_pf": filter_model.C1 * 1e12, "c2_pf": filter_model.C2 * 1e12,
        "r1_kohm": filter_model.R1 / 1e3, "r2_kohm": filter_model.R2 / 1e3,
        "rsource_kohm": filter_model.Rsource / 1e3, "csource_pf": filter_model.Csource * 1e12,
        "rload_ohm": filter_model.Rload,
    })

    # name each amplitude by its peak-to-peak current
    for suffix, results in sweeps.items():
        for amplitude, (hd3, gain) in zip(AMPLITUDES, results):
            label = f"{round(amplitude * 1e6)}u{suffix}"
            values[f"hd3_{label}_dbc"] = hd3
            values[f"gain_{label}"] = gain
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # write the deck
    try:
        deck, view = write_deck(folder, header, cells)
    except SweepError as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    print(f"sweeps: block runs of the {view} core", flush=True)

    # run the sweeps and the AC runs
    for record in [*folder.glob("transfer_*.txt"), *folder.glob("ac_*.txt")]:
        record.unlink()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "sweeps.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, flags=re.MULTILINE):
        print(f"sweeps: error: ngspice failed, see {folder / 'sweeps.log'}", file=sys.stderr)
        return 1

    # build the model and sweep it
    try:
        filter_model = filter_from_run(read_records(folder))
        print(f"sweeps: integrating {len(AMPLITUDES)} amplitudes over "
              f"{SETTLING_PERIODS + MEASURED_PERIODS} periods", flush=True)
        results = {"": distortion(filter_model, AMPLITUDES)}
        print("sweeps: again with the free outputs held at vdd/2 and RA linear", flush=True)
        results["_held"] = distortion(held_outputs(filter_model), AMPLITUDES)
        report = measure.format_figures(figures(filter_model, results))
    except (SweepError, measure.MeasureError) as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())

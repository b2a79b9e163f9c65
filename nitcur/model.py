"""Nitcur model of errors and noise"""

import math
from dataclasses import dataclass

import numpy as np

from nitcur.measure import MeasureError, check_frequency, corner_frequency

# Band of the integrated output noise, in Hz
NOISE_BAND = (1e3, 2e6)


@dataclass(frozen=True)
class Noise:
    """A noise current density: white part and flicker corner."""

    white: float   # A/rtHz
    corner: float  # Hz, where flicker equals white

    def power(self, frequency):
        """Return the density squared, in A^2/Hz, at each frequency."""
        return self.white ** 2 * (1 + self.corner / np.asarray(frequency, dtype=float))


@dataclass(frozen=True)
class Coa:
    """One COA as the filter sees it.

    Its unit output o1 gives sign * K(s) times the input current, and o4
    gives -sign * ratio * K(s), where K(s) = gain / ((1 + s/wp)(1 + s/w2)).
    """

    gain: float               # K0, o1 current over input current at DC
    pole: float               # Hz, dominant pole of K(s), 1/(2 pi RA CA)
    second_pole: float        # Hz, what the mirrors and the output stage add
    ratio: float              # o4 over o1
    sign: int                 # sign of o1's current against the input current
    input_resistance: float   # Ohm, r_in
    o1_admittance: tuple      # (conductance S, capacitance F) into o1
    o4_admittance: tuple      # (conductance S, capacitance F) into o4
    transresistance: float    # Ohm, RA of node a
    noise: Noise              # input-referred current noise, input open
    voltage_noise: Noise      # input-referred voltage noise in series with the input, V/rtHz
    offset: float             # A, current out of the output that leaves the COA, at rest
    input_error: float        # V, input level against vcm at rest

    def current_gain(self, s):
        """Return K(s) of the unit output."""
        return self.gain / ((1 + s / (2 * math.pi * self.pole))
                            * (1 + s / (2 * math.pi * self.second_pole)))

    def output_gains(self, s):
        """Return the current gains of o1 and o4 at s."""
        gain = self.current_gain(s)
        return self.sign * gain, -self.sign * self.ratio * gain

    @property
    def transconductance(self):
        """Return gm = K0 / RA, the mean gm of the output stage's input devices."""
        return self.gain / self.transresistance

    @property
    def compensation(self):
        """Return CA = 1 / (2 pi RA fp)."""
        return 1 / (2 * math.pi * self.transresistance * self.pole)


@dataclass(frozen=True)
class Passives:
    """The ladder, the source, the load and the wiring at one corner."""

    r1: float
    r2: float
    c1: float
    c2: float
    source_resistance: float
    source_capacitance: float
    load_resistance: float
    wiring: dict            # F on each node: in, top, middle, inb, out
    noise: dict             # Noise of each resistor: r1, r2, source, load


@dataclass(frozen=True)
class Coupling:
    """What COA A's input voltage does to COA B through the core they share.

    voltage is the part of v_in that appears in series with COA B's input,
    current the part that drives COA B's node a as an input current would, in
    A/V. Both are tables against frequency, as the block runs measured them.
    """

    frequency: np.ndarray
    voltage: np.ndarray
    current: np.ndarray

    def at(self, frequency):
        """Return (voltage, current) interpolated at one frequency."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise MeasureError(f"{frequency:.4g} Hz lies outside the coupling table")
        where = math.log(frequency)
        scale = np.log(self.frequency)
        return tuple(np.interp(where, scale, table.real) + 1j * np.interp(where, scale, table.imag)
                     for table in (self.voltage, self.current))


# Nodes of the closed filter, in the order of the node matrix
NODES = ("in", "top", "middle", "inb", "out")


def admittance(pair, s):
    """Return G + sC of a (conductance, capacitance) pair."""
    conductance, capacitance = pair
    return conductance + s * capacitance


def node_matrix(coa_a, coa_b, passives, coupling, s):
    """Return the nodal admittance matrix of the closed filter at s.

    COA A's input current is v_in / r_in; its o4 feeds it back into node in
    and its o1 drives the ladder top. COA B's input current is
    (v_inb - lambda v_in) / r_in; its o1 feeds it back into inb and its o4
    drives the load, and its node a also takes kappa v_in.
    """
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def add(node, other, value):
        matrix[index[node], index[other]] += value

    # wire each node to ground
    for node in NODES:
        add(node, node, s * passives.wiring.get(node, 0.0))

    # load the input with the source and COA A
    input_a = 1 / coa_a.input_resistance
    o1_a, o4_a = coa_a.output_gains(s)
    add("in", "in", 1 / passives.source_resistance + s * passives.source_capacitance)
    add("in", "in", input_a * (1 - o4_a) + admittance(coa_a.o4_admittance, s))

    # drive the ladder top from o1 of COA A
    add("top", "top", admittance(coa_a.o1_admittance, s))
    add("top", "in", -o1_a * input_a)

    # build the ladder
    g1, g2 = 1 / passives.r1, 1 / passives.r2
    add("top", "top", g1 + s * passives.c1)
    add("top", "middle", -g1)
    add("middle", "middle", g1 + g2 + s * passives.c2)
    add("middle", "top", -g1)
    add("middle", "inb", -g2)
    add("inb", "inb", g2)
    add("inb", "middle", -g2)

    # close COA B through o1
    input_b = 1 / coa_b.input_resistance
    o1_b, o4_b = coa_b.output_gains(s)
    add("inb", "inb", input_b * (1 - o1_b) + admittance(coa_b.o1_admittance, s))

    # drive the load from o4 of COA B
    add("out", "out", 1 / passives.load_resistance + admittance(coa_b.o4_admittance, s))
    add("out", "inb", -o4_b * input_b)

    # couple COA A's input into COA B
    voltage, current = coupling.at(abs(s) / (2 * math.pi))
    add("inb", "in", -input_b * (1 - o1_b) * voltage - o1_b * current)
    add("out", "in", o4_b * input_b * voltage - o4_b * current)
    return matrix


def load_current(coa_a, coa_b, passives, coupling, frequency, injections):
    """Return the load current for the injected sources at each frequency.

    injections maps a node to the current pushed into it, "load" to a current
    that flows through the load resistor alone (its own noise), and "series_a"
    or "series_b" to a voltage in series with that COA's input.
    """
    frequency = check_frequency(frequency)
    index = {node: k for k, node in enumerate(NODES)}
    result = np.empty(frequency.size, dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        currents = np.zeros(len(NODES), dtype=complex)
        for source, value in injections.items():
            if source == "load":
                currents[index["out"]] -= value
            elif source == "series_a":
                o1, o4 = coa_a.output_gains(s)
                currents[index["in"]] += (1 - o4) * value / coa_a.input_resistance
                currents[index["top"]] -= o1 * value / coa_a.input_resistance
            elif source == "series_b":
                o1, o4 = coa_b.output_gains(s)
                currents[index["inb"]] += (1 - o1) * value / coa_b.input_resistance
                currents[index["out"]] -= o4 * value / coa_b.input_resistance
            else:
                currents[index[source]] += value
        matrix = node_matrix(coa_a, coa_b, passives, coupling, s)
        voltages = np.linalg.solve(matrix, currents)
        result[k] = voltages[index["out"]] / passives.load_resistance + injections.get("load", 0)
    return result


def response(coa_a, coa_b, passives, coupling, frequency):
    """Return the filter's current gain, load current over input current."""
    return load_current(coa_a, coa_b, passives, coupling, frequency, {"in": 1.0})


def input_impedance(coa_a, coa_b, passives, coupling, frequency):
    """Return the filter's own input impedance, without the source."""
    frequency = check_frequency(frequency)
    result = np.empty(frequency.size, dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        currents = np.zeros(len(NODES), dtype=complex)
        currents[NODES.index("in")] = 1.0
        voltage = np.linalg.solve(node_matrix(coa_a, coa_b, passives, coupling, s), currents)
        source = 1 / passives.source_resistance + s * passives.source_capacitance
        result[k] = 1 / (1 / voltage[NODES.index("in")] - source)
    return result


def ideal_response(passives, frequency):
    """Return G1 G2 / (C1 C2 s^2 + (G1 C1 + G2 C1 + G1 C2) s + G1 G2)."""
    s = 2j * math.pi * check_frequency(frequency)
    g1, g2, c1, c2 = 1 / passives.r1, 1 / passives.r2, passives.c1, passives.c2
    return g1 * g2 / (c1 * c2 * s ** 2 + (g1 * c1 + g2 * c1 + g1 * c2) * s + g1 * g2)


def phase_at(frequency, gain, target):
    """Return the phase in degrees of a response at the target frequency."""
    frequency = check_frequency(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the response")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(np.interp(math.log10(target), np.log10(frequency), phase))


def magnitude_db_at(frequency, gain, target):
    """Return the magnitude in dB of a response at the target frequency."""
    frequency = check_frequency(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the response")
    level = 20 * np.log10(np.abs(gain))
    return float(np.interp(math.log10(target), np.log10(frequency), level))


def dc_gain_error(coa_a, coa_b, passives, coupling, frequency=10.0):
    """Return 1 - |H| at a frequency far below every pole."""
    return 1 - abs(response(coa_a, coa_b, passives, coupling, [frequency, 2 * frequency])[0])


def noise_sources(coa_a, coa_b, passives, coupling, frequency):
    """Return the output noise power density of each source, in A^2/Hz.

    Each COA's noise is a current at its own input and a voltage in series
    with it, taken as uncorrelated; each resistor's is a current across it.
    """
    frequency = check_frequency(frequency)

    def through(injections, noise):
        gain = load_current(coa_a, coa_b, passives, coupling, frequency, injections)
        return np.abs(gain) ** 2 * noise.power(frequency)

    return {
        "coa_a": through({"in": 1.0}, coa_a.noise),
        "coa_a_voltage": through({"series_a": 1.0}, coa_a.voltage_noise),
        "coa_b": through({"inb": 1.0}, coa_b.noise),
        "coa_b_voltage": through({"series_b": 1.0}, coa_b.voltage_noise),
        "source": through({"in": 1.0}, passives.noise["source"]),
        "r1": through({"top": 1.0, "middle": -1.0}, passives.noise["r1"]),
        "r2": through({"middle": 1.0, "inb": -1.0}, passives.noise["r2"]),
        "load": through({"load": 1.0}, passives.noise["load"]),
    }


def integrated_noise(frequency, power, band=NOISE_BAND):
    """Return the rms current of a power density over the band, in A."""
    frequency = check_frequency(frequency)
    power = np.asarray(power, dtype=float)
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"the density spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"not the band {low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    density = np.exp(np.interp(np.log(points), np.log(frequency), np.log(power)))
    return math.sqrt(np.sum(np.diff(points) * (density[1:] + density[:-1]) / 2))


def output_offset(coa_a, coa_b, passives, coupling):
    """Return the load current at rest from the COAs' own offsets.

    COA A's input level error drives a current through the source resistor,
    COA A's o1 offset enters the ladder top and COA B's o4 offset enters the
    load.
    """
    frequency = coupling.frequency[:2]
    offsets = {"in": -coa_a.input_error / passives.source_resistance,
               "top": coa_a.offset, "out": coa_b.offset}
    return float(load_current(coa_a, coa_b, passives, coupling, frequency, offsets)[0].real)


def figures(coa_a, coa_b, passives, coupling, frequency):
    """Return the model's response and its figures at the given frequencies."""
    gain = response(coa_a, coa_b, passives, coupling, frequency)
    corner = corner_frequency(frequency, np.abs(gain))
    total = sum(noise_sources(coa_a, coa_b, passives, coupling, frequency).values())
    return gain, {
        "f3db_mhz": corner / 1e6,
        "phase_deg": phase_at(frequency, gain, corner),
        "dc_error_pct": 100 * dc_gain_error(coa_a, coa_b, passives, coupling),
        "noise_na": 1e9 * integrated_noise(frequency, total),
        "offset_ua": 1e6 * output_offset(coa_a, coa_b, passives, coupling),
    }

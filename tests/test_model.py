"""Tests of the Nitcur model and its parameters"""

import math
from dataclasses import replace

import numpy as np
import pytest

from nitcur import blocks, model
from nitcur.measure import MeasureError, corner_frequency
from nitcur.model_bench import write_table

FREQUENCY = np.logspace(1, 9, 401)
QUIET = model.Noise(white=1e-30, corner=0.0)
NONE = model.Coupling(frequency=np.array([1e-3, 1e10]), voltage=np.zeros(2, dtype=complex),
                      current=np.zeros(2, dtype=complex))


def ideal_coa(sign, **changes):
    """Return a COA of huge gain, far poles, a tiny input resistance and open outputs."""
    coa = model.Coa(
        gain=1e9, pole=1e12, second_pole=1e12, ratio=4.0, sign=sign, input_resistance=1e-3,
        o1_admittance=(0.0, 0.0), o4_admittance=(0.0, 0.0), transresistance=1e9,
        noise=QUIET, voltage_noise=QUIET, offset=0.0, input_error=0.0)
    return replace(coa, **changes)


def nominal_passives(**changes):
    """Return the specification's ladder, source and load without wiring or noise."""
    passives = model.Passives(
        r1=20e3, r2=10e3, c1=5e-12, c2=5e-12, source_resistance=10e3,
        source_capacitance=2e-12, load_resistance=1e3, wiring={},
        noise={"r1": QUIET, "r2": QUIET, "source": QUIET, "load": QUIET})
    return replace(passives, **changes)


# Response


def test_ideal_coas_give_the_ideal_biquad():
    passives = nominal_passives()
    gain = model.response(ideal_coa(1), ideal_coa(-1), passives, NONE, FREQUENCY)
    ideal = model.ideal_response(passives, FREQUENCY)
    corner = corner_frequency(FREQUENCY, np.abs(gain))
    assert corner == pytest.approx(corner_frequency(FREQUENCY, np.abs(ideal)), rel=1e-3)
    assert corner == pytest.approx(0.907e6, rel=3e-3)
    assert gain[0].real == pytest.approx(1.0, abs=1e-6)


def test_finite_gain_gives_the_dc_error_of_the_equations():
    passives = nominal_passives(source_resistance=1e12)
    for gain_a, gain_b in ((100.0, 200.0), (200.0, 100.0)):
        coa_a = ideal_coa(1, gain=gain_a, input_resistance=1.0)
        coa_b = ideal_coa(-1, gain=gain_b, input_resistance=1.0)
        expected = 1 / (4 * gain_a) + 1 / gain_b
        assert model.dc_gain_error(coa_a, coa_b, passives, NONE) == pytest.approx(expected, rel=0.02)


def test_the_slower_follower_lowers_the_corner():
    passives = nominal_passives()
    fast = ideal_coa(1, gain=3000.0, pole=700.0, second_pole=30e6)
    slow = replace(fast, pole=140.0)
    corners = {}
    for name, (coa_a, coa_b) in {"a slow": (slow, replace(fast, sign=-1)),
                                  "b slow": (fast, replace(slow, sign=-1)),
                                  "both fast": (fast, replace(fast, sign=-1))}.items():
        gain = model.response(coa_a, coa_b, passives, NONE, FREQUENCY)
        corners[name] = corner_frequency(FREQUENCY, np.abs(gain))
    assert corners["a slow"] < corners["both fast"]
    assert corners["b slow"] < corners["both fast"]


# Noise


def test_coa_b_noise_counts_four_times_coa_a_noise():
    passives = nominal_passives(source_resistance=1e12, source_capacitance=0.0)
    loud = model.Noise(white=1e-12, corner=0.0)
    frequency = np.logspace(2, 4, 21)
    for loud_a, loud_b, expected in ((loud, QUIET, 1e-12), (QUIET, loud, 4e-12)):
        parts = model.noise_sources(ideal_coa(1, noise=loud_a), ideal_coa(-1, noise=loud_b),
                                    passives, NONE, frequency)
        total = sum(parts.values())
        assert np.sqrt(total) == pytest.approx(np.full(frequency.size, expected), rel=1e-3)


def test_series_noise_of_coa_a_flows_through_the_source_resistor():
    passives = nominal_passives(source_capacitance=0.0)
    coa_a = ideal_coa(1, gain=1e5, input_resistance=100.0,
                      voltage_noise=model.Noise(white=10e-9, corner=0.0))
    frequency = np.logspace(2, 4, 21)
    parts = model.noise_sources(coa_a, ideal_coa(-1, gain=1e5, input_resistance=100.0),
                                passives, NONE, frequency)
    assert np.sqrt(parts["coa_a_voltage"]) == pytest.approx(np.full(frequency.size, 1e-12), rel=1e-3)


def test_integrated_white_noise():
    frequency = np.logspace(2, 7, 101)
    power = np.full(frequency.size, (10e-12) ** 2)
    expected = 10e-12 * math.sqrt(2e6 - 1e3)
    assert model.integrated_noise(frequency, power) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_refuses_a_short_density():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError, match="not the band"):
        model.integrated_noise(frequency, np.ones(frequency.size))


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(2, 7, 101)
    density = np.sqrt(model.Noise(white=4e-12, corner=80e3).power(frequency))
    fitted = blocks.fit_noise(frequency, density)
    assert fitted.white == pytest.approx(4e-12, rel=1e-3)
    assert fitted.corner == pytest.approx(80e3, rel=1e-3)


def test_noise_fit_refuses_a_density_outside_the_band():
    frequency = np.logspace(7, 8, 11)
    with pytest.raises(MeasureError, match="fewer than four"):
        blocks.fit_noise(frequency, np.ones(frequency.size))


# Offset


def test_offsets_reach_the_load_as_the_equations_say():
    passives = nominal_passives()
    coa_a = ideal_coa(1, offset=1e-6)
    coa_b = ideal_coa(-1, offset=0.5e-6)
    assert model.output_offset(coa_a, coa_b, passives, NONE) == pytest.approx(4.5e-6, rel=1e-3)
    coa_a = ideal_coa(1, input_error=10e-3)
    assert model.output_offset(coa_a, ideal_coa(-1), passives, NONE) == pytest.approx(-1e-6,
                                                                                      rel=1e-3)


# Parameters from block runs


def block_runs(folder, coa, gain, pole, second_pole, input_resistance, fed_back_admittance,
               free_admittance, sign, extra=None):
    """Write the three runs of one COA as its closed loop would give them."""
    s = 2j * math.pi * FREQUENCY
    unit = sign * gain / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * second_pole)))
    fed_back_gain = -4 * unit if coa == "a" else unit
    free_gain = unit if coa == "a" else -4 * unit
    ra = 3e7
    node_a = -ra / (1 + s / (2 * math.pi * pole))
    zeros = np.zeros(FREQUENCY.size, dtype=complex)

    # inject into the input, then drive the fed-back output, then the free one
    loop = 1 - fed_back_gain + fed_back_admittance * input_resistance
    e1 = 1 / loop
    e2 = -fed_back_admittance / loop
    runs = {
        "input": (e1, e1 - 1, free_gain * e1, input_resistance * e1, input_resistance * e1),
        "feedback": (e2, e2, zeros, input_resistance * e2, input_resistance * e2 + 1),
        "output": (zeros, zeros, -free_admittance + zeros, zeros, zeros),
    }
    names = blocks.COAS[coa]
    for run, (e, fed_back, free, v_in, v_fed_back) in runs.items():
        columns = {
            f"i(vmeter_{coa})": e, f"i(vfeed_{coa})": fed_back, f"i(voutput_{coa})": free,
            f"v({names['input']})": v_in, f"v({names['feedback_net']})": v_fed_back,
            "node_a": node_a * e}
        if run == "input" and extra:
            columns |= extra(v_in)
        write_table(folder / f"{coa}_{run}.txt", FREQUENCY, columns)
    density = np.sqrt(model.Noise(white=5e-12, corner=50e3).power(FREQUENCY))
    write_table(folder / f"{coa}_noise.txt", FREQUENCY, {"inoise_spectrum": density})
    density = np.sqrt(model.Noise(white=40e-9, corner=20e3).power(FREQUENCY))
    write_table(folder / f"{coa}_voltage_noise.txt", FREQUENCY, {"onoise_spectrum": density})


def write_rest(folder, text="offset_a = 1e-8\noffset_b = -2e-8\nlevel_a = 1e-4\nlevel_b = -1e-4\n"):
    (folder / "rest.txt").write_text(text)


@pytest.mark.parametrize("coa, sign", [("a", 1), ("b", -1)])
def test_block_runs_give_back_the_coa(tmp_path, coa, sign):
    block_runs(tmp_path, coa, gain=3000.0, pole=700.0, second_pole=25e6, input_resistance=800.0,
               fed_back_admittance=3e-8 + 2j * math.pi * FREQUENCY * 0.1e-12,
               free_admittance=6e-9 + 2j * math.pi * FREQUENCY * 0.2e-12, sign=sign)
    write_rest(tmp_path)
    measured = blocks.read_coa(tmp_path, coa)
    assert measured.gain == pytest.approx(3000.0, rel=1e-3)
    assert measured.pole == pytest.approx(700.0, rel=0.02)
    assert measured.second_pole == pytest.approx(25e6, rel=0.05)
    assert measured.ratio == pytest.approx(4.0, rel=1e-6)
    assert measured.sign == sign
    assert measured.input_resistance == pytest.approx(800.0, rel=1e-6)
    fed_back, free = ((measured.o4_admittance, measured.o1_admittance) if coa == "a"
                      else (measured.o1_admittance, measured.o4_admittance))
    assert fed_back[0] == pytest.approx(3e-8, rel=1e-3)
    assert fed_back[1] == pytest.approx(0.1e-12, rel=1e-3)
    assert free[0] == pytest.approx(6e-9, rel=1e-3)
    assert measured.transresistance == pytest.approx(3e7, rel=1e-3)
    assert measured.noise.corner == pytest.approx(50e3, rel=1e-3)
    assert measured.voltage_noise.white == pytest.approx(40e-9, rel=1e-3)
    assert measured.offset == (1e-8 if coa == "a" else -2e-8)


def test_block_runs_give_back_the_coupling(tmp_path):
    voltage, current = 0.12 - 0.03j, 2e-6 + 1e-6j
    s = 2j * math.pi * FREQUENCY
    unit_b = -5000.0 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 20e6)))

    # answer COA B's open input with the coupling of the equations
    def coupled(v_in):
        drive = current * v_in
        b_current = unit_b * drive / (1 - unit_b)
        return {"i(vmeter_b)": b_current, "v(inb)": voltage * v_in + 4000.0 * b_current,
                "i(voutput_b)": -4 * unit_b * (b_current + drive)}

    block_runs(tmp_path, "b", gain=5000.0, pole=1e3, second_pole=20e6, input_resistance=4000.0,
               fed_back_admittance=np.zeros(FREQUENCY.size, dtype=complex),
               free_admittance=np.zeros(FREQUENCY.size, dtype=complex), sign=-1)
    block_runs(tmp_path, "a", gain=3000.0, pole=700.0, second_pole=25e6, input_resistance=800.0,
               fed_back_admittance=3e-8 + 0j, free_admittance=6e-9 + 0j, sign=1, extra=coupled)
    coupling = blocks.read_coupling(tmp_path)
    assert coupling.voltage == pytest.approx(np.full(FREQUENCY.size, voltage), rel=1e-6)
    assert coupling.current == pytest.approx(np.full(FREQUENCY.size, current), rel=1e-6)


def test_a_missing_block_run_fails(tmp_path):
    write_rest(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_coa(tmp_path, "a")


def test_a_garbled_rest_file_fails(tmp_path):
    block_runs(tmp_path, "a", gain=3000.0, pole=700.0, second_pole=25e6, input_resistance=800.0,
               fed_back_admittance=3e-8 + 0j, free_admittance=6e-9 + 0j, sign=1)
    write_rest(tmp_path, "offset_a = 1e-8\nlevel_a 1e-4\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        blocks.read_coa(tmp_path, "a")


def test_a_garbled_block_run_fails(tmp_path):
    block_runs(tmp_path, "a", gain=3000.0, pole=700.0, second_pole=25e6, input_resistance=800.0,
               fed_back_admittance=3e-8 + 0j, free_admittance=6e-9 + 0j, sign=1)
    write_rest(tmp_path)
    path = tmp_path / "a_input.txt"
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        blocks.read_coa(tmp_path, "a")


def test_the_passives_are_read_from_the_filter_netlists():
    passives = blocks.passive_lines()
    assert {"xr1", "xr2", "xc1", "xc2", "xrsource", "xcsource", "xrload"} <= set(passives)
    assert passives["xr2"][1] == "rppd"
    assert all(terminals for terminals, _, _ in passives.values())

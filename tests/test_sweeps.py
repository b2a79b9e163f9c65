"""Tests of the Nitcur amplitude model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial

ROOT = Path(__file__).resolve().parents[1]

# import the package from this checkout
sys.path.insert(0, str(ROOT))
from nitcur import measure, sweeps  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

FREQUENCY = sweeps.TEST_FREQUENCY

# A filter near the design: the ladder, the source and the load of the specification,
# and COAs with round figures near the extracted core's at tt
LADDER = {"C1": 5e-12, "C2": 5e-12, "R1": 20e3, "R2": 10e3,
          "Rsource": 10e3, "Csource": 2e-12, "Rload": 1e3}
GM_A, RA_A, CA_A, RIN_A = 400e-6, 30e6, 7.2e-12, 800.0
GM_B, RA_B, CA_B, RIN_B = 100e-6, 90e6, 1.5e-12, 4.8e3


# Helpers


def make_filter(cubic=0.0):
    """Return a filter whose COA A outputs carry a cubic term of cubic / V^2, in their 1:4 ratio."""
    o4_a = Polynomial([0, -GM_A, 0, -GM_A * cubic])
    coa_a = sweeps.Coa(RA=RA_A, CA=CA_A, polarity=1.0, Rin=RIN_A,
                       o1=-o4_a / 4, o4=o4_a, feedback="o4", span=(-1.0, 1.0))
    coa_b = sweeps.Coa(RA=RA_B, CA=CA_B, polarity=1.0, Rin=RIN_B,
                       o1=Polynomial([0, -GM_B]), o4=Polynomial([0, 4 * GM_B]),
                       feedback="o1", span=(-1.0, 1.0))
    return sweeps.Filter(coa_a=coa_a, coa_b=coa_b, **LADDER)


def ladder(frequency):
    """Return the specification's H(jw) of the ladder at a frequency."""
    g1, g2 = 1 / LADDER["R1"], 1 / LADDER["R2"]
    c1, c2 = LADDER["C1"], LADDER["C2"]
    s = 2j * math.pi * frequency
    return g1 * g2 / (c1 * c2 * s * s + (g1 * c1 + g2 * c1 + g1 * c2) * s + g1 * g2)


def phasor_gain(frequency):
    """Solve the linear filter's node equations at one frequency; return output / input.

    The unknowns are v_in, a of COA A, top, middle, v_inb and a of COA B.
    """
    s = 2j * math.pi * frequency
    g1, g2 = 1 / LADDER["R1"], 1 / LADDER["R2"]
    matrix = np.zeros((6, 6), dtype=complex)
    # input pin: s Cs v_in = i + o4 - v_in / Rs - v_in / Rin
    matrix[0] = [s * LADDER["Csource"] + 1 / LADDER["Rsource"] + 1 / RIN_A, GM_A, 0, 0, 0, 0]
    # node a of coa a: s CA a = v_in / Rin - a / RA
    matrix[1] = [-1 / RIN_A, s * CA_A + 1 / RA_A, 0, 0, 0, 0]
    # top: s C1 top = o1 - (top - middle) g1
    matrix[2] = [0, -GM_A / 4, s * LADDER["C1"] + g1, -g1, 0, 0]
    # middle: s C2 middle = (top - middle) g1 - (middle - v_inb) g2
    matrix[3] = [0, 0, -g1, s * LADDER["C2"] + g1 + g2, -g2, 0]
    # input pin of coa b: (middle - v_inb) g2 + o1 = v_inb / Rin
    matrix[4] = [0, 0, 0, -g2, g2 + 1 / RIN_B, GM_B]
    # node a of coa b: s CA a = v_inb / Rin - a / RA
    matrix[5] = [0, 0, 0, 0, -1 / RIN_B, s * CA_B + 1 / RA_B]
    solution = np.linalg.solve(matrix, np.array([1, 0, 0, 0, 0, 0], dtype=complex))
    return 4 * GM_B * solution[5]


def write_block_run(folder, garble=None, skip=None):
    """Write the files of a block run of the linear filter; garble or skip one by name."""
    drive_a = np.linspace(-160e-6, 160e-6, 321)
    drive_b = np.linspace(-45e-6, 45e-6, 361)
    for coa, drive, gm, ra, swings in (("a", drive_a, GM_A, RA_A, (-1.2, 0, 1.2)),
                                       ("b", drive_b, GM_B, RA_B, (-0.3, 0, 0.3))):
        for swing in swings:
            a = drive / gm
            o4 = -drive if coa == "a" else 4 * drive
            o1 = drive / 4 if coa == "a" else -drive
            write_wrdata(folder / f"transfer_{coa}_{swing}.txt", "i-sweep", drive,
                         a=a, output=np.full_like(a, 1.65 + swing), input=1.65 + 0 * a,
                         error=a / ra, o1=o1, o4=o4)
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    write_wrdata(folder / "ac_a.txt", "frequency", frequency,
                 transresistance=RA_A / (1 + s * RA_A * CA_A),
                 source=1 / LADDER["Rsource"] + s * LADDER["Csource"],
                 load=1 / LADDER["Rload"] + 0 * s, c1=s * LADDER["C1"], c2=s * LADDER["C2"],
                 r1=1 / LADDER["R1"] + 0 * s, r2=1 / LADDER["R2"] + 0 * s)
    write_wrdata(folder / "ac_b.txt", "frequency", frequency,
                 transresistance=RA_B / (1 + s * RA_B * CA_B))
    if skip:
        (folder / skip).unlink()
    if garble:
        path = folder / garble
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e-0", "x-0", 1)
        path.write_text("\n".join(lines) + "\n")


# Known answers


def test_linear_filter_gives_no_hd3_and_the_phasor_gain():
    print("integrating the linear filter at 200 uA p-p")
    (hd3, gain), = sweeps.distortion(make_filter(), [200e-6])
    expected = abs(phasor_gain(FREQUENCY))
    print(f"hd3 {hd3:.1f} dBc, gain {gain:.6f} against {expected:.6f}")
    assert hd3 < -120
    assert gain == pytest.approx(expected, rel=1e-4)
    assert gain == pytest.approx(abs(ladder(FREQUENCY)), rel=0.01)


def test_cubic_inside_loop_a_gives_hd3_over_the_loop_gain():
    cubic, amplitude = 0.2, 200e-6
    peak = amplitude / 2
    print(f"integrating a cubic of {cubic} / V^2 in the outputs of COA A")
    (hd3, _), = sweeps.distortion(make_filter(cubic), [amplitude])

    # The cubic injects c I^3 / (4 gm^2) at 3f, which loop A divides by 1 + T(3f) and
    # the ladder passes at its own gain there.
    loop = GM_A * RA_A / (1 + 2j * math.pi * 3 * FREQUENCY * RA_A * CA_A)
    injected = cubic * peak ** 2 / (4 * GM_A ** 2)
    ratio = abs(ladder(3 * FREQUENCY) / ladder(FREQUENCY))
    expected = 20 * math.log10(injected * ratio / abs(1 + loop))
    print(f"hd3 {hd3:.2f} dBc against {expected:.2f} dBc")
    assert hd3 == pytest.approx(expected, abs=1.0)


def test_cubic_in_the_loop_output_alone_is_not_suppressed():
    cubic, amplitude = 0.2, 200e-6
    filter_model = make_filter(cubic)
    filter_model.coa_a.o1 = Polynomial([0, GM_A / 4])
    print("integrating a cubic in o4 of COA A with a linear o1")
    (hd3, _), = sweeps.distortion(filter_model, [amplitude])

    # node a carries the inverse cubic, which o1 passes on whole
    peak = amplitude / 2
    ratio = abs(ladder(3 * FREQUENCY) / ladder(FREQUENCY))
    expected = 20 * math.log10(cubic * (peak / GM_A) ** 2 / 4 * ratio)
    print(f"hd3 {hd3:.2f} dBc against {expected:.2f} dBc")
    assert hd3 == pytest.approx(expected, abs=1.0)


def test_surface_is_exact_on_a_quadratic_in_the_swing():
    curves = [Polynomial([swing * swing, 1.0]) for swing in (-1.0, 0.0, 0.5)]
    surface = sweeps.Surface([-1.0, 0.0, 0.5], curves)
    assert surface(0.2, 0.3) == pytest.approx(0.2 + 0.09)
    assert surface(-0.1, -0.7) == pytest.approx(-0.1 + 0.49)


# Block runs


def test_block_run_of_the_linear_filter_gives_its_parameters(tmp_path):
    write_block_run(tmp_path)
    print("reading a written block run")
    filter_model = sweeps.filter_from_run(sweeps.read_records(tmp_path))
    assert filter_model.coa_a.RA == pytest.approx(RA_A, rel=1e-5)
    assert filter_model.coa_a.CA == pytest.approx(CA_A, rel=1e-4)
    assert filter_model.coa_b.CA == pytest.approx(CA_B, rel=1e-4)
    assert filter_model.coa_a.K == pytest.approx(GM_A * RA_A, rel=1e-4)
    assert filter_model.coa_b.K == pytest.approx(GM_B * RA_B, rel=1e-4)
    assert filter_model.R1 == pytest.approx(LADDER["R1"], rel=1e-6)
    assert filter_model.Csource == pytest.approx(LADDER["Csource"], rel=1e-6)
    assert filter_model.coa_a.free(0.1, 0.6) == pytest.approx(GM_A / 4 * 0.1, rel=1e-6)


@pytest.mark.parametrize("skip", ["transfer_a_0.txt", "transfer_b_0.3.txt", "ac_b.txt"])
def test_missing_block_run_file_fails(tmp_path, skip):
    write_block_run(tmp_path, skip=skip)
    with pytest.raises((sweeps.SweepError, measure.MeasureError)):
        sweeps.filter_from_run(sweeps.read_records(tmp_path))


@pytest.mark.parametrize("garble", ["transfer_a_0.txt", "ac_a.txt"])
def test_garbled_block_run_file_fails(tmp_path, garble):
    write_block_run(tmp_path, garble=garble)
    with pytest.raises(measure.MeasureError, match="not a number"):
        sweeps.read_records(tmp_path)


def test_curve_that_the_fit_cannot_follow_fails():
    x = np.linspace(-1, 1, 201)
    with pytest.raises(sweeps.SweepError, match="misses"):
        sweeps.fit(x, np.sign(x), "step")


def test_model_that_leaves_the_swept_range_fails():
    filter_model = make_filter()
    filter_model.coa_a.span = (-0.01, 0.01)
    with pytest.raises(sweeps.SweepError, match="left its swept range"):
        sweeps.distortion(filter_model, [200e-6])


def test_missing_ladder_device_fails():
    netlist = "xc1 top vss cap_cmim w=1u l=1u\nxr1 top middle vss rppd w=1u l=1u\n"
    with pytest.raises(sweeps.SweepError, match="xc2, xr2"):
        sweeps.ladder_devices(netlist)

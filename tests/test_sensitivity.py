"""Tests of the Nitcur mismatch sensitivity bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# import the package from this checkout
sys.path.insert(0, str(ROOT))
from nitcur import sensitivity  # noqa: E402
from nitcur.measure import MeasureError  # noqa: E402
from nitcur.sensitivity import Contribution  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The mirror's devices: 10 um by 2 um NMOS, whose threshold sigma is 7 mV um over sqrt(20 um2)
MIRROR_THRESHOLD_SIGMA = 7e-3 / math.sqrt(20)
MIRROR_MOBILITY_SIGMA = 0.005 / math.sqrt(20)


# Mirror of known answer


def write_kit_setup(folder):
    """Write the kit's device libraries into the folder's .spiceinit; return a deck header."""
    osdi = [f"osdi {KIT / 'osdi' / name}"
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")
    return "\n".join([f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt",
                      f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
                      ".option num_threads=1 method=gear reltol=1e-4", ".temp 27"])


@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    """Return the mirror's contributions, nominal gain and the output device's gm and current."""
    folder = tmp_path_factory.mktemp("mirror")
    header = write_kit_setup(folder)
    body = (CASES / "mirror.sp").read_text()
    rows, _, gain = sensitivity.simulate(folder, header, "", body, "")

    # take gm and the current of the output device at the same point
    deck = (f"* Mirror gm\n{header}\n{body}\n.control\nset numdgt=10\nop\n"
            "print @n.xoutput.nsg13_hv_nmos[gm] @n.xoutput.nsg13_hv_nmos[ids] > gm.txt\n"
            ".endc\n.end\n")
    (folder / "gm.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "gm.sp"], cwd=folder, check=True, capture_output=True,
                   timeout=60)
    values = [float(line.split("=")[1]) for line in (folder / "gm.txt").read_text().splitlines()
              if "=" in line]
    return rows, gain, values[0], values[1]


def term_of(rows, device, term):
    """Return the one contribution of a device's term."""
    found = [row for row in rows if row.group == (device,) and row.term == term]
    assert len(found) == 1
    return found[0]


def test_mirror_thresholds_move_the_output_by_gm_with_opposite_signs(mirror):
    rows, _, gm, _ = mirror
    # The output sinks its current from vload, so a higher threshold there raises i(vload).
    assert term_of(rows, "output", "threshold").offset == pytest.approx(
        gm * MIRROR_THRESHOLD_SIGMA, rel=0.02)
    assert term_of(rows, "diode", "threshold").offset == pytest.approx(
        -gm * MIRROR_THRESHOLD_SIGMA, rel=0.02)
    by_term = sensitivity.shares(rows, lambda row: row.term)
    assert by_term["threshold"][0] == pytest.approx(
        gm * MIRROR_THRESHOLD_SIGMA * math.sqrt(2), rel=0.02)


def test_mirror_mobility_moves_the_output_by_its_current_factor(mirror):
    rows, gain, _, current = mirror
    # Velocity saturation keeps the current's share of a mobility step a little below one.
    output = term_of(rows, "output", "mobility")
    diode = term_of(rows, "diode", "mobility")
    assert output.offset == pytest.approx(-current * MIRROR_MOBILITY_SIGMA, rel=0.1)
    assert diode.offset == pytest.approx(current * MIRROR_MOBILITY_SIGMA, rel=0.1)
    assert gain == pytest.approx(-1.0, rel=0.05)
    assert output.gain == pytest.approx(MIRROR_MOBILITY_SIGMA, rel=0.1)
    # width and length errors take the mobility's step, weighed by 3 nm over W and L
    width = term_of(rows, "output", "width")
    length = term_of(rows, "output", "length")
    assert width.offset == pytest.approx(output.offset * (3e-9 / 10e-6) / MIRROR_MOBILITY_SIGMA)
    assert length.offset == pytest.approx(output.offset * (3e-9 / 2e-6) / MIRROR_MOBILITY_SIGMA)


def test_kit_sigmas_scale_with_area_and_draw_width_once():
    kit = sensitivity.Kit.load(KIT / "models")
    nmos = kit.mos_sigmas("sg13g2_hv_nmos_psp", 10e-6, 2e-6, 1)
    pmos = kit.mos_sigmas("sg13g2_hv_pmos_psp", 40e-6, 2e-6, 1)
    assert nmos["threshold"] == pytest.approx(MIRROR_THRESHOLD_SIGMA)
    assert pmos["threshold"] == pytest.approx(4.5e-3 / math.sqrt(80))
    assert pmos["mobility"] == pytest.approx(0.004 / math.sqrt(80))
    assert pmos["width"] == pytest.approx(3e-9 / 40e-6)
    assert kit.capacitor == pytest.approx(0.01)
    with pytest.raises(MeasureError, match="the kit gives no"):
        kit.mos_sigmas("sg13g2_hv_other_psp", 10e-6, 2e-6, 1)


# Sums

# Two groups, three devices: the sums are 5, 12 and 13 uA, and 0.3, 0.4 and 0.5 %
TABLE = [
    Contribution("n.x.xa.m", ("coa_a", "out", "o4"), "threshold", 3e-6, 0.003),
    Contribution("n.x.xb.m", ("coa_b", "tr", "inn"), "threshold", -12e-6, 0.0),
    Contribution("n.x.xa.m", ("coa_a", "out", "o4"), "mobility", -4e-6, -0.004),
]


@pytest.mark.parametrize("order", [1, -1])
def test_root_sum_and_group_shares_in_either_order(order):
    rows = TABLE[::order]
    assert sensitivity.root_sum(row.offset for row in rows) == pytest.approx(13e-6)
    groups = sensitivity.shares(rows, lambda row: row.group)
    assert list(groups) == [("coa_b", "tr", "inn"), ("coa_a", "out", "o4")]
    assert groups[("coa_a", "out", "o4")] == pytest.approx((5e-6, 0.005))
    assert groups[("coa_b", "tr", "inn")] == pytest.approx((12e-6, 0.0))
    figures, notes = sensitivity.report(rows, 1e-7, 1.0)
    assert figures["offset_sigma_ua"] == pytest.approx(13.0)
    assert figures["gain_sigma_pct"] == pytest.approx(0.5)
    assert figures["offset_ua"] == pytest.approx(0.1)
    assert notes.index("by group") < next(
        k for k, note in enumerate(notes) if note.startswith("coa_b tr inn"))


def test_contributions_weigh_each_step_by_its_sigma():
    steps = [sensitivity.Step("n.x.xa.m", ("a",), "delvto", 0.0, 1e-3, {"threshold": 2.0}),
             sensitivity.Step("n.x.xb.m", ("b",), "factuo", 1.0, 1.01, {"mobility": 0.5,
                                                                          "width": 0.1})]
    # nominal 1 uA and gain 1; the first step adds 0.1 uA, the second lifts the gain by 1 %
    outputs = [(1e-6, 21e-6), (1.1e-6, 21.1e-6), (1e-6, 21.2e-6), (1e-6, 21e-6)]
    rows, rest, gain = sensitivity.contributions(steps, outputs)
    assert (rest, gain) == pytest.approx((1e-6, 1.0))
    assert [row.term for row in rows] == ["threshold", "mobility", "width"]
    assert [row.offset for row in rows] == pytest.approx([0.2e-6, 0.0, 0.0], abs=1e-15)
    assert [row.gain for row in rows] == pytest.approx([0.0, 0.005, 0.001], abs=1e-9)


def test_contributions_refuse_a_nominal_point_that_moved():
    steps = [sensitivity.Step("n.x.xa.m", ("a",), "delvto", 0.0, 1e-3, {"threshold": 2.0})]
    outputs = [(1e-6, 21e-6), (1.1e-6, 21.1e-6), (1.5e-6, 21.5e-6)]
    with pytest.raises(MeasureError, match="was not put back"):
        sensitivity.contributions(steps, outputs)


# Simulator records


def test_steps_are_read_in_order(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("step 0\n 1e-5 1e-6\n 3e-5 2.1e-5\nstep 1\n 1e-5 2e-6\n 3e-5 2.3e-5\n")
    points = sensitivity.read_steps(path, 2, 1e-5)
    assert [value for point in points for value in point] == pytest.approx(
        [1e-6, 21e-6, 2e-6, 23e-6])


@pytest.mark.parametrize("name, count, message", [
    ("garbled_steps.txt", 2, "'0.0000000000e+00 -7.86x8324707e-08' is not two numbers"),
    ("failed_step.txt", 3, "no output for step 1 of 3"),
    ("short_sweep.txt", 1, "the sweep holds input currents [0.0], not [0.0, 2e-05]"),
    ("failed_step.txt", 2, "3 steps where 2 were run"),
    ("absent_steps.txt", 1, "no such file"),
])
def test_a_missing_or_garbled_record_fails_clearly(name, count, message, tmp_path):
    path = CASES / name
    if name == "failed_step.txt" and count == 2:
        # the same record, with its failed step mended
        text = path.read_text().replace("step 1\nstep 2", "step 1\n 0 1e-6\n 2e-5 2.1e-5\nstep 2")
        path = tmp_path / name
        path.write_text(text)
    with pytest.raises(MeasureError) as error:
        sensitivity.read_steps(path, count, 0.0)
    assert message in str(error.value) and str(path) in str(error.value)


def test_a_failed_run_stops_the_bench(tmp_path, capsys):
    # a deck whose output source is missing: ngspice cannot sweep, and the bench says so
    header = write_kit_setup(tmp_path)
    body = (CASES / "mirror.sp").read_text().replace("vload drain 0 dc 1.65", "rload drain 0 1k")
    with pytest.raises(MeasureError, match="ngspice failed on steps.sp"):
        sensitivity.simulate(tmp_path, header, "", body, "")
    assert "sensitivity: running the operating point" in capsys.readouterr().out


# Groups

SCHEMATIC = """* core of two halves
.subckt nitcur_core vdd vss in out
xleft vdd vss in left_mid half
xright vdd vss out right_mid half
.ends nitcur_core
.subckt half vdd vss port mid
xinp_sink port bias vss vss sg13_hv_nmos w=4u l=1u
xinp_mirror mid mid vdd vdd sg13_hv_pmos w={2*2u} l=1u $ a comment
xo4_unit port mid vdd vdd sg13_hv_pmos w=4u l=1u
xload mid vss vss rppd w=1u l=10u
.ends half
"""

# Flat, fingers apart, left_mid lost, resistors in pieces, a dummy and a stray device
EXTRACTED = """* nitcur_core, extracted
.subckt nitcur_core vdd vss in out
X0 in xleft_bias vss vss sg13_hv_nmos w=2u l=1u
X1 vss xleft_bias in vss sg13_hv_nmos w=2u l=1u
X2 net_1 net_1 vdd vdd sg13_hv_pmos w=4u l=1u
X3 out right_mid vdd vdd sg13_hv_pmos w=4u l=1u
X4 net_2 net_3 vss rppd l=5u w=1u
X5 right_mid net_4 vss rppd l=5u w=1u
X6 vss vss vss vss sg13_hv_nmos w=2u l=1u
X7 in out vdd vdd sg13_hv_pmos w=4u l=1u
C0 in vss 1f
.ends nitcur_core
xcore vdd vss in out nitcur_core
xrsource in mixer vss rppd w=1u l=38u
"""


@pytest.mark.parametrize("device, label", [
    ("n.xcore.x0.nsg13_hv_nmos", ("left", "inp")),
    ("n.xcore.x1.nsg13_hv_nmos", ("left", "inp")),
    ("n.xcore.x2.nsg13_hv_pmos", ("left", "inp")),
    ("n.xcore.x3.nsg13_hv_pmos", ("right", "o4")),
    ("n.xcore.x4.nr1", ("ungrouped",)),
    ("n.xcore.x5.nr1", ("right", "load")),
    ("n.xcore.x7.nsg13_hv_pmos", ("ungrouped",)),
    ("n.xrsource.nr1", ("rsource",)),
])
def test_extracted_devices_take_the_group_of_their_schematic_match(device, label):
    grouper = sensitivity.Grouper(EXTRACTED, SCHEMATIC)
    assert grouper.label(device) == label


def test_schematic_devices_take_their_place_in_the_hierarchy():
    deck = SCHEMATIC + "xcore vdd vss in out nitcur_core\n"
    grouper = sensitivity.Grouper(deck, SCHEMATIC)
    assert grouper.label("n.xcore.xright.xo4_unit.nsg13_hv_pmos") == ("right", "o4")
    assert grouper.leaf("n.xcore.xleft.xinp_sink.nsg13_hv_nmos").nets == (
        "in", "xcore.xleft.bias", "vss", "vss")


def test_a_mos_on_one_net_is_a_dummy():
    grouper = sensitivity.Grouper(EXTRACTED, SCHEMATIC)
    assert grouper.is_dummy("n.xcore.x6.nsg13_hv_nmos")
    assert not grouper.is_dummy("n.xcore.x2.nsg13_hv_pmos")

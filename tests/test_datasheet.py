"""Tests of the Nitcur datasheet generator"""

import csv
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# import the package from this checkout
sys.path.insert(0, str(ROOT))
from nitcur import datasheet  # noqa: E402
from test_measure import write_wrdata as write_ngspice_table  # noqa: E402

SAMPLES_SEED = 5
GRID = np.logspace(3, 8, 5 * 20 + 1)

# Each corner's position among three values, with tt in the middle, in both orders
RISING = {"slow_cold": 1.0, "tt": 2.0, "fast_hot": 3.0}
FALLING = {"slow_cold": 3.0, "tt": 2.0, "fast_hot": 1.0}

README = """# Nitcur

Some text before the results.

{start}
old table
{end}

Some text after the results.
"""


# Synthetic sign-off folders


def corner_value(index, corner):
    """Return a figure whose order over the corners alternates from one figure to the next."""
    order = RISING if index % 2 == 0 else FALLING
    return 10.0 * (index + 1) + order[corner]


def write_log(folder, figures, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{figure} = {value:.10e}" for figure, value in figures.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_wrdata(path, **vectors):
    """Write vectors against GRID as ngspice wrdata does."""
    write_ngspice_table(path, "frequency", GRID, **vectors)


def biquad(frequency):
    s = 2j * np.pi * frequency
    g1, g2, c = 1 / 20e3, 1 / 10e3, 5e-12
    return g1 * g2 / (c * c * s * s + (g1 * c + g2 * c + g1 * c) * s + g1 * g2)


def configuration_of(path, folder):
    """Return the configuration with its rows and corners, without its sign-off report."""
    settings = datasheet.load_toml(path)
    included = datasheet.load_toml(ROOT / settings["include"])
    rows = included.get("spec", []) + settings.get("spec", [])
    corners = [corner["name"] for corner in included["corner"]]
    return datasheet.Configuration(path.stem, path, folder / path.stem, rows, corners,
                                   bool(settings["library"].get("layout")))


def write_values(configuration):
    """Write values.csv and report.json for the configuration's rows."""
    values, items, notes = [], [], []
    for index, row in enumerate(configuration.rows):
        corners = row.get("corners", configuration.corners)
        if "samples" in row:
            places = [(f"tt, {row['statistic']} of {row['samples']} samples", "tt")]
        elif "at" in row:
            places = [(f"{corner} temp={temperature}", corner)
                      for corner in corners for temperature in row["at"]["temp"]]
        else:
            places = [(corner, corner) for corner in corners]
        for where, corner in places:
            values.append([row["name"], where, corner_value(index, corner), row.get("unit", ""),
                           "configured" if configuration.layout else "schematic"])
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, missed: 1 (at most 0.5) at tt")
        elif index == 0:
            items.append({"name": row["name"], "status": "fail", "text": "", "pending": "reason"})
        else:
            items.append({"name": row["name"], "status": "pass", "text": ""})

    # write the values and the report
    spec = configuration.folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    with open(spec / "values.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows(values)
    checks = {"spec": {"status": "open", "items": items, "notes": notes, "figures": {}},
              "lvs": {"status": "pass", "items": [], "notes": [], "figures": {
                  "nitcur_core.area_um2": {"value": 106419.0, "recorded": True, "scale": None},
                  "nitcur_core.wiring_fF": {"value": 3594.0, "recorded": False, "scale": None}}}}
    report = {"name": configuration.name, "verdict": "OPEN", "figures": {}, "checks": checks}
    (configuration.folder / "report.json").write_text(json.dumps(report))


def write_benches(configuration):
    """Write the run folders that the other figures and the plots read."""
    benches = {}
    for index, extra in enumerate(datasheet.EXTRAS):
        name, figure = extra.figure.split(":")
        bench, quantity = figure.split(".")
        if name == configuration.name and not extra.statistic and quantity not in datasheet.SIZES:
            benches.setdefault(bench, {})[quantity] = index
    filter_configuration = configuration.name == datasheet.FILTER
    if filter_configuration:
        for name in datasheet.MODEL_SOURCES:
            benches["model"].setdefault(name, len(benches["model"]))

    # write every figure of a bench at each of its corners
    for bench, names in benches.items():
        for corner in configuration.bench_corners(bench):
            folder = configuration.folder / "spec" / bench / corner
            write_log(folder, {name: corner_value(index, corner) for name, index in names.items()},
                      "command.log" if bench == "model" else "run.log")
    if not filter_configuration:
        return

    # write the model's wrdata files
    gain = biquad(GRID)
    for corner in configuration.bench_corners("model"):
        folder = configuration.folder / "spec" / "model" / corner
        write_wrdata(folder / "filter_ac.txt", gain=gain * 0.99, input=np.full(GRID.size, 50 + 1j))
        write_wrdata(folder / "model_ac.txt", model=gain * 0.995, ideal=gain)
        density = np.full(GRID.size, 1e-12)
        write_wrdata(folder / "noise.txt", filter=density * 5, model=density * 4.8,
                     coa_a=density * 3, coa_b=density * 2, passives=density * 3)

    # write the offset samples
    generator = np.random.default_rng(SAMPLES_SEED)
    count = next(row["samples"] for row in configuration.rows
                 if row["figure"] == "offset.offset_ua")
    for sample in range(1, count + 1):
        write_log(configuration.folder / "spec" / "offset" / f"tt_sample_{sample}",
                  {"offset_ua": generator.normal(0, 2), "dc_gain": generator.normal(1, 0.01)})


@pytest.fixture
def project(tmp_path):
    """Write a synthetic sign-off folder, a README and the images that the datasheet shows."""
    signoff = tmp_path / "signoff"
    print(f"writing a synthetic sign-off folder in {signoff}")
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        configuration = configuration_of(path, signoff)
        write_values(configuration)
        write_benches(configuration)
    (tmp_path / "README.md").write_text(
        README.format(start=datasheet.README_START, end=datasheet.README_END))
    for image in datasheet.SHOWN:
        (tmp_path / image).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / image).write_bytes(b"")
    return tmp_path


def run_main(project, capsys):
    """Run the generator on the synthetic project; return (exit code, stdout, stderr)."""
    code = datasheet.main([
        "--signoff", str(project / "signoff"),
        "--characteristics", str(project / "doc" / "characteristics.rst"),
        "--readme", str(project / "README.md"),
        "--images", str(project)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def readme_rows(project):
    """Return the README's results table as {figure: cells}."""
    lines = (project / "README.md").read_text().splitlines()
    start, end = lines.index(datasheet.README_START), lines.index(datasheet.README_END)
    rows = [line for line in lines[start:end] if line.startswith("| ")][1:]
    cells = [[cell.strip() for cell in row.strip("|").split(" | ")] for row in rows]
    return {row[0]: row for row in cells}


def rst_rows(project):
    """Return the characteristics table as {figure: cells}."""
    rows, current = [], None
    for line in (project / "doc" / "characteristics.rst").read_text().splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - "):
            current.append(line[7:])
    return {row[0]: row for row in rows[1:]}


# Figure lines


def test_figures_of_an_ngspice_log(tmp_path):
    shutil.copy(CASES / "offset_run_log.txt", tmp_path / "run.log")
    figures = datasheet.read_figures(tmp_path)
    assert figures["offset_ua"] == pytest.approx(1.165737)
    assert figures["dc_gain"] == pytest.approx(1.00782065)
    assert figures["rest"] == pytest.approx(1.165737e-6)
    assert "TEMP" not in figures


@pytest.mark.parametrize("line", [
    "offset_ua = 1.2.3",
    "offset_ua = nan",
    "offset_ua = 1.0 uA",
    "offset_ua =",
])
def test_garbled_line_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"dc_gain = 1.0\n{line}\n")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_figures(tmp_path)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    (tmp_path / "run.log").write_text("dc_gain = 1.0\n")
    (tmp_path / "post.log").write_text("dc_gain = 1.1\n")
    with pytest.raises(datasheet.DatasheetError, match="printed twice"):
        datasheet.read_figures(tmp_path)


def test_missing_folder_and_logs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        datasheet.read_figures(tmp_path / "absent")
    with pytest.raises(datasheet.DatasheetError, match="none of run.log"):
        datasheet.read_figures(tmp_path)


# Table lines


@pytest.mark.parametrize("values", [RISING, FALLING])
def test_line_picks_least_typical_and_greatest(values):
    cells = datasheet.Line("gain", "dB", values, "model", "run").cells()
    assert cells[3:6] == ["1", "2", "3"]


def test_line_at_typical_only():
    cells = datasheet.Line("current", "mA", {"tt": 0.683}, "schematic", "run").cells()
    assert cells[3:6] == ["tt only", "0.683", "tt only"]


def test_line_without_typical_fails():
    with pytest.raises(datasheet.DatasheetError, match="no figure at tt"):
        datasheet.Line("gain", "dB", {"slow_cold": 1.0}, "model", "run").cells()


# Whole runs


def test_whole_run_writes_both_tables_alike(project, capsys):
    code, out, err = run_main(project, capsys)
    print(out, err)
    assert code == 0, err
    assert "wrote" in out

    # compare the tables figure for figure
    readme, rst = readme_rows(project), rst_rows(project)
    assert readme == rst
    first = (project / "doc" / "characteristics.rst").read_text().splitlines()[0]
    assert first.startswith(".. Generated by make datasheet")
    text = (project / "README.md").read_text()
    assert "old table" not in text
    assert text.startswith("# Nitcur\n\nSome text before")
    assert text.endswith("Some text after the results.\n")

    # check every row of the specification is there
    for path in (ROOT / "signoff").glob("*.limits.toml"):
        for row in datasheet.load_toml(path)["spec"]:
            assert any(figure.startswith(f"{row['name']}: ") for figure in readme), row["name"]

    # check the plots
    for image in datasheet.PLOTS:
        assert (project / image).stat().st_size > 1000, image


@pytest.mark.parametrize("label", ["Loop A phase margin", "Loop A crossover"])
def test_whole_run_picks_corners_in_both_orders(project, capsys, label):
    # These two neighbours of EXTRAS get their values in opposite orders.
    index = next(index for index, extra in enumerate(datasheet.EXTRAS) if extra.label == label)
    values = {corner: corner_value(index, corner) for corner in RISING}
    code, _, err = run_main(project, capsys)
    assert code == 0, err
    cells = readme_rows(project)[label]
    assert [float(cell) for cell in cells[3:6]] == [
        min(values.values()), values["tt"], max(values.values())]


def test_whole_run_names_sources_and_runs(project, capsys):
    code, _, err = run_main(project, capsys)
    assert code == 0, err
    rows = readme_rows(project)
    assert rows["-3 dB corner of the model"][7] == "model"
    assert rows["-3 dB corner at each corner"][7] == "extracted core"
    assert rows["Supply current of COA A, stand-alone copy at rest"][7] == "schematic"
    assert rows["Area of the drawn core"][7] == "drawn core"
    assert rows["Area of the drawn core"][3:6] == ["no corner", "106,419", "no corner"]
    assert rows["Wiring capacitance of the drawn core"][4] == "3,594"
    assert rows["Loop A crossover"][8] == "signoff run signoff/nitcur.toml, bench loop"
    statuses = {cells[6] for cells in rows.values()}
    assert {"met", "missed, pending", "missed (stretch)", "no row"} <= statuses


def test_missing_model_figure_fails(project, capsys):
    log = project / "signoff" / "nitcur" / "spec" / "model" / "fast_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("gain_b_db")) + "\n")
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "no figure gain_b_db" in err and "fast_hot" in err
    assert not (project / "doc" / "characteristics.rst").exists()


def test_missing_model_folder_fails(project, capsys):
    shutil.rmtree(project / "signoff" / "nitcur" / "spec" / "model" / "slow_cold")
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "model/slow_cold: no such run folder" in err


def test_missing_wrdata_file_fails(project, capsys):
    (project / "signoff" / "nitcur" / "spec" / "model" / "tt" / "noise.txt").unlink()
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "noise.txt: no such file" in err
    assert not any((project / image).exists() for image in datasheet.PLOTS)


def test_missing_offset_sample_fails(project, capsys):
    shutil.rmtree(project / "signoff" / "nitcur" / "spec" / "offset" / "tt_sample_7")
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "tt_sample_N, expected 30" in err


def test_garbled_model_figure_fails(project, capsys):
    log = project / "signoff" / "nitcur" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("gain_a_db = ", "gain_a_db = x"))
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "is not 'name = number'" in err


def test_missing_report_fails(project, capsys):
    (project / "signoff" / "nitcur_core" / "report.json").unlink()
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "nitcur_core/report.json: no such file" in err


def test_missing_row_value_fails(project, capsys):
    values = project / "signoff" / "nitcur" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("hd3,")))
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "no value of the row hd3" in err


def test_row_value_given_twice_fails(project, capsys):
    values = project / "signoff" / "nitcur" / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text + next(line for line in text.splitlines(keepends=True)
                                  if line.startswith("offset_sigma,")))
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "two values of offset_sigma" in err


def test_readme_without_markers_fails(project, capsys):
    (project / "README.md").write_text("# Nitcur\n")
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "needs the lines" in err


def test_missing_shown_image_fails(project, capsys):
    (project / "doc" / "hd3_amplitude.png").unlink()
    code, _, err = run_main(project, capsys)
    assert code == 1
    assert "hd3_amplitude.png: no such file" in err

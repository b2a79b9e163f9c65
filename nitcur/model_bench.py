"""Nitcur model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nitcur import blocks, model
from nitcur.bias_loops import inline
from nitcur.measure import MeasureError, corner_frequency, format_figures, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Node a of each COA, in the extracted core and in the schematic
NODE_A = {"xcore.xcoa_a_xcoa_a": "xcore.xcoa_a.xcoa.a",
          "xcore.xcoa_b_xcoa_a": "xcore.xcoa_b.xcoa.a"}

# Stopband frequencies that the datasheet quotes, in Hz
STOPBAND = {"10m": 10e6, "50m": 50e6}

# Frequency of the quoted input impedance, in Hz
INPUT_FREQUENCY = 1e6


def write_deck(folder, name, title, body, header, cells):
    """Write a deck of a header, the cells and a body, and return its path."""
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n{header}\n{cells}\n{body}\n")
    return path


def inline_deck(deck, cells):
    """Return the title and body of a bench deck with the netlist's cells left out."""
    names = {name.lower() for name in
             re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.IGNORECASE | re.MULTILINE)}
    title, _, body = inline(deck, names).partition("\n")
    if "nitcur_coa" in names:
        for extracted, schematic in NODE_A.items():
            body = body.replace(extracted, schematic)
    return title, body


def run_ngspice(folder, deck, records):
    """Run one deck in the folder and fail unless it wrote every record."""
    for record in records:
        (folder / record).unlink(missing_ok=True)
    print(f"model: running {deck.name}", flush=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{deck.stem}.log"
    log.write_text(run.stdout + run.stderr)
    missing = [record for record in records if not (folder / record).exists()]
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, flags=re.IGNORECASE)
              or "timestep too small" in line.lower()]
    if run.returncode != 0 or missing or errors:
        detail = errors[0] if errors else f"missing {', '.join(missing)}" if missing else ""
        raise MeasureError(f"ngspice failed on {deck.name} ({detail}), see {log}")


def simulate(folder, header, cells):
    """Run the block runs, the passive runs and the filter in the folder."""
    title, body = inline_deck(BENCHES / "model_blocks.sp", cells)
    deck = write_deck(folder, "blocks", title, body, header, cells)
    runs = ("input", "feedback", "output", "noise", "voltage_noise")
    run_ngspice(folder, deck, ["rest.txt"] + [f"{coa}_{run}.txt" for coa in blocks.COAS
                                             for run in runs])

    deck = write_deck(folder, "passives", "* Filter passives for the model",
                      blocks.passives_deck(), header, "")
    resistors = [name for name, (_, model_name, _) in blocks.passive_lines().items()
                 if model_name == "rppd"]
    run_ngspice(folder, deck, ["passives.txt"] + [f"{name}_noise.txt" for name in resistors])

    title, body = inline_deck(BENCHES / "model_filter.sp", cells)
    deck = write_deck(folder, "filter", title, body, header, cells)
    run_ngspice(folder, deck, ["filter_ac.txt", "filter_noise.txt"])


def write_table(path, frequency, columns):
    """Write columns in the layout of ngspice's wrdata, complex ones as two columns."""
    names, data = ["frequency"], [frequency]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:>17}" for name in names)]
    lines += [" ".join(f"{value:17.10e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def compare(folder):
    """Take the parameters, run the model and return its figures beside the transistors'."""
    coa_a, coa_b = blocks.read_coa(folder, "a"), blocks.read_coa(folder, "b")
    passives = blocks.read_passives(folder)
    coupling = blocks.read_coupling(folder)

    # run the model at the filter's frequencies
    filter_ac = read_table(folder / "filter_ac.txt", "frequency", complex_vectors=["gain", "input"])
    frequency, gain = filter_ac["frequency"], filter_ac["gain"]
    model_gain, figures = model.figures(coa_a, coa_b, passives, coupling, frequency)
    ideal = model.ideal_response(passives, frequency)
    write_table(folder / "model_ac.txt", frequency, {"model": model_gain, "ideal": ideal})

    # compare the corner and the phase
    corner = corner_frequency(frequency, np.abs(gain))
    figures["filter_f3db_mhz"] = corner / 1e6
    figures["f3db_error_pct"] = 100 * (figures["f3db_mhz"] * 1e6 / corner - 1)
    figures["filter_phase_deg"] = model.phase_at(frequency, gain, corner)
    figures["ideal_phase_deg"] = model.phase_at(
        frequency, ideal, corner_frequency(frequency, np.abs(ideal)))
    for name, at in STOPBAND.items():
        figures[f"stopband_{name}_db"] = model.magnitude_db_at(frequency, gain, at)
        figures[f"model_stopband_{name}_db"] = model.magnitude_db_at(frequency, model_gain, at)

    # take the filter's own input impedance, without the source
    source = 1 / passives.source_resistance + 2j * np.pi * frequency * passives.source_capacitance
    own = 1 / (1 / filter_ac["input"] - source)
    k = int(np.argmin(np.abs(frequency - INPUT_FREQUENCY)))
    figures["zin_1m_ohm"] = abs(own[k])
    figures["model_zin_1m_ohm"] = abs(model.input_impedance(
        coa_a, coa_b, passives, coupling, frequency[k:k + 2])[0])
    figures["coupling_10m_pct"] = 100 * abs(coupling.at(STOPBAND["10m"])[0])

    # compare the output noise, a .noise estimate both
    noise = read_table(folder / "filter_noise.txt", "frequency", real_vectors=["onoise_spectrum"])
    noise_frequency = noise["frequency"]
    figures["filter_noise_na"] = 1e9 * model.integrated_noise(
        noise_frequency, noise["onoise_spectrum"] ** 2)
    parts = model.noise_sources(coa_a, coa_b, passives, coupling, noise_frequency)
    coa_a_part = parts["coa_a"] + parts["coa_a_voltage"]
    coa_b_part = parts["coa_b"] + parts["coa_b_voltage"]
    total = sum(parts.values())
    write_table(folder / "noise.txt", noise_frequency, {
        "filter": noise["onoise_spectrum"], "model": np.sqrt(total),
        "coa_a": np.sqrt(coa_a_part), "coa_b": np.sqrt(coa_b_part),
        "passives": np.sqrt(total - coa_a_part - coa_b_part)})

    # name the COAs' own terms
    for name, coa in (("a", coa_a), ("b", coa_b)):
        figures[f"gain_{name}_db"] = 20 * np.log10(coa.gain)
        figures[f"pole_{name}_hz"] = coa.pole
        figures[f"second_pole_{name}_mhz"] = coa.second_pole / 1e6
        figures[f"ra_{name}_mohm"] = coa.transresistance / 1e6
        figures[f"ca_{name}_pf"] = coa.compensation * 1e12
        figures[f"gm_{name}_us"] = coa.transconductance * 1e6
        figures[f"ratio_{name}"] = coa.ratio
        figures[f"rin_{name}_ohm"] = coa.input_resistance
        figures[f"gin_{name}_ms"] = 1e3 / coa.input_resistance
        figures[f"ro1_{name}_mohm"] = 1e-6 / coa.o1_admittance[0]
        figures[f"ro4_{name}_mohm"] = 1e-6 / coa.o4_admittance[0]
        figures[f"noise_white_{name}_pa"] = coa.noise.white * 1e12
        figures[f"noise_corner_{name}_khz"] = coa.noise.corner / 1e3
        figures[f"noise_voltage_{name}_nv"] = coa.voltage_noise.white * 1e9
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        simulate(folder, header, cells)
        print("model: taking the parameters and running the model", flush=True)
        figures = compare(folder)
        report = format_figures(figures)
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())

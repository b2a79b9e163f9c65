"""Nitcur bias loop gains by Tian's probe"""

import os
import re
import subprocess
import sys
from pathlib import Path

from nitcur import measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_loops.sp"

# Loops of nitcur_bias: the net its amplifier drives, and the MOS whose gate closes it,
# found by its gate and its other terminals so that instance names do not matter
LOOPS = {
    "vcg": {"drive": "vcg", "gate": "vcg", "terminals": {"replica"}},
    "reference": {"drive": "vbn", "gate": "vbn", "terminals": {"ref_source", "vss"}},
}

# Where the loops live: the bias cell in a schematic, or the flat core that Magic
# extracted, whose inner nets of the bias instance carry its name as a prefix
HOSTS = {
    "nitcur_bias": {"prefix": "", "instance": "xfilter.xopen.xcore.xbias."},
    "nitcur_core": {"prefix": "xbias_", "instance": "xfilter.xopen.xcore."},
}

# Nets that keep their names inside the extracted core
CORE_NETS = {"vdd", "vss", "iref", "vcm", "vcg", "vbn", "vbnc", "vbp", "vbpc"}

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class ProbeError(Exception):
    """A netlist in which a loop cannot be broken, or a run that failed."""


def logical_lines(text):
    """Join SPICE continuation lines and return the logical lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def host_of(cells):
    """Return the name of the subcircuit that holds the bias loops in a netlist."""
    names = set(re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.IGNORECASE | re.MULTILINE))
    names = {name.lower() for name in names}
    for host in HOSTS:
        if host in names:
            return host
    raise ProbeError(f"no subcircuit of {', '.join(HOSTS)} in the netlist")


def net_name(net, host):
    """Return a bias net's name as the host subcircuit spells it."""
    return net if net in CORE_NETS else HOSTS[host]["prefix"] + net


def break_loops(cells):
    """Return the cells netlist with a Tian probe in each bias loop, and its host.

    The closing MOS of each loop gets its gate on a new net, NAME_return, and
    vprobe_NAME (from the driven net to NAME_return) and iprobe_NAME (into the
    driven net) are added inside the host subcircuit, both with zero AC
    magnitude. Every finger of the closing MOS moves, since an extracted
    netlist holds each finger as a device of its own.
    """
    host = host_of(cells)
    lines = logical_lines(cells)
    inside = False
    found = {name: 0 for name in LOOPS}
    result = []
    for line in lines:
        fields = line.split()
        lowered = [field.lower() for field in fields]

        # find the host subcircuit
        if lowered[:2] == [".subckt", host]:
            inside = True
        elif inside and lowered[:1] == [".ends"]:
            for name, loop in LOOPS.items():
                drive = net_name(loop["drive"], host)
                result.append(f"vprobe_{name} {drive} {name}_return dc 0 ac 0")
                result.append(f"iprobe_{name} 0 {drive} dc 0 ac 0")
            inside = False

        # move the closing gate
        elif inside and len(fields) > 5 and lowered[5] in MOS_MODELS:
            drain, gate, source = lowered[1:4]
            for name, loop in LOOPS.items():
                terminals = {net_name(net, host) for net in loop["terminals"]}
                if gate == net_name(loop["gate"], host) and terminals <= {drain, source}:
                    fields[2] = f"{name}_return"
                    line = " ".join(fields)
                    found[name] += 1
        result.append(line)

    # check that each loop was broken
    for name, count in found.items():
        if count == 0:
            raise ProbeError(f"loop {name}: no MOS of {host} matches {LOOPS[name]}")
    return "\n".join(result) + "\n", host


def inline(path, skip, seen=None):
    """Return a deck file with its includes expanded and the subcircuits in skip dropped."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return ""
    seen.add(path)
    result, dropping = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        lowered = [field.lower() for field in fields]
        if lowered[:1] == [".include"]:
            result.append(inline(path.parent / fields[1].strip("'\""), skip, seen))
        elif lowered[:1] == [".subckt"] and lowered[1] in skip:
            dropping = True
        elif dropping and lowered[:1] == [".ends"]:
            dropping = False
        elif not dropping:
            result.append(line)
    return "\n".join(result)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # write the probed deck
    print("bias_loops: breaking the vcg and reference loops", flush=True)
    try:
        probed, host = break_loops(cells)
    except ProbeError as error:
        print(f"bias_loops: error: {error}", file=sys.stderr)
        return 1
    names = set(re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.IGNORECASE | re.MULTILINE))
    title, _, body = inline(DECK, {name.lower() for name in names}).partition("\n")
    body = body.replace(HOSTS["nitcur_bias"]["instance"], HOSTS[host]["instance"])
    (folder / "bias_loops.sp").write_text(f"{title}\n{header}\n{probed}\n{body}\n")

    # run the four probe analyses
    print("bias_loops: running ngspice", flush=True)
    records = [folder / f"{name}{run}.txt" for name in LOOPS for run in (1, 2)]
    for record in records:
        record.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "bias_loops.sp"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "bias_loops.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not all(record.exists() for record in records):
        print(f"bias_loops: error: ngspice failed, see {folder / 'bias_loops.log'}",
              file=sys.stderr)
        return 1

    # measure both loops
    try:
        figures = measure.measure_named_loops({
            name: (folder / f"{name}1.txt", folder / f"{name}2.txt") for name in LOOPS})
        report = measure.format_figures(figures)
    except measure.MeasureError as error:
        print(f"bias_loops: error: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())

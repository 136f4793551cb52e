# ============================================================================
# loop_gain.py  helper loop return ratio by Tian's method
# ============================================================================
"""Usage: python3 -m model.loop_gain

A command bench of signoff. It reads $SIGNOFF_NETLIST, splits the gate net of
MPH, writes and runs an ngspice deck in $SIGNOFF_DIR, and prints the figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
CORE_PATH = "xlna.xcore"

# The loop is broken at the gate of MPH (gate on helper_c, channel on vb). The
# drive side, helper_c, is held by the diode MPHD and QH's collector, so it is
# a low impedance, while the MPH gates load it with capacitance alone. Nearly
# all of the signal then goes forward and Cgd of MPH is the only way back,
# which the two injections of Tian's method account for. Parasitic capacitors
# on helper_c stay on the drive side.
DRIVE_NET = "helper_c"
DRAIN_NET = "vb"
SPLIT_NET = "helper_c_split"
PROBE_SOURCE = "vloop_probe"
PROBE_CURRENT = "iloop_probe"

SWEEP = "dec 40 1e4 3e10"


class SplitError(RuntimeError):
    """The netlist holds no MPH device to split, or holds it ambiguously."""


# ---------------------------------------------------------------- netlist text

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _nodes_and_model(tokens):
    """Nodes and model of an instance line: the model is the last token before the parameters."""
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    last = plain[-1]
    return tokens[1:last], tokens[last]


def split_netlist(text):
    """The netlist with MPH's gate split off helper_c and Tian's probe placed across the split.

    Returns the new text, the subcircuit that holds the split, and the number of
    devices moved.
    """
    lines = _logical_lines(text)
    current = None
    hits = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
        elif head == ".ends":
            current = None
        elif head[0] in "xm" and len(tokens) >= 6:
            nodes, model = _nodes_and_model(tokens)
            # Extraction may name either end of the channel the drain.
            channel = (nodes[0].lower(), nodes[2].lower()) if len(nodes) == 4 else ()
            if "pmos" in model.lower() and nodes[1].lower() == DRIVE_NET and DRAIN_NET in channel:
                hits.append((index, current))
    if not hits:
        raise SplitError(f"no PMOS with its gate on {DRIVE_NET} and its channel on {DRAIN_NET}")
    owners = {owner for _, owner in hits}
    if len(owners) != 1 or None in owners:
        raise SplitError(f"the devices to split lie in more than one subcircuit: {sorted(map(str, owners))}")
    owner = owners.pop()

    for index, _ in hits:
        tokens = lines[index].split()
        tokens[2] = SPLIT_NET
        lines[index] = " ".join(tokens)
    probe = [
        f"{PROBE_SOURCE} {DRIVE_NET} {SPLIT_NET} dc 0 ac {{loop_v}}",
        f"{PROBE_CURRENT} 0 {DRIVE_NET} dc 0 ac {{loop_i}}",
    ]
    for index in range(hits[-1][0], len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            lines[index:index] = probe
            break
    return "\n".join(lines) + "\n", owner, len(hits)


def _subcircuits(text):
    """Ports and instances (name, nodes, subcircuit) of every subcircuit."""
    circuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
            circuits[current] = {"ports": [t.lower() for t in tokens[2:] if "=" not in t], "instances": []}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            nodes, model = _nodes_and_model(tokens)
            circuits[current]["instances"].append((head, [n.lower() for n in nodes], model.lower()))
    return circuits


def probe_names(text, owner, top="bw_core", top_path=CORE_PATH):
    """ngspice names of the drive-side node and of the probe source, seen from the deck."""
    circuits = _subcircuits(text)
    if top not in circuits or owner not in circuits:
        raise SplitError(f"{top} or {owner} is not defined in the netlist")
    chain = _find_chain(circuits, top, owner)
    if chain is None:
        raise SplitError(f"{owner} is not instantiated below {top}")

    # A port takes the name of the net it is wired to one level up.
    source = _source_name(top_path, chain)
    node = DRIVE_NET
    for depth in range(len(chain), 0, -1):
        _, nodes, model = chain[depth - 1]
        ports = circuits[model]["ports"]
        if node not in ports or len(nodes) != len(ports):
            inside = ".".join([top_path] + [link[0] for link in chain[:depth]])
            return f"{inside}.{node}", source
        node = nodes[ports.index(node)]
    return f"{top_path}.{node}", source


def _source_name(top_path, chain):
    return "v." + ".".join([top_path] + [link[0] for link in chain]) + f".{PROBE_SOURCE}"


def _find_chain(circuits, start, target):
    if start == target:
        return []
    for instance in circuits[start]["instances"]:
        name, nodes, model = instance
        if model in circuits:
            rest = _find_chain(circuits, model, target)
            if rest is not None:
                return [instance] + rest
    return None


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance.

    ngspice's small-signal npn13G2 gets the thermal feedback wrong: with
    self-heating on, an .ac run gives an output conductance of about -14 uS
    up to the thermal pole near 33 MHz, where .op and .tran agree on +16 uS
    (Nx=1, 0.37 mA, tt). In this loop that turns the low-frequency return
    ratio of Qref's collector node negative, so the loop gain is taken with
    the thermal network off, and the transient bias_loop bench keeps it on.
    """
    lines = _logical_lines(text)
    count = 0
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 3 or tokens[0][0].lower() != "x":
            continue
        _, model = _nodes_and_model(tokens)
        if model.lower().startswith("npn13g2"):
            lines[index] = " ".join(token for token in tokens if not token.lower().startswith("selft=")) + " selft=0"
            count += 1
    return "\n".join(lines) + "\n", count


# ---------------------------------------------------------------- Tian's method

def return_ratio(voltage_run, current_run):
    """Return ratio from the two injections.

    Each run gives (v, i): the drive-side node voltage and the current through the
    probe source from the drive side to the split side. voltage_run has 1 V in
    the probe source, current_run 1 A injected into the drive side.
    """
    a, b = voltage_run[1], voltage_run[0]
    c, d = current_run[1], current_run[0]
    return -1 / (1 - 1 / (2 * (a * d - b * c) + b + c))


# ---------------------------------------------------------------- bench

def deck_text(header, netlist, node, source):
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""beam-wake loop_gain: helper loop return ratio by Tian's method
.include {header}
.include {stdcells}
.include {netlist}
.include {ROOT / 'netlist/bw_passives.spice'}
.include {ROOT / 'netlist/bw_lna.spice'}
.include {ROOT / 'bench/bw_refsrc.spice'}

.param loop_v=1
.param loop_i=0

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {{vdd}}
vdl  vdd_logic 0 dc {{vdd_logic}}
vdlb vdd_logic_buf 0 dc {{vdd_logic}}
vref vdd_ref   0 dc {{vdd}}
xref iref vdd_ref 0 bw_refsrc iset=50u

* ---------------------------------------------------------------- logic, enabled, precharge low
ven  en_in  0 dc {{vdd_logic}}
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
rsrc  rf_in  0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
op
print v({CORE_PATH}.vb) v({node})
ac {SWEEP}
let drive = v({node})
let probe = i({source})
wrdata loop_voltage.dat drive probe
alterparam loop_v=0
alterparam loop_i=1
reset
ac {SWEEP}
let drive = v({node})
let probe = i({source})
wrdata loop_current.dat drive probe
.endc
.end
"""


def figures(folder):
    voltage = measure.read_table(folder / "loop_voltage.dat", ["frequency", "drive", "probe"])
    current = measure.read_table(folder / "loop_current.dat", ["frequency", "drive", "probe"])
    frequency = voltage["frequency"].real
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"].real):
        raise measure.DataError("the two injections were not swept alike")
    ratio = return_ratio((voltage["drive"], voltage["probe"]), (current["drive"], current["probe"]))
    crossover, margin = measure.loop_margins(frequency, ratio)
    return {
        "loop_dc_gain_db": float(measure.db20(ratio[0])),
        "loop_crossover_mhz": crossover / 1e6,
        "loop_phase_margin_deg": margin,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not str(folder) or not folder.is_dir() or not Path(header).is_file() or not Path(netlist).is_file():
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name a folder and two files", file=sys.stderr)
        return 2
    text = Path(netlist).read_text()
    try:
        split, owner, count = split_netlist(text)
        node, source = probe_names(split, owner)
    except SplitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    split, cooled = without_self_heating(split)
    if cooled == 0:
        print("error: the netlist holds no npn13G2", file=sys.stderr)
        return 1
    (folder / "loop_core.spice").write_text(split)
    (folder / "loop_gain.sp").write_text(deck_text(header, folder / "loop_core.spice", node, source))
    print(f"split {count} device(s) in {owner}; drive node {node}, probe {source}; self-heating off in {cooled} npn13G2")

    for stale in ("loop_voltage.dat", "loop_current.dat"):
        (folder / stale).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "loop_gain.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop_gain.log").write_text(run.stdout + run.stderr)
    failed = re.search(r"^(Error|.*simulation\(s\) aborted|.*could not be simulated)", run.stdout + run.stderr, re.M | re.I)
    if run.returncode != 0 or failed:
        print(f"error: ngspice failed ({failed.group(0) if failed else 'exit ' + str(run.returncode)}); see loop_gain.log", file=sys.stderr)
        return 1
    try:
        values = figures(folder)
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# stages.py  stage, interstage and amplifier decks for the model
# ============================================================================
"""ngspice decks that characterise each stage alone, the interstage and the
whole amplifier, at the corner of $SIGNOFF_HEADER on the core of
$SIGNOFF_NETLIST.

The amplifier is cut at T2. Each stage keeps the rest of the core around it,
biased as in the whole amplifier: the four nets that T2 joined (c1 and vc1,
b2 and vb2) are fed from Thevenin sources of 50 ohm whose open-circuit
voltage gives the same voltage and current as T2 gave in the amplifier's
operating point. The .sp port of a stage is such a source too, so its
operating point and its small-signal terminations are those of a 50 ohm
measurement. The de-Q resistor across T2's primary lies in the core between
c1 and vc1, so it is part of stage 1's output, where it acts as in the
amplifier once vc1 is grounded at RF by its decoupling capacitor.
"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
PORT_OHM = 50.0
REFERENCE_AMPERE = 50e-6
SP_SWEEP = "lin 41 26e9 30e9"

SP_VECTORS = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
NOISE_VECTORS = ["NFmin", "Rn", "SOpt"]


class RunError(RuntimeError):
    """An ngspice run that failed, or left no data."""


# ---------------------------------------------------------------- deck text

def includes(header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist/bw_passives.spice'}",
        f".include {ROOT / 'netlist/bw_lna.spice'}",
        f".include {ROOT / 'bench/bw_refsrc.spice'}",
    ])


BIAS = """
* ---------------------------------------------------------------- supplies and reference
.param iref_set={reference}
vdd  vdd       0 dc {{vdd}}
vdl  vdd_logic 0 dc {{vdd_logic}}
vdlb vdd_logic_buf 0 dc {{vdd_logic}}
vref vdd_ref   0 dc {{vdd}}
xref iref vdd_ref 0 bw_refsrc iset={{iref_set}}

* ---------------------------------------------------------------- logic, enabled
ven  en_in  0 dc {{vdd_logic}}
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- core and coils
xcore rf_in rf_out vdd vdd_logic 0 iref bias_en precharge
+     t1p b1 e1 e1r c1 vc1 vb1 b2 e2 e2r c2 vc2 vb2 bw_core
xt1   t1p vb1 b1 e1 e1r 0 bw_t1
xle2  e2 e2r bw_coil l={{bw_le2}}
xld2  c2 vc2 bw_coil l={{bw_ld2}}
"""

T2 = "xt2   c1 vc1 b2 vb2 bw_xfmr l1={bw_t2_lpri} l2={bw_t2_lsec} k={bw_t2_k}"

# Operating point of the whole amplifier: T2's primary carries the collector
# current of Q1 into c1, its secondary the base current of Q2 into b2.
OPERATING_VECTORS = {
    "ic1": "-i(l.xt2.lpri)",
    "vc1": "v(c1)",
    "ib2": "-i(l.xt2.lsec)",
    "vb2": "v(b2)",
    "ic2": "-i(l.xld2.lcoil)",
    "supply_c1": "v(vc1)",
    "supply_b2": "v(vb2)",
    "ve1": "v(e1)",
    "ve2": "v(e2)",
}


def operating_deck(header, netlist, scale, index):
    """The whole amplifier's operating point at one reference scale."""
    # Vectors take a prefix, since v(vc1) would read a vector named vc1 before the node.
    return "\n".join([
        "beam-wake model: amplifier operating point", includes(header, netlist),
        BIAS.format(reference=REFERENCE_AMPERE * scale), T2,
        "rsrc  rf_in  0 50", "rload rf_out 0 50", "", ".control", "set wr_singlescale", "set wr_vecnames", "op",
        *[f"let op_{name} = {expression}" for name, expression in OPERATING_VECTORS.items()],
        f"wrdata op_{index}.dat {' '.join('op_' + name for name in OPERATING_VECTORS)}",
        f"print all > nodes_{index}.txt", ".endc", ".end", ""])


def nodesets(nodes, width=100):
    """.nodeset lines that start a deck from the voltages of the amplifier's operating point."""
    lines, line = [], ".nodeset"
    for name, volt in nodes.items():
        item = f" v({name})={volt:.9g}"
        if len(line) + len(item) > width:
            lines.append(line)
            line = "+"
        line += item
    return lines + [line] if line != "+" else lines


def read_nodes(path):
    """Node voltages of ngspice's `print all` of an operating point, branch currents and vectors left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.DataError(f"{path}: no such file")
    nodes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if not match or "#" in match.group(1) or match.group(1).startswith("op_"):
            continue
        try:
            volt = float(match.group(2))
        except ValueError:
            raise measure.DataError(f"{path}: {line.strip()!r} is not a voltage") from None
        if not np.isfinite(volt):
            raise measure.DataError(f"{path}: {match.group(1)} is not finite")
        nodes[match.group(1)] = volt
    if not nodes:
        raise measure.DataError(f"{path}: no node voltages")
    return nodes


def _port(name, node, number, dc_volt):
    return f"{name} {node} 0 dc {dc_volt:.9g} ac {1 if number == 1 else 0} portnum {number} z0 {PORT_OHM:g}"


def stage_deck(header, netlist, stage, point, index, with_noise):
    """S-parameters, and noise parameters if asked, of one stage alone at one operating point.

    Each point runs in an ngspice of its own, from nodesets at the amplifier's
    operating point: at ff_cold the extracted core found no operating point
    from ngspice's own start in some of them.
    """
    if stage == 1:
        ports = [_port("vport1", "rf_in", 1, 0.0), _port("vport2", "c1", 2, point.thevenin_c1)]
        feeds = [f"vfeed_b2 feed_b2 0 dc {point.thevenin_b2:.9g}", f"rfeed_b2 feed_b2 b2 {PORT_OHM:g}",
                 f"rload rf_out 0 {PORT_OHM:g}"]
    elif stage == 2:
        ports = [_port("vport1", "b2", 1, point.thevenin_b2), _port("vport2", "rf_out", 2, 0.0)]
        feeds = [f"vfeed_c1 feed_c1 0 dc {point.thevenin_c1:.9g}", f"rfeed_c1 feed_c1 c1 {PORT_OHM:g}",
                 f"rsrc rf_in 0 {PORT_OHM:g}"]
    else:
        raise ValueError(f"no stage {stage}")
    vectors = SP_VECTORS + (NOISE_VECTORS if with_noise else [])
    return "\n".join([
        f"beam-wake model: stage {stage} alone", includes(header, netlist),
        BIAS.format(reference=REFERENCE_AMPERE * point.scale),
        "* ---------------------------------------------------------------- ports and feeds",
        *ports, *feeds,
        f"vsink_c1 sink_c1 0 dc {point.sink_c1:.9g}", f"rsink_c1 sink_c1 vc1 {PORT_OHM:g}",
        f"vsink_b2 sink_b2 0 dc {point.sink_b2:.9g}", f"rsink_b2 sink_b2 vb2 {PORT_OHM:g}",
        *nodesets(point.nodes),
        "", ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "let op_ve1 = v(e1)", "let op_ve2 = v(e2)", f"wrdata stage{stage}_op_{index}.dat op_ve1 op_ve2",
        f"sp {SP_SWEEP} {1 if with_noise else 0}", f"wrdata stage{stage}_{index}.dat {' '.join(vectors)}",
        ".endc", ".end", ""])


def interstage_deck(header):
    """T2 alone, a passive two-port from c1 to b2 with vc1 and vb2 on ground."""
    return "\n".join([
        "beam-wake model: interstage transformer T2", f".include {header}",
        f".include {ROOT / 'netlist/bw_passives.spice'}", f".include {ROOT / 'netlist/bw_lna.spice'}",
        f"vport1 c1 0 dc 0 ac 1 portnum 1 z0 {PORT_OHM:g}",
        f"vport2 b2 0 dc 0 ac 0 portnum 2 z0 {PORT_OHM:g}",
        T2.replace("vc1", "0").replace("vb2", "0"),
        ".control", "set wr_singlescale", "set wr_vecnames", f"sp {SP_SWEEP} 1",
        f"wrdata interstage.dat {' '.join(SP_VECTORS + NOISE_VECTORS)}", ".endc", ".end", ""])


# ---------------------------------------------------------------- runs

def run_deck(folder, name, text):
    """Writes NAME.sp in folder and runs it; a failed or aborted run raises RunError."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^(Error|.*simulation\(s\) aborted|.*could not be simulated|.*no convergence"
                       r"|.*timestep too small|.*unable to open)", log, re.M | re.I)
    if run.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {run.returncode}"
        raise RunError(f"ngspice failed on {name}.sp ({reason}); see {name}.log")
    return log


@dataclass
class OperatingPoint:
    scale: float
    ic1: float
    vc1: float
    ib2: float
    vb2: float
    ic2: float
    supply_c1: float
    supply_b2: float
    ve1: float
    ve2: float
    nodes: dict = field(default_factory=dict)

    @property
    def thevenin_c1(self):
        return self.vc1 + PORT_OHM * self.ic1

    @property
    def thevenin_b2(self):
        return self.vb2 + PORT_OHM * self.ib2

    # T2's other ends, vc1 and vb2, lose the same currents to sinks of 50 ohm.
    @property
    def sink_c1(self):
        return self.supply_c1 - PORT_OHM * self.ic1

    @property
    def sink_b2(self):
        return self.supply_b2 - PORT_OHM * self.ib2


def read_operating_points(folder, scales):
    points = []
    for index, scale in enumerate(scales):
        data = measure.read_table(Path(folder) / f"op_{index}.dat", ["op_" + name for name in OPERATING_VECTORS])
        values = {name: float(data["op_" + name].real[0]) for name in OPERATING_VECTORS}
        points.append(OperatingPoint(scale=scale, nodes=read_nodes(Path(folder) / f"nodes_{index}.txt"), **values))
    return points


@dataclass
class TwoPort:
    """S-parameters over frequency, and noise parameters at the circuit's temperature where measured."""
    frequency: np.ndarray
    s: np.ndarray
    nfmin_db: np.ndarray = None
    rn_ohm: np.ndarray = None
    gamma_opt: np.ndarray = None


def read_two_port(path, with_noise):
    wanted = ["frequency"] + SP_VECTORS + (NOISE_VECTORS if with_noise else [])
    data = measure.read_table(path, wanted)
    s = np.empty((len(data["frequency"]), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = data[f"S_{row + 1}_{column + 1}"]
    two_port = TwoPort(frequency=data["frequency"].real, s=s)
    if with_noise:
        two_port.nfmin_db = data["NFmin"].real
        two_port.rn_ohm = data["Rn"].real
        two_port.gamma_opt = data["SOpt"]
        if np.any(two_port.rn_ohm <= 0):
            raise measure.DataError(f"{path}: a noise resistance is not positive")
    return two_port


def amplifier_noise_deck(header, netlist):
    """The whole amplifier's .noise from a noiseless 50 ohm source into a noiseless 50 ohm load."""
    return "\n".join([
        "beam-wake model: amplifier noise", includes(header, netlist),
        BIAS.format(reference=REFERENCE_AMPERE), T2,
        "vsrc  src 0 dc 0 ac 1", f"rsrc  src rf_in {PORT_OHM:g} noisy=0", f"rload rf_out 0 {PORT_OHM:g} noisy=0",
        ".control", "set wr_singlescale", "set wr_vecnames", f"noise v(rf_out) vsrc {SP_SWEEP}",
        "setplot noise1", "wrdata amplifier_noise.dat inoise_spectrum", ".endc", ".end", ""])


def amplifier_sp_deck(header, netlist):
    """The whole amplifier's S-parameters and ngspice's own noise parameters."""
    return "\n".join([
        "beam-wake model: amplifier S-parameters", includes(header, netlist),
        BIAS.format(reference=REFERENCE_AMPERE), T2,
        f"vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 {PORT_OHM:g}",
        f"vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 {PORT_OHM:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", f"sp {SP_SWEEP} 1",
        f"wrdata amplifier_sp.dat {' '.join(SP_VECTORS + NOISE_VECTORS)}", ".endc", ".end", ""])


# ---------------------------------------------------------------- characterisation

# The stages' emitter voltages, set by their emitter currents, must come back
# within this fraction of the amplifier's when the amplifier is cut at T2.
OPERATING_TOLERANCE = 0.001


@dataclass
class Characterisation:
    points: list
    stage1: list
    stage2: list
    interstage: TwoPort


def characterise(folder, header, netlist, scales, noise_at=(0,)):
    """Runs the amplifier's operating points, both stages alone at each point and T2."""
    folder = Path(folder)
    for index, scale in enumerate(scales):
        run_deck(folder, f"operating_{index}", operating_deck(header, netlist, scale, index))
    points = read_operating_points(folder, scales)
    tables = {}
    for stage in (1, 2):
        tables[stage] = []
        for index, point in enumerate(points):
            with_noise = index in noise_at
            run_deck(folder, f"stage{stage}_{index}", stage_deck(header, netlist, stage, point, index, with_noise))
            check = measure.read_table(folder / f"stage{stage}_op_{index}.dat", ["op_ve1", "op_ve2"])
            for name in ("ve1", "ve2"):
                alone, whole = float(check["op_" + name].real[0]), getattr(point, name)
                if abs(alone - whole) > OPERATING_TOLERANCE * abs(whole):
                    raise measure.DataError(
                        f"stage {stage} alone at scale {point.scale:g}: {name} = {alone:.6g} V against "
                        f"{whole:.6g} V in the amplifier, so its bias is not the amplifier's")
            tables[stage].append(read_two_port(folder / f"stage{stage}_{index}.dat", with_noise))
    run_deck(folder, "interstage", interstage_deck(header))
    interstage = read_two_port(folder / "interstage.dat", True)
    return Characterisation(points, tables[1], tables[2], interstage)

#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py  corner tables of the datasheet from a sign-off run
# ============================================================================
"""Usage: python3 doc/datasheet_tables.py [RUN]

Prints the corner tables of doc/datasheet.md, sections 4 to 6, as Markdown,
from the figures that each bench printed in a `signoff run` of
signoff/beam_wake.toml (RUN defaults to build/signoff/beam_wake). The tables
in the datasheet were pasted from its output. A figure missing from a run
stops the script.
"""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

TABLES = {
    "4.1 RF performance": [
        ("sp", "gain_28g_db", "Gain at 28 GHz (dB)", "{:.2f}"),
        ("sp", "gain_band_db", "Gain, least from 26 to 30 GHz (dB)", "{:.2f}"),
        ("sp", "s11_band_db", "S11, worst from 26 to 30 GHz (dB)", "{:.2f}"),
        ("sp", "s22_band_db", "S22, worst from 26 to 30 GHz (dB)", "{:.2f}"),
        ("sp", "mu_min", "mu, least from 0.1 to 60 GHz", "{:.3f}"),
        ("noise", "nf_28g_db", "Noise figure at 28 GHz (dB)", "{:.2f}"),
        ("noise", "nf_band_db", "Noise figure, worst from 26 to 30 GHz (dB)", "{:.2f}"),
        ("sp", "power_mw", "Enabled power (mW)", "{:.2f}"),
        ("sp", "ic1_ma", "Collector current of Q1 (mA)", "{:.3f}"),
        ("sp", "ic2_ma", "Collector current of Q2 (mA)", "{:.3f}"),
        ("sp", "vce_max_v", "Largest Vce of every npn13G2 (V)", "{:.3f}"),
        ("sp", "iref_pin_v", "iref pin (V)", "{:.3f}"),
        ("loop_gain", "loop_phase_margin_deg", "Helper loop phase margin (deg)", "{:.1f}"),
        ("bias_loop", "overshoot_pct", "Helper loop overshoot, 5 % iref step (%)", "{:.2f}"),
    ],
    "5.2 Wake": [
        ("wake", "settle_ns", "Enable to both currents within 2 % (ns)", "{:.1f}"),
        ("wake", "release_ns", "Enable to release of precharge (ns)", "{:.1f}"),
        ("wake", "ready_ns", "Enable to ready (ns)", "{:.1f}"),
        ("wake", "ready_margin_ns", "Ready after settling (ns)", "{:.1f}"),
        ("wake", "residual_vb1_mv", "Residual of vb1 at release (mV)", "{:.2f}"),
        ("wake", "residual_vb2_mv", "Residual of vb2 at release (mV)", "{:.2f}"),
        ("wake", "vce_peak_v", "Largest Vce of every npn13G2 during the wake (V)", "{:.3f}"),
        ("wake", "vce_fed_max_v", "Largest Vce of Qref and QH above 1 uA (V)", "{:.3f}"),
        ("model_wake", "gain_settle_ns", "Model gain within 1 dB of final (ns)", "{:.1f}"),
        ("function", "tone_gain_db", "Tone gain after ready, -40 dBm (dB)", "{:.2f}"),
        ("pd", "supply_ua", "Power-down supply current, reference off (uA)", "{:.3f}"),
        ("pd", "vce_peak_v", "Largest Vce in power-down (V)", "{:.3f}"),
    ],
    "6.2 Model against transistors": [
        ("model", "nf_model_db", "Noise figure at 28 GHz, model (dB)", "{:.3f}"),
        ("model", "nf_transistor_db", "Noise figure at 28 GHz, transistors (dB)", "{:.3f}"),
        ("model", "nf_error_db", "Difference (dB)", "{:.4f}"),
        ("model", "nf_model_band_db", "Model noise figure, worst from 26 to 30 GHz (dB)", "{:.3f}"),
        ("model", "nf_stage1_db", "Stage 1 alone from 50 ohm at 28 GHz (dB)", "{:.3f}"),
        ("model", "nfmin_stage2_db", "NFmin of stage 2 at 28 GHz (dB)", "{:.3f}"),
        ("model", "t2_loss_db", "T2 dissipative loss at 28 GHz (dB)", "{:.3f}"),
        ("model", "gain_model_db", "Gain at 28 GHz, model (dB)", "{:.2f}"),
        ("model", "gain_transistor_db", "Gain at 28 GHz, transistors (dB)", "{:.2f}"),
        ("model", "gain_model_band_db", "Model gain, least from 26 to 30 GHz (dB)", "{:.2f}"),
        ("model", "iip3_dbm", "Model IIP3 at 28 GHz (dBm)", "{:.1f}"),
        ("model", "iip3_stage2_only_dbm", "Model IIP3, stage 2 alone (dBm)", "{:.1f}"),
    ],
}


def printed(folder):
    """Every "name = number" line of the logs of one run folder; the last one wins."""
    values = {}
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def table(run, rows):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    cache = {}
    for bench, name, label, style in rows:
        cells = []
        for corner in CORNERS:
            folder = run / "spec" / bench / corner
            if (bench, corner) not in cache:
                if not folder.is_dir():
                    raise SystemExit(f"no run folder {folder}")
                cache[bench, corner] = printed(folder)
            if name not in cache[bench, corner]:
                raise SystemExit(f"{bench} at {corner} printed no {name}")
            cells.append(style.format(cache[bench, corner][name]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/beam_wake")
    for title, rows in TABLES.items():
        print(f"{title}\n\n{table(run, rows)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ============================================================================
# envelope.py  model gain against the collector currents of a wake
# ============================================================================
"""Usage: python3 -m model.envelope

The command bench `model_wake`. It characterises both stages alone at a
grid of reference currents (model.stages), runs the wake bench's deck on the
same netlist, and feeds the collector currents of that transient to the
model: at each instant, stage 1 at ic1 and stage 2 at ic2, with T2 between
them, give the gain at 28 GHz between 50 ohm terminations.
"""

import re
import sys
from pathlib import Path

import numpy as np

from model import amplifier, measure, post, stages

ROOT = Path(__file__).resolve().parent.parent
WAKE_DECK = ROOT / "bench" / "wake.sp"
SEQUENCER = "build/seq/bw_seq.vvp"
CENTRE = 28e9
GAIN_BAND_DB = 1.0

# Reference scales of the grid. The gain is flat near the operating point
# and falls fast below half of it. Above the operating point the grid reaches
# 10 % past the largest current of the wake (about 10 % above final in a
# sound wake), and below its bottom the gain is taken as that of the bottom,
# which must lie outside the band.
LOW_SCALES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
HIGH_POINTS = 4
HEADROOM = 1.1


def grid_scales(peak_ratio):
    """Reference scales from the bottom up to HEADROOM times the wake's peak, relative to scale 1."""
    if not np.isfinite(peak_ratio) or peak_ratio <= 0:
        raise measure.DataError("the wake's peak current is not a positive number")
    top = max(1.2, HEADROOM * peak_ratio)
    return LOW_SCALES + list(np.linspace(1.0, top, HIGH_POINTS + 1)[1:])


# Netlists that the sign-off tool supplies in place of the deck's own.
SUPPLIED = {"sg13g2_stdcell.spice"}


# ---------------------------------------------------------------- S-parameter algebra

def connect(first, second):
    """Two 50 ohm two-ports in cascade, S arrays of shape (..., 2, 2)."""
    first, second = np.asarray(first, dtype=complex), np.asarray(second, dtype=complex)
    loop = 1 - first[..., 1, 1] * second[..., 0, 0]
    result = np.empty(np.broadcast_shapes(first.shape, second.shape), dtype=complex)
    result[..., 0, 0] = first[..., 0, 0] + first[..., 0, 1] * second[..., 0, 0] * first[..., 1, 0] / loop
    result[..., 0, 1] = first[..., 0, 1] * second[..., 0, 1] / loop
    result[..., 1, 0] = first[..., 1, 0] * second[..., 1, 0] / loop
    result[..., 1, 1] = second[..., 1, 1] + second[..., 1, 0] * first[..., 1, 1] * second[..., 0, 1] / loop
    return result


def s_at(two_port, frequency):
    """A two-port's S matrix at one frequency, by interpolation."""
    return np.array([[measure.at_frequency(two_port.frequency, two_port.s[:, row, column].real, frequency)
                      + 1j * measure.at_frequency(two_port.frequency, two_port.s[:, row, column].imag, frequency)
                      for column in range(2)] for row in range(2)])


def stage_table(currents, matrices, current):
    """S matrices at each current of a waveform, interpolated in current between grid points.

    Currents below the grid take the lowest point's matrix; a current above the grid is an error.
    """
    currents = np.asarray(currents, dtype=float)
    matrices = np.asarray(matrices, dtype=complex)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(currents) <= 0):
        raise measure.DataError("the grid's collector currents do not rise with the reference")
    if np.any(current > currents[-1]):
        raise measure.DataError(f"a collector current of {current.max() * 1e3:.3g} mA lies above the grid "
                                f"({currents[-1] * 1e3:.3g} mA)")
    clipped = np.clip(current, currents[0], currents[-1])
    result = np.empty(current.shape + (2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            values = matrices[:, row, column]
            result[..., row, column] = (np.interp(clipped, currents, values.real)
                                        + 1j * np.interp(clipped, currents, values.imag))
    return result


def gain_against_time(grid1, grid2, interstage, ic1, ic2):
    """Transducer gain in dB at each instant.

    grid1 and grid2 are (currents, S matrices) of each stage; interstage T2's S matrix.
    """
    chain = connect(connect(stage_table(*grid1, ic1), interstage), stage_table(*grid2, ic2))
    return measure.db20(chain[..., 1, 0])


def grid_floor(grids, interstage):
    """The highest gain with either stage at the bottom of its grid and the other anywhere on it."""
    (currents1, _), (currents2, _) = grids
    bottom1 = np.full(len(currents2), currents1[0])
    bottom2 = np.full(len(currents1), currents2[0])
    return float(max(gain_against_time(*grids, interstage, bottom1, np.asarray(currents2)).max(),
                     gain_against_time(*grids, interstage, np.asarray(currents1), bottom2).max()))


def gain_settle(time, gain_db, start, final_window, floor_db):
    """Time from start until the gain stays within 1 dB of its final value.

    floor_db is the gain below the grid, which must lie outside the band, so that
    an instant below the grid counts as unsettled.
    """
    tail = time >= time[-1] - final_window
    final = float(np.mean(gain_db[tail]))
    if floor_db >= final - GAIN_BAND_DB:
        raise measure.DataError(f"the grid's lowest gain, {floor_db:.3g} dB, lies inside the band of the final "
                                f"{final:.3g} dB, so the grid must reach lower currents")
    return measure.settle_time(time, gain_db, start, GAIN_BAND_DB, final_window, relative=False), final


# ---------------------------------------------------------------- wake deck

def localise(deck, folder, header, netlist):
    """The wake bench's deck, made to run in folder on the sign-off's header and netlist.

    Project includes are written in place, the kit's cells come from the netlist,
    and the header's parameters replace the deck's own.
    """
    supplied = set(re.findall(r"^\.param\s+(\w+)", Path(header).read_text(), re.M | re.I))

    def expand(path):
        lines = []
        for line in Path(path).read_text().splitlines():
            match = re.match(r"^\.include\s+(\S+)", line, re.I)
            if match:
                name = match.group(1)
                if name in SUPPLIED:
                    continue
                included = (Path(path).parent / name).resolve()
                if not included.is_file():
                    raise measure.DataError(f"{path}: included file {name} is missing")
                lines += expand(included)
                continue
            parameter = re.match(r"^\.param\s+(\w+)\s*=", line, re.I)
            if parameter and parameter.group(1) in supplied:
                continue
            lines.append(line)
        return lines

    lines = expand(deck)
    title, body = lines[0], lines[1:]
    # ngspice lowers the case of d_cosim's path, so the project is reached
    # through a link of a lower-case name in the run folder.
    if not (ROOT / SEQUENCER).is_file():
        raise measure.DataError(f"{SEQUENCER} is not built (make all)")
    link = Path(folder) / "$root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


# ---------------------------------------------------------------- bench

def main():
    try:
        folder, header, netlist, _ = amplifier.environment()
        stages.run_deck(folder, "wake", localise(WAKE_DECK, folder, header, netlist))
        wake = post.wake_waveforms(folder)
        time = wake["time"].real
        enabled = measure.crossing_time(time, wake["enable"].real, post.logic_midpoint())
        released = measure.crossing_time(time, wake["precharge"].real, post.logic_midpoint(), rising=False, after=enabled)

        stages.run_deck(folder, "operating_nominal", stages.operating_deck(header, netlist, 1.0, 0))
        nominal = stages.read_operating_points(folder, [1.0])[0]
        peak = max(wake["ic1"].real.max() / nominal.ic1, wake["ic2"].real.max() / nominal.ic2)
        blocks = stages.characterise(folder, header, netlist, grid_scales(peak), noise_at=())
        grids = []
        for table, name in ((blocks.stage1, "ic1"), (blocks.stage2, "ic2")):
            currents = [getattr(point, name) for point in blocks.points]
            grids.append((currents, [s_at(two_port, CENTRE) for two_port in table]))
        interstage = s_at(blocks.interstage, CENTRE)
        floor = grid_floor(grids, interstage)

        gain = gain_against_time(grids[0], grids[1], interstage, wake["ic1"].real, wake["ic2"].real)
        settle, final = gain_settle(time, gain, enabled, post.FINAL_WINDOW, floor)
        np.savetxt(folder / "gain.dat", np.column_stack([time, gain]), header="time gain_db", comments="")
    except (measure.DataError, stages.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "gain_settle_ns": settle * 1e9,
        "gain_final_db": final,
        "gain_release_db": float(np.interp(released, time, gain)),
        "gain_grid_floor_db": floor,
        "settle_ns": max(measure.settle_time(time, wake[name].real, enabled, post.SETTLE_BAND, post.FINAL_WINDOW)
                         for name in ("ic1", "ic2")) * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# amplifier.py  noise, gain and IIP3 model against the transistors
# ============================================================================
"""Usage: python3 -m model.amplifier

The command bench `model`. It characterises stage 1, T2 and stage 2 alone
at the corner of $SIGNOFF_HEADER (model.stages), cascades them
(model.cascade), runs the whole amplifier's .noise and .sp on the same
netlist, and prints the model's figures beside the transistors'.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import cascade, linearity, measure, stages

BAND = (26e9, 30e9)
CENTRE = 28e9


def environment():
    """Run folder, header, netlist and circuit temperature from the sign-off tool's variables."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not str(folder) or not folder.is_dir() or not header.is_file() or not netlist.is_file():
        raise measure.DataError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name a folder and two files")
    try:
        kelvin = cascade.kelvin(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.DataError("SIGNOFF_TEMP must hold the corner's temperature in Celsius") from None
    return folder, header, netlist, kelvin


def noise_and_gain(folder, header, netlist, kelvin):
    blocks = stages.characterise(folder, header, netlist, scales=[1.0], noise_at=(0,))
    stage1 = cascade.from_two_port(blocks.stage1[0], kelvin, "stage 1")
    interstage = cascade.from_two_port(blocks.interstage, kelvin, "T2")
    stage2 = cascade.from_two_port(blocks.stage2[0], kelvin, "stage 2")
    model = cascade.chain(stage1, interstage, stage2)
    frequency = model.frequency.f

    # Transistors: the whole amplifier on the same netlist
    stages.run_deck(folder, "amplifier_noise", stages.amplifier_noise_deck(header, netlist))
    stages.run_deck(folder, "amplifier_sp", stages.amplifier_sp_deck(header, netlist))
    noise = measure.read_table(folder / "amplifier_noise.dat", ["frequency", "inoise_spectrum"])
    if not np.allclose(noise["frequency"].real, frequency):
        raise measure.DataError("the amplifier's .noise and the stages were not swept alike")
    transistors_nf = measure.noise_figure_db(noise["inoise_spectrum"].real ** 2, cascade.REFERENCE_OHM)
    whole = stages.read_two_port(folder / "amplifier_sp.dat", with_noise=False)
    transistors_gain = measure.db20(whole.s[:, 1, 0])

    model_nf = cascade.noise_figure_db(model)
    model_gain = cascade.transducer_gain_db(model)
    nf_difference = measure.at_frequency(frequency, model_nf - transistors_nf, CENTRE)
    gain_difference = measure.at_frequency(frequency, model_gain - transistors_gain, CENTRE)
    return {
        "nf_model_db": measure.at_frequency(frequency, model_nf, CENTRE),
        "nf_transistor_db": measure.at_frequency(frequency, transistors_nf, CENTRE),
        "nf_difference_db": nf_difference,
        "nf_error_db": abs(nf_difference),
        "nf_model_band_db": measure.band_worst(frequency, model_nf, *BAND, "max")[0],
        "nf_stage1_db": measure.at_frequency(frequency, cascade.noise_figure_db(stage1), CENTRE),
        "nfmin_stage2_db": measure.at_frequency(frequency, 10 * np.log10(np.real(stage2.nfmin)), CENTRE),
        "t2_loss_db": -measure.at_frequency(frequency, cascade.maximum_available_gain_db(interstage.s), CENTRE),
        "gain_model_db": measure.at_frequency(frequency, model_gain, CENTRE),
        "gain_transistor_db": measure.at_frequency(frequency, transistors_gain, CENTRE),
        "gain_error_db": abs(gain_difference),
        "gain_model_band_db": measure.band_worst(frequency, model_gain, *BAND, "min")[0],
    }


def main():
    try:
        folder, header, netlist, kelvin = environment()
        figures = noise_and_gain(folder, header, netlist, kelvin)
        figures |= linearity.input_ip3(folder, header, netlist, CENTRE)
    except (measure.DataError, stages.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

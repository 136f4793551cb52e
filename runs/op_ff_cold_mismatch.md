# Operating point of the extracted core in the ff_cold mismatch samples

Bench: sp, corner ff_cold (ff, 1.65 V, vdd_logic 1.32 V, -40 C), the
extracted bw_core (Magic, parasitics "c"), mismatch samples with the
sign-off tool's seeds. Each attempt below ran the sign-off tool's own deck of
a sample (run.sp and cells.spice from `signoff sim signoff/beam_wake.toml sp
--corner ff_cold`) with its `.control` section cut to `op` and a print of
vb1, vb2, c1, replica and helper_c, with one change. A sample "fails" when
dynamic gmin, true gmin, source stepping and the transient operating point
all fail; every node is then NaN. Samples 1, 2, 3, 16 and 20 were used; the
schematic passes all 20 samples at ff_cold (same bench, `--schematic`).

The nominal run of beam_wake's sp deck converges at all five corners, and the 20 samples converge
at tt, ss_cold and ss_hot (sp bench, `--corner`, extracted). At ff_cold 7 of
20 samples failed with the [spice] options of beam_wake.toml.

| Attempt | Change | Samples that converged |
|---|---|---|
| 1 | none (reltol=1e-4 method=gear rshunt=1e12) | none of 1, 2, 3 |
| 2 | .nodeset of en, enb, pre, preb at their levels | 2, 3 (not 1) |
| 3 | 10 uA current source from vdd into the replica node | 2, 3, 16 (not 1, 20) |
| 4 | .option gmin=1e-11 | none of 1, 20 |
| 5 | .option abstol=1e-10 | none of 1, 20 |
| 6 | .option vntol=1e-5 | 20 (not 1) |
| 7 | .option reltol=1e-3, in the netlist or before op | none of 1, 20 |
| 8 | parasitic capacitors and floating-metal resistors removed | none of 1, 20 |
| 9 | pre_layout=0 removed from the MOS lines | none of 1, 20 |
| 10 | .nodeset of the thermal nodes of all nine npn13G2 at their rise in a converged run (6.1, 6.0, 3.1, 0.6 and 0 K) | 1, 20 |
| 11 | as 10, with .nodeset of 13 bias and logic nets added | none of 1, 20 |
| 12 | .nodeset of the thermal nodes of Qref and QH only (3.14 and 0.63 K, and QC at 0) | 1, 20 |
| 13 | .nodeset of the thermal nodes of the four stage devices only | none of 1, 20 |
| 14 | as 12 at 3 and 0.6 K, in every bench, whole sign-off run of sp at ff_cold | 11 of 20 |
| 15 | rshunt left out | 2, 3, 16 (not 1, 20) |
| 16 | rshunt left out, with the nodesets of 14 | 2, 3 (not 1, 16, 20) |
| 17 | selft=0 on every npn13G2 | 1, 2, 3 |
| 18 | selft=0 on every npn13G2 but Qref | 1, 20 |
| 19 | selft=0 on every npn13G2 but QH | 1 (not 20) |
| 20 | selft=0 on Qref and QH only | 20 (not 1) |
| 21 | selft=0 on the three npn13G2 at zero current (QC, QR1, QR2) | 2, 20 (not 1, 3, 16) |

Attempts 17 to 21 change the model and were run only to find the cause;
none is a fix. Every run prints ngspice's "temperature limiting function
received NaN" once at the first iteration, passing runs too; runs without
self-heating do not print it. ngspice resets only the first NaN that reaches
its thermal limiter and prints it once per process.

The pattern of 2 to 16 follows no change in the circuit: which samples
converge moves with the size of a nodeset (12 against 14) and with the order
of lines. No attempt from 1 to 23 converged in all samples; attempt 24
below does.

Runs also made with the logic supply at 1.2 V in place of 1.32 V (a deck
that dropped the sign-off tool's closing parameters), not counted above:
.option noopiter; optran 0 1 1 100n 10u 0; itl1=2000 gminsteps=50
srcsteps=50; nodesets of eight bias nets; rshunt 1e9; a 1 Mohm from the
replica to vss. None converged in all of samples 1, 3, 16 and 20.

## The nominal run of signoff/bw_core.toml at ff_cold

The same failure met the nominal sp run at ff_cold of signoff/bw_core.toml,
whose decks also take the kit's buffers as extracted by Magic (sign-off run,
742 s for the spec check). Its deck, cut as above:

| Attempt | Commands | Result |
|---|---|---|
| 22 | op | fails |
| 23 | dc temp 27 -40 -1 | converges at every step; at -40 C vb1 0.930 V, c1 1.251 V, qref_c 0.855 V |

## Attempt 24: the fingers merged

Magic writes every finger of a MOS as an instance of its own (763 MOS
instances in bw_core against the schematic's 105 with ng fingers). With the
fingers that share their four nets, model, w and l merged into one instance
with m = N (layout/merge_fingers.py; 123 instances, every capacitor kept),
the cut decks of samples 1, 2, 3, 16 and 20 and the nominal bw_core deck at
ff_cold all converge, after dynamic gmin stepping, in under 2 s together
(each failing deck took 3.6 min before giving up). Diagnostic runs before
it, not counted as fixes: 1 Mohm from each of the five nets that only
leakage holds in the enabled state (source_d, clamp_e, feed_gate, bulk_mid,
replica) to vss converged the bw_core deck but none of the five samples.

This is the fix: both configurations now sign off on the merged netlist
(make pex).
Runs of the sweep with 0.5 K steps followed by op, or by sp and op, printed a
second gmin stepping that failed; whether it failed within the sweep or in
the analysis after it was not separated.


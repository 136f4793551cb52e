# beam-wake

beam-wake is a 28 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive element of a phased-array 5G transceiver. Two common-emitter npn13G2 stages amplify the signal. The input stage is matched to 50 ohm by a three-winding transformer with emitter feedback, and the interstage transformer presents the second stage's optimum noise source impedance to the first stage's output, not a conjugate match. A low-voltage beta-helper mirror biases both stages from a 50 uA reference, with power-down switches and level shifters for the sequencer's outputs. A replica precharge driver brings the base bias nodes up on wake, so the amplifier can be gated off in every transmit slot. A SystemVerilog sequencer runs the wake.

## 1 Block diagram

The signal and bias paths are shown below. Coils and transformers are lumped models with a Q of 15 at 28 GHz, kept outside the drawn core.

```
 rf_in --||--[T1]--+ Q1 +--[T2 primary]--vc1         [T2 secondary]--+ Q2 +--[Ld2]--vc2
                   |  e: T1 emitter winding, Re1        (Zopt2)       |  e: Le2, Re2  +--||-- rf_out
          vb1 ==---+                                        vb2 ==----+
 vdd --rppd-- vc1, vc2 (== cap_cmim to vss)
 iref, bias_en, precharge --> bw_lshift --> bw_bias (Qref, helper, bleed, Rf Cf) --> vb, vb1, vb2
                                        --> bw_settle (replica driver, switches) --> vb1, vb2
 enable, clk 200 MHz --> bw_seq --> bias_en, precharge, ready
```

The ports of bw_lna are listed in the following table.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf_in | input | RF | 50 ohm, AC-coupled |
| rf_out | output | RF | 50 ohm, AC-coupled |
| vdd | supply | 1.35 to 1.65 V | amplifier and bias supply |
| vdd_logic | supply | 1.08 to 1.32 V | input side of the level shifters |
| vss | ground | | single ground and substrate tie |
| iref | input | 0.76 V at tt (sp bench, schematic) | 50 uA reference current, sourced into the pin |
| bias_en | input | vdd_logic | high turns the bias on |
| precharge | input | vdd_logic | high drives the bias nodes from the replica driver and holds the bias loop |

The sequencer (rtl/bw_seq.sv) counts a 200 MHz clock. It raises bias_en and precharge together once enable has passed its two-stage synchroniser, about 15 ns after enable rises (seq_cosim design deck, tt). It releases precharge after 6 cycles and asserts ready 9 cycles later. In the co-simulated benches precharge is released 45.2 ns and ready rises 90.1 ns after enable (wake and function benches, tt, schematic), 28.5 to 34.5 ns after both collector currents are within 2 % (wake bench, five corners, schematic). Enable low or rst_n low turns every output off at once, without the clock.

## 2 Results

### 2.1 Rows of the specification and of the project

The figures in the following table come from `signoff run signoff/beam_wake.toml` on the schematic netlists, which no longer carry estimated wire loads (LVS refuses ideal elements). Each is the worst over the corners or samples named. The corners are tt (1.5 V, 27 C), ss_cold and ss_hot (ss, worst-case HBT, rppd and MIM, 1.35 V, -40 and 85 C), and ff_cold and ff_hot (ff, best case, 1.65 V). Mismatch rows take 20 fixed-seed samples. The column Netlist says which netlist gave the figure; the extracted figures beside them come from section 2.2.

| Figure | Limit | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Gain at 28 GHz | 12 dB min | 17.3 dB | ss_hot | sp | schematic |
| Gain, 26 to 30 GHz | 10 dB min | 16.3 dB | ss_hot | sp | schematic |
| S11, 26 to 30 GHz | -8 dB max | -15.2 dB | ff_cold | sp | schematic |
| mu, 0.1 to 60 GHz | 1 min | 1.109 | ff_hot | sp | schematic |
| Vce of every npn13G2, enabled | 1.3 V max | 1.202 V | ff_cold | sp | schematic |
| Enabled power | 16 mW max | 12.5 mW | tt | sp | schematic |
| Noise figure, 26 to 30 GHz | 4.5 dB max | 3.34 dB | ss_hot | noise | schematic |
| Wake, enable to both collector currents within 2 % | 100 ns max | 61.7 ns | ss_cold | wake | schematic |
| Power-down supply current, reference off | 5 uA max | 0.082 uA | ff_hot | pd | schematic |
| Tone gain after wake and ready, -40 dBm at 28 GHz | 12 dB min | 16.8 dB (19.2 dB at tt) | ss_hot | function | schematic |
| Bias loop overshoot, 5 % iref step | 20 % max | 3.9 % | ss_cold | bias_loop | schematic |
| Supply current, vdd up alone | 5 uA max | 0.073 uA | ff_hot | supply_order | schematic |
| Gain at 28 GHz, mismatch | 12 dB min | 19.0 dB | tt | sp | schematic |
| S11, mismatch | -8 dB max | -12.6 dB | tt | sp | schematic |
| mu, mismatch | 1 min | 1.106 | tt | sp | schematic |
| Vce, mismatch | 1.3 V max | 1.258 V | ff_cold | sp | schematic |
| Enabled power, mismatch | 16 mW max | 13.4 mW | tt | sp | schematic |
| Noise figure, mismatch | 4.5 dB max | 2.83 dB | tt | noise | schematic |
| Wake, mismatch | 100 ns max | 65.7 ns | tt | wake | schematic |
| Sequencer bench, failed checks of 12275 | 0 | 0 | | seq_sim | |
| Sequencer outputs unknown after reset | 0 | 0 | | seq_sim | |
| Vce of Qref and QH while conducting over 1 uA, wake (R3-1) | 1.3 V max | 1.16 V | ff_hot | wake | schematic |
| Same, power-down (R3-1) | 1.3 V max | 0.002 V | ff_hot | pd | schematic |
| en and pre with vdd_logic at 0, ramps of 1 ns to 10 us, reference off and on (R3-2) | 0.1 V max | 70 nV | ff_hot | supply_order | schematic |
| Supply current in the same runs (R3-2) | 5 uA max | 0.61 uA | ff_cold, 1 ns ramp, reference on | supply_order | schematic |
| Bias error of ic1 and ic2 against 3.2 and 4.0 mA (R3-3) | 5 % max | 2.09 % | ff_hot | sp | schematic |
| Phase margin of the helper loop (R3-4) | 45 deg min | 49.8 deg | ff_hot | loop_gain | schematic |
| ready after both currents within 2 % (R3-6) | 0 ns min | 28.5 ns | ss_cold | wake | schematic |
| Level shifter delay at the crossings of vdd and vdd_logic | 2 ns max | 1.09 ns | ss_hot, 1.35 V against 1.08 V | lshift | schematic |

The wake bench also prints the residual of vb1 and vb2 at the release of precharge (R3-5) and the largest departure of ic1 and ic2 in the window after it (R3-7). At the five corners the wake takes 55.6 to 61.7 ns, the residual is -1.89 to +0.77 mV, and the currents dip 7.6 to 12.3 % after release. In the 20 mismatch samples the residual spreads from -4.4 to +9.0 mV at tt (wake 55.6 to 65.7 ns) and from -1.5 to +8.6 mV at ff_cold (12 samples; in that sign-off run the other 8 were stopped from outside and gave no value, so the row wake_mismatch_ff_cold stood in error there). The enabled power is 12.5 mW at tt with the replica feed off after release. Each ngspice run of the list above is schematic; the figures at the crossings of the ranges are in doc/crossings.md.

The verdict is SIGNOFF OPEN. The rows of the noise model, the wake model and the sequencer's flow have no bench yet, and the rows still read the schematic rather than the extracted core; signoff/pending lists these items with their reasons.

### 2.2 The drawn core

![Layout of bw_core](doc/bw_core_layout.png)

bw_core is drawn by Magic Tcl scripts in layout/ (`make layout`): the two stages in a substrate ring at the bottom, the bias, switches and level shifters in a band above them, and the filter and bypass capacitors at the top. `signoff run signoff/bw_core.toml` gives zero DRC errors, an LVS match and the extracted netlist, with an area of 111733 um2 (bw_core.area_um2) and 2438.5 fF of wiring capacitance (bw_core.wiring_fF), and its planted layout fault (a via stack left out) is caught by LVS. Its one row, the largest Vce of every npn13G2 on the extracted core, is met at tt (1.004 V), ss_cold (0.824 V), ss_hot (0.808 V) and ff_hot (1.188 V), but ngspice finds no operating point at ff_cold, so the verdict is SIGNOFF OPEN with that row in signoff/pending (failure note 5.5).

A run of beam_wake's benches on the extracted core (the configuration with the layout, stopped after 40 min) met every sp and noise row at the five corners and the function row at all five, with gain at 28 GHz of 16.7 dB and NF of 3.33 dB at ss_hot. The wake bench gave 51.6 to 61.4 ns with residuals of -1.75 to +0.75 mV at tt, ss_cold, ff_cold and ff_hot, within the aim of 3 mV and 70 ns of R3-5. Its row of R3-1 read 1.67 V at ff_cold and ff_hot (1.52 V at tt) against 1.3 V, from 0.1 to 0.4 ns at the enable edge in which QH's emitter resistor carries up to 2.5 uA while QH's Vbe is under 1 mV: charge that the wiring capacitance couples into helper_e, which the bench takes for QH's current. Its operating point failed at ss_hot, and 7 of the 20 mismatch samples of the sp bench at ff_cold found no operating point. Those items keep beam_wake on the schematic for now (signoff/pending, bw_core-extracted).

The probes of the benches read nets of bw_core that keep their names after extraction (xlna.vb1, xlna.c1, xlna.xcore.qref_c, helper_c, replica and the like), so one deck serves both netlists. The sp bench at tt, `signoff sim signoff/beam_wake.toml sp --corner tt --samples 0` with `--schematic` and on the extracted core, gives:

| Figure | Schematic | Extracted |
|---|---|---|
| ic1, ic2 (mA) | 3.213, 4.007 | 3.211, 4.003 |
| Vce of Q1, Q2, Qref, QH (V) | 1.003, 1.004, 0.747, 0.736 | 1.003, 1.004, 0.747, 0.736 |
| replica (V) | 0.432 | 0.430 |
| Power (mW) | 12.49 | 12.48 |
| Gain at 28 GHz, 26 to 30 GHz (dB) | 19.56, 18.80 | 19.19, 18.03 |
| S11, S22, 26 to 30 GHz (dB) | -16.9, -6.3 | -16.2, -8.9 |
| mu (minimum, at GHz) | 1.112 at 17.7 | 1.121 at 15.8 |

The DC figures agree within 0.1 %, since Magic extracts capacitance only; the replica node, held by leakage after release, moves by 2 mV. The RF figures move with the wiring capacitance on the RF nets: it loads c1, b2, c2 and rf_out and moves the interstage and output resonances down, which costs 0.4 dB of gain at 28 GHz and 0.8 dB over the band and brings S22 closer to the 50 ohm match.

The interstage noise match and its impedances are recorded in doc/interstage.md, the design review in doc/design_review.rst, the design failures met on the way in doc/failures.md, and the attempts at the operating point of the extracted core in runs/op_ff_cold_mismatch.md.

## 3 Use

The project needs the tools of the chip machine (ngspice, xschem, Icarus Verilog, Magic, KLayout, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the sign-off command. The Python packages are pinned in requirements.txt.

    make sim     # every bench at the typical corner, with its figures
    make layout  # build/layout/bw_core.gds from the Magic scripts in layout/
    make test    # pytest, then signoff run on signoff/beam_wake.toml and signoff/bw_core.toml
    make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.md

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. `make design` runs the design decks under bench/design.

## 4 Run time

The CPU time of one run of each bench at tt, measured with `/usr/bin/time` on the decks of the sign-off run, is listed in the following table. Each ngspice run uses one thread.

| Bench | CPU time | Runs in `signoff run` |
|---|---|---|
| sp | 2.4 s | 45 (5 corners, 20 samples at tt, 20 at ff_cold) |
| noise | 1.3 s | 25 |
| wake | 83 s | 45 (5 corners, 20 samples at tt, 20 at ff_cold) |
| function | 89 s | 5 |
| pd | 5.3 s | 5 |
| supply_order | 5.1 s | 5 |
| bias_loop | 30 s | 5 |
| seq_sim | about 1 s | 1 |

That is about 77 CPU minutes on the schematic. On 8 cores the spec check of beam_wake took 899 s in the run of section 2.1, and that of bw_core 742 s, most of it in the operating point that fails at ff_cold. On the extracted core one wake run took 8 min at tt.

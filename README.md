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
| vss | ground | | single ground and substrate tie, and the ground return of rf_in and rf_out |
| iref | input | 0.77 V at tt (sp bench, extracted) | 50 uA reference current, sourced into the pin |
| bias_en | input | vdd_logic | high turns the bias on |
| precharge | input | vdd_logic | high drives the bias nodes from the replica driver and holds the bias loop |

The sequencer (rtl/bw_seq.sv) counts a 200 MHz clock. It raises bias_en and precharge together once enable has passed its two-stage synchroniser, about 15 ns after enable rises (seq_cosim design deck, tt). It releases precharge after 6 cycles and asserts ready 9 cycles later. In the co-simulated benches precharge is released 45.2 ns and ready rises 90.1 ns after enable (wake bench, tt, extracted), 27.3 to 38.5 ns after both collector currents are within 2 % (wake bench, five corners, extracted). Enable low or rst_n low turns every output off at once, without the clock.

## 2 Results

### 2.1 Rows of the specification and of the project

The datasheet, doc/datasheet.md, gives the figures at every corner, the curves, the wake, the model's agreement, the two-tone and envelope runs, the sequencer and the layout. The table below gives the worst of each row.

The figures in the following table come from `signoff run signoff/beam_wake.toml` on the extracted core: Magic's extraction of the layout of bw_core, capacitance only, with its parallel MOS fingers merged (`make pex`, section 2.2), around which bw_lna and the coil models sit as in every deck; the kit's buffers in the benches are their extracted layouts too. Each figure is the worst over the corners or samples named. The corners are tt (1.5 V, 27 C), ss_cold and ss_hot (ss, worst-case HBT, rppd and MIM, 1.35 V, -40 and 85 C), and ff_cold and ff_hot (ff, best case, 1.65 V). Mismatch rows take 20 fixed-seed samples. The column Netlist says which netlist gave the figure.

| Figure | Limit | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Gain at 28 GHz | 12 dB min | 16.7 dB | ss_hot | sp | extracted |
| Gain, 26 to 30 GHz | 10 dB min | 15.6 dB | ss_hot | sp | extracted |
| S11, 26 to 30 GHz | -8 dB max | -14.9 dB | ff_cold | sp | extracted |
| mu, 0.1 to 60 GHz | 1 min | 1.118 | ss_hot | sp | extracted |
| Vce of every npn13G2, enabled and settled | 1.3 V max | 1.202 V | ff_cold | sp | extracted |
| Enabled power | 16 mW max | 12.5 mW | tt | sp | extracted |
| Noise figure, 26 to 30 GHz | 4.5 dB max | 3.33 dB | ss_hot | noise | extracted |
| Noise figure at tt, stretch goal | 3 dB max | 2.47 dB | tt | noise | extracted |
| Wake, enable to both collector currents within 2 % | 100 ns max | 62.8 ns | ss_hot | wake | extracted |
| Power-down supply current, reference off | 5 uA max | 0.067 uA | ff_hot | pd | extracted |
| Power-down supply current at the crossings of vdd and vdd_logic | 5 uA max | 0.178 uA | ff_hot, 1.65 V with 1.08 V | pd | extracted |
| Tone gain after wake and ready, -40 dBm at 28 GHz | 12 dB min | 16.1 dB (18.7 dB at tt) | ss_hot | function | extracted |
| Bias loop overshoot, 5 % iref step | 20 % max | 3.96 % | ss_cold | bias_loop | extracted |
| Supply current, vdd up alone | 5 uA max | 0.061 uA | ff_hot | supply_order | extracted |
| Gain at 28 GHz, mismatch | 12 dB min | 18.3 dB | tt | sp | extracted |
| S11, mismatch | -8 dB max | -13.6 dB | tt | sp | extracted |
| mu, mismatch | 1 min | 1.118 | tt | sp | extracted |
| Vce, mismatch | 1.3 V max | 1.250 V | ff_cold | sp | extracted |
| Enabled power, mismatch | 16 mW max | 14.1 mW | tt | sp | extracted |
| Noise figure, mismatch | 4.5 dB max | 2.57 dB | tt | noise | extracted |
| Wake, mismatch | 100 ns max | 59.2 ns | tt | wake | extracted |
| Wake, mismatch at ff_cold | 100 ns max | 61.0 ns | ff_cold | wake | extracted |
| Sequencer bench, failed checks of 12275 | 0 | 0 | | seq_sim | |
| Sequencer outputs unknown after reset | 0 | 0 | | seq_sim | |
| Vce of Qref and QH while conducting over 1 uA, wake (R3-1) | 1.3 V max | 1.148 V | ff_hot | wake | extracted |
| Same, power-down (R3-1); neither carries 1 uA, so the Vce at its largest current | 1.3 V max | 0.00003 V | ss_hot | pd | extracted |
| en and pre with vdd_logic at 0, ramps of 1 ns to 10 us, reference off and on (R3-2) | 0.1 V max | 58 nV | ff_hot | supply_order | extracted |
| Supply current in the same runs (R3-2) | 5 uA max | 0.61 uA | ff_cold, 1 ns ramp, reference on | supply_order | extracted |
| Bias error of ic1 and ic2 against 3.2 and 4.0 mA (R3-3) | 5 % max | 2.11 % | ss_cold | sp | extracted |
| Phase margin of the helper loop (R3-4) | 45 deg min | 53.1 deg | ff_hot | loop_gain | extracted |
| ready after both currents within 2 % (R3-6) | 0 ns min | 27.3 ns | ss_hot | wake | extracted |
| Level shifter delay at the crossings of vdd and vdd_logic | 2 ns max | 1.82 ns | ss_cold, 1.35 V with 1.08 V | lshift | extracted |
| Sequencer routed in the stock flow, violations after detailed route | 0 max | 0 | | seq_flow | routed netlist |
| Sequencer setup slack, slow and fast corners, 5 % derate | 0 ns min | 2.064 ns | slow | seq_flow | routed netlist |
| Sequencer hold slack, slow and fast corners, 5 % derate | 0 ns min | 0.125 ns | fast | seq_flow | routed netlist |
| Model against transistors, noise figure at 28 GHz | 0.4 dB max | 0.0039 dB | ff_hot | model | model and extracted |
| Model gain within 1 dB of final, fed the wake's currents | 100 ns max | 31.1 ns | ss_cold | model_wake | model and extracted |
| Model IIP3 at 28 GHz, stretch goal | -14 dBm min | -10.8 dBm | ff_cold | model | model |

The wake bench also prints the residual of vb1 and vb2 at the release of precharge (R3-5) and the largest departure of ic1 and ic2 in the 30 ns after it (R3-7). At the five corners the wake takes 51.7 to 62.8 ns and the residual is -1.75 to +0.74 mV, within the aim of R3-5 (3 mV and 70 ns), and the currents dip 6.1 to 9.6 % after release. In the 20 mismatch samples the wake takes 52.9 to 59.2 ns at tt and 51.3 to 61.0 ns at ff_cold, within 70 ns, but the residual spreads from -11.4 to +5.9 mV at tt and from -8.0 to +6.6 mV at ff_cold, so the aim of 3 mV is missed in mismatch: precharge drives vb1 and vb2 to the replica's level, and the mismatch between the replica with its source and the stages with their loop sets how far that lies from the final bias (failure note 2.19); the loop then settles the rest within the wake row. The dips after release reach 15.0 % (ic1) and 16.8 % (ic2) in those samples. The enabled power is 12.5 mW at tt with the replica feed off after release. The figures at the crossings of the ranges, on the schematic, are in doc/crossings.md.

Every row is met on the extracted core, and the verdict of both configurations is SIGNOFF PASS, with nothing in signoff/pending. The model agrees with the transistors within 0.004 dB of noise figure at every corner (model bench), and its gain on the wake's currents settles 26 to 31 ns after enable (model_wake bench).

### 2.2 The drawn core

![Layout of bw_core](doc/bw_core_layout.png)

bw_core is drawn by Magic Tcl scripts in layout/ (`make layout`): the two stages in a substrate ring at the bottom, the bias, switches and level shifters in a band above them, and the filter and bypass capacitors at the top. `signoff run signoff/bw_core.toml` gives zero DRC errors, an LVS match and the extracted netlist, with an area of 111733 um2 (bw_core.area_um2) and 2438.5 fF of wiring capacitance (bw_core.wiring_fF); its planted layout fault (a via stack left out) is caught by LVS, and its one row, the largest Vce of every npn13G2 on the extracted core, reads 1.004 V at tt, 0.824 V at ss_cold, 0.808 V at ss_hot, 1.202 V at ff_cold and 1.188 V at ff_hot against 1.3 V. Its verdict is SIGNOFF PASS.

Both configurations simulate the same netlist, build/pex/bw_core.spice (`make pex`): `signoff extract` writes Magic's netlist of the layout, and layout/merge_fingers.py merges the MOS fingers that share their four nets, model, w and l into one instance with m fingers (763 instances into 123), as LVS does before it compares; every extracted capacitor and every other device stays as Magic wrote it. The cell's extracted key points both configurations at it, and signoff's LVS and pex checks still run on the layout. On Magic's netlist finger by finger, ngspice found no operating point in 7 of the 20 mismatch samples of the sp bench at ff_cold nor in bw_core's nominal run there, and a wake run took 8 min; on the merged netlist every run converges and a wake run takes 78 s of CPU at tt (failure note 5.5, runs/op_ff_cold_mismatch.md). The merged netlist draws the kit's 3 nm spread of w and l once for each merged instance, where the schematic draws it for each of its instances, so that part of the mismatch is larger here than on the schematic.

The probes of the benches read nets of bw_core that keep their names after extraction (xlna.vb1, xlna.c1, xlna.xcore.qref_c, helper_c, replica and the like), so one deck serves both netlists; QH's current is read from its emitter resistor only where its Vbe, v(qref_c) - v(helper_e), is 0.45 V or more, since on the extracted core the wiring couples charge into that resistor at the enable edge while QH is off (failure note 5.6). The sp bench at tt, `signoff sim signoff/beam_wake.toml sp --corner tt --samples 0` with `--schematic` and on the extracted core, gives:

| Figure | Schematic | Extracted |
|---|---|---|
| ic1, ic2 (mA) | 3.213, 4.007 | 3.211, 4.003 |
| Vce of Q1, Q2, Qref, QH (V) | 1.003, 1.004, 0.747, 0.736 | 1.003, 1.004, 0.747, 0.736 |
| replica (V) | 0.432 | 0.432 |
| Power (mW) | 12.49 | 12.48 |
| Gain at 28 GHz, 26 to 30 GHz (dB) | 19.56, 18.80 | 19.19, 18.03 |
| S11, S22, 26 to 30 GHz (dB) | -16.9, -6.3 | -16.1, -8.9 |
| mu (minimum, at GHz) | 1.112 at 17.7 | 1.121 at 15.8 |

The DC figures agree within 0.1 %, since Magic extracts capacitance only. The RF figures move with the wiring capacitance on the RF nets: it loads c1, b2, c2 and rf_out and moves the interstage and output resonances down, which costs 0.4 dB of gain at 28 GHz and 0.8 dB over the band and brings S22 closer to the 50 ohm match.

The interstage noise match and its impedances are recorded in doc/interstage.md, the design review in doc/design_review.rst, the design failures met on the way in doc/failures.md, and the attempts at the operating point of the extracted core in runs/op_ff_cold_mismatch.md.

## 3 Use

The project needs the tools of the chip machine (ngspice, xschem, Icarus Verilog, Magic, KLayout, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the sign-off command. The Python packages are pinned in requirements.txt.

    make sim     # every bench at the typical corner, with its figures
    make layout  # build/layout/bw_core.gds from the Magic scripts in layout/
    make pex     # build/pex/bw_core.spice: Magic's extraction with its MOS fingers merged
    make test    # pytest, then signoff run on signoff/beam_wake.toml and signoff/bw_core.toml
    make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.md
    make flow       # the sequencer through the stock OpenROAD flow, into build/flow
    make plots      # the datasheet's plots, from signoff sim runs
    make two_tone   # transistor two-tone run at 28 GHz (outside CI)
    make envelope   # transistor envelope of a -40 dBm tone through a wake (outside CI)

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. `make design` runs the design decks under bench/design.

## 4 Run time

The CPU time of one run of each deck at tt on the extracted core, measured with `/usr/bin/time` on the decks of the sign-off run of section 2.1, is listed in the following table. Each ngspice run uses one thread. loop_gain, a command, and seq_sim were not timed. The commands model and model_wake are timed by their run folders in a whole sign-off run, while other benches shared the cores, and seq_flow by `signoff sim` alone.

| Bench | CPU time | Runs in `signoff run` |
|---|---|---|
| sp | 1.3 s | 45 (5 corners, 20 samples at tt, 20 at ff_cold) |
| noise | 0.8 s | 25 |
| wake | 78 s | 45 (5 corners, 20 samples at tt, 20 at ff_cold) |
| function | 44 s | 5 |
| pd | 3.5 s | 5 |
| supply_order | 4.6 s | 45 (ramps and reference at 5 corners) |
| bias_loop | 24 s | 5 |
| lshift | 16 s | 20 (supply crossings at 5 corners) |
| model (command) | 15 s wall | 5 |
| model_wake (command) | 185 s wall | 5 |
| seq_flow (command) | 45 s wall | 1 |

The decks above take about 74 CPU minutes. In a whole `signoff run signoff/beam_wake.toml` on 8 cores, with the model benches and the planted faults, and with other simulations sharing the cores, the spec check took 832 s and the whole run 14.5 min (81 CPU minutes); `signoff run signoff/bw_core.toml` takes about 20 s. One whole `.ci/run` in a clean clone of commit edbfe06, with an empty HOME on 8 cores, took 23.3 min and 160 CPU minutes (user 157.3, system 2.5, from `time`); CI's own time is printed at the end of its log.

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

The sequencer (rtl/bw_seq.sv) counts a 200 MHz clock. It raises bias_en and precharge together once enable has passed its two-stage synchroniser, about 15 ns after enable rises (seq_cosim design deck, tt). It releases precharge after 6 cycles and asserts ready 4 cycles later. In the co-simulated benches precharge is released 45.2 ns and ready rises 65.1 ns after enable (wake and function benches, tt, schematic). Enable low or rst_n low turns every output off at once, without the clock.

## 2 Results

The figures below come from `signoff run signoff/beam_wake.toml` on the schematic netlists with estimated wire loads (no layout is extracted yet). Each is the worst over the corners or samples named. The corners are tt (1.5 V, 27 C), ss_cold and ss_hot (ss, worst-case HBT, rppd and MIM, 1.35 V, -40 and 85 C), and ff_cold and ff_hot (ff, best case, 1.65 V). Mismatch rows take 20 fixed-seed samples.

| Figure | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Gain at 28 GHz | 12 dB min | 16.6 dB | ss_hot | sp |
| Gain, 26 to 30 GHz | 10 dB min | 15.5 dB | ss_hot | sp |
| S11, 26 to 30 GHz | -8 dB max | -13.3 dB | ff_cold | sp |
| mu, 0.1 to 60 GHz | 1 min | 1.108 | ss_hot | sp |
| Vce of every npn13G2, enabled | 1.3 V max | 1.207 V | ff_cold | sp |
| Enabled power | 16 mW max | 13.1 mW | tt | sp |
| Noise figure, 26 to 30 GHz | 4.5 dB max | 3.30 dB | ss_hot | noise |
| Noise figure, 26 to 30 GHz (stretch) | 3.0 dB max | 2.45 dB | tt | noise |
| Wake, enable to both collector currents within 2 % | 100 ns max | 81.6 ns | ss_hot | wake |
| Power-down supply current, reference off | 5 uA max | 0.077 uA | ff_hot | pd |
| Tone gain after wake and ready, -40 dBm at 28 GHz | 12 dB min | 16.1 dB (18.7 dB at tt) | ss_hot | function |
| Bias loop overshoot, 5 % iref step | 20 % max | 0.006 % | ff_cold | bias_loop |
| Supply current, vdd up alone | 5 uA max | 0.17 uA | ff_hot | supply_order |
| Gain at 28 GHz, mismatch | 12 dB min | 18.6 dB | tt | sp |
| S11, mismatch | -8 dB max | -10.7 dB | tt | sp |
| mu, mismatch | 1 min | 1.105 | tt | sp |
| Vce, mismatch | 1.3 V max | 1.255 V | ff_cold | sp |
| Enabled power, mismatch | 16 mW max | 14.2 mW | tt | sp |
| Noise figure, mismatch | 4.5 dB max | 2.70 dB | tt | noise |
| Wake, mismatch | 100 ns max | 81.6 ns | tt | wake |
| Wake, mismatch | 100 ns max | 76.5 ns | ff_cold | wake |
| Sequencer bench, failed checks of 8780 | 0 | 0 | | seq_sim |
| Sequencer outputs unknown after reset | 0 | 0 | | seq_sim |

The gain peaks near 25.5 GHz rather than at the centre of the band, and it still has more than 15 dB at 30 GHz at ss_hot. The verdict is SIGNOFF OPEN. The rows of the noise model, the wake model and the sequencer's flow have no bench yet, and bw_core has no layout, so every figure above is a schematic figure. signoff/pending lists these items. The interstage noise match and its impedances are recorded in doc/interstage.md, the design review in doc/design_review.rst, and the design failures met on the way in doc/failures.md.

## 3 Use

The project needs the tools of the chip machine (ngspice, xschem, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT) and `signoff`, the sign-off command. The Python packages are pinned in requirements.txt.

    make sim     # every bench at the typical corner, with its figures
    make test    # pytest, then signoff run signoff/beam_wake.toml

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

That is about 77 CPU minutes. On 8 cores the spec check of `signoff run` took 756 s and the planted fault 5 s more.

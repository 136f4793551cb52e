# beam-wake datasheet

beam-wake is a 28 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive element of a phased-array 5G transceiver. Two common-emitter npn13G2 stages amplify the signal. A three-winding input transformer T1 with emitter feedback matches the first stage to 50 ohm for both noise and power, and the interstage transformer T2 presents the second stage's optimum noise source impedance to the first stage's output, not a conjugate match. A low-voltage beta-helper mirror biases both stages from a 50 uA reference. A replica driver precharges the base bias nodes on wake, so the amplifier reaches its bias 52 to 63 ns after enable rises and can be gated off in every transmit slot. A synthesisable sequencer runs the wake from a 200 MHz clock.

Unless a figure says otherwise, it comes from `signoff run signoff/beam_wake.toml` on the extracted core: Magic's extraction of the drawn core bw_core, capacitance only, with its parallel MOS fingers merged (section 8), inside the lumped coil and transformer models. The run is named in each section.

## 1 Design

### 1.1 Signal and bias paths

The signal and bias paths are shown below. Coils and transformers are lumped models with a Q of 15 at 28 GHz and sit outside the drawn core.

```
 rf_in --||--[T1]--+ Q1 +--[T2 primary]--vc1         [T2 secondary]--+ Q2 +--[Ld2]--vc2
                   |  e: T1 emitter winding, Re1        (Zopt2)       |  e: Le2, Re2  +--||-- rf_out
          vb1 ==---+                                        vb2 ==----+
 vdd --rppd-- vc1, vc2 (== cap_cmim to vss)
 iref, bias_en, precharge --> bw_lshift --> bw_bias (Qref, helper, bleed, Rf Cf) --> vb, vb1, vb2
                                        --> bw_settle (replica driver, switches) --> vb1, vb2
 enable, clk 200 MHz --> bw_seq --> bias_en, precharge, ready
```

Each collector is fed through an rppd drop resistor decoupled by cap_cmim, so that no npn13G2 sees more than 1.3 V between collector and emitter once the bias has settled (section 5.2 gives the wake). The reference transistor Qref runs at the current density of Q1 and Q2, so the emitter-area ratios set the stage currents (3.2 and 4.0 mA). The helper transistor QH senses Qref's collector and drives the PMOS that supplies the base current into vb, from which each stage's base is fed through a filter Rf and Cf. In power-down every base is clamped to vss.

### 1.2 Blocks

The macro contains the blocks listed in the following table.

| Block | Source | Contents |
|---|---|---|
| bw_lna | netlist/bw_lna.spice | top level: bw_core, T1, T2, Le2 and Ld2 |
| bw_core | netlist/bw_core.spice | the drawn core: every transistor, rppd and cap_cmim |
| bw_stage1, bw_stage2 | xschem/ | Q1 and Q2 with their drops, decoupling, DC blocks and emitter resistors |
| bw_bias | xschem/bw_bias.sch | beta-helper mirror, reference multiplier, bias filters, power-down clamps |
| bw_lshift | xschem/bw_lshift.sch | level shifter from vdd_logic to vdd, one for bias_en and one for precharge |
| bw_settle | xschem/bw_settle.sch | replica precharge driver and its switches onto vb1 and vb2 |
| bw_seq | rtl/bw_seq.sv | wake sequencer |

## 2 Ports

The ports of bw_lna are listed in the following table.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf_in | input | RF | 50 ohm, AC-coupled |
| rf_out | output | RF | 50 ohm, AC-coupled |
| vdd | supply | 1.35 to 1.65 V | amplifier and bias supply |
| vdd_logic | supply | 1.08 to 1.32 V | input side of the level shifters |
| vss | ground | | single ground and substrate tie, and the ground return of rf_in and rf_out |
| iref | input | 0.68 to 0.85 V | 50 uA reference current, sourced into the pin |
| bias_en | input | vdd_logic | high turns the bias on |
| precharge | input | vdd_logic | high drives vb1 and vb2 from the replica driver |

The sequencer's ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| clk | input | 200 MHz clock |
| rst_n | input | asynchronous reset, active low |
| enable | input | asynchronous wake request, high to wake |
| bias_en | output | to bw_lna |
| precharge | output | to bw_lna |
| ready | output | high once the bias has settled |

## 3 Operating conditions

The operating range and the corners of the sign-off are listed in the following table. Slow corners pair ss MOS with worst-case HBT, rppd and MIM models, fast corners the reverse. The noise figure is referred to a 290 K source at every temperature.

| Corner | MOS | HBT, rppd, MIM | vdd (V) | vdd_logic (V) | Temperature (C) |
|---|---|---|---|---|---|
| tt | tt | typical | 1.50 | 1.20 | 27 |
| ss_cold | ss | worst case | 1.35 | 1.08 | -40 |
| ss_hot | ss | worst case | 1.35 | 1.08 | 85 |
| ff_cold | ff | best case | 1.65 | 1.32 | -40 |
| ff_hot | ff | best case | 1.65 | 1.32 | 85 |

The source and load are 50 ohm. Both return to vss itself. Every figure is taken with no inductance between vss and the ground of the RF ports, and an inductance shared between them lowers mu and can bring it below 1. The reference is 50 uA, sourced into iref by a PMOS mirror on vdd in every bench (bench/bw_refsrc.spice), and the logic inputs are driven by the kit's sg13g2_buf_2 on vdd_logic.

## 4 RF performance

### 4.1 At the five corners

The following table gives the main figures at each corner (sp, noise, loop_gain and bias_loop benches, `signoff run signoff/beam_wake.toml` of the commit that carries this datasheet, extracted core). Gain, S11 and S22 are between 50 ohm terminations, and the noise figure comes from .noise with a noiseless 50 ohm source, referred to 290 K.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Gain at 28 GHz (dB) | 19.19 | 18.42 | 16.71 | 21.40 | 20.09 |
| Gain, least from 26 to 30 GHz (dB) | 18.03 | 17.24 | 15.62 | 20.32 | 18.99 |
| S11, worst from 26 to 30 GHz (dB) | -16.15 | -15.53 | -17.56 | -14.92 | -16.60 |
| S22, worst from 26 to 30 GHz (dB) | -8.86 | -8.10 | -7.86 | -9.35 | -8.89 |
| mu, least from 0.1 to 60 GHz | 1.121 | 1.119 | 1.118 | 1.128 | 1.124 |
| Noise figure at 28 GHz (dB) | 2.44 | 2.26 | 3.26 | 1.67 | 2.52 |
| Noise figure, worst from 26 to 30 GHz (dB) | 2.47 | 2.30 | 3.33 | 1.68 | 2.55 |
| Enabled power (mW) | 12.48 | 10.99 | 11.17 | 13.80 | 13.98 |
| Collector current of Q1 (mA) | 3.210 | 3.160 | 3.211 | 3.182 | 3.250 |
| Collector current of Q2 (mA) | 4.003 | 3.915 | 3.982 | 3.997 | 4.080 |
| Largest Vce of every npn13G2 (V) | 1.004 | 0.824 | 0.808 | 1.202 | 1.188 |
| iref pin (V) | 0.767 | 0.854 | 0.783 | 0.749 | 0.679 |
| Helper loop phase margin (deg) | 57.5 | 60.9 | 60.5 | 54.0 | 53.1 |
| Helper loop overshoot, 5 % iref step (%) | 3.10 | 3.96 | 3.15 | 2.49 | 1.70 |

Every row of the specification holds at every corner: gain at least 12 dB at 28 GHz and 10 dB from 26 to 30 GHz, noise figure at most 4.5 dB, S11 at most -8 dB, mu at least 1, Vce at most 1.3 V and enabled power at most 16 mW at tt. The noise figure at tt also meets the stretch goal of 3.0 dB. S22 is not a row of the specification and reaches -7.9 dB at ss_hot.

### 4.2 Curves

The S-parameters and the noise figure at the five corners are shown below (`make plots`: `signoff sim` of the sp and noise benches at each corner, extracted core).

![S21, S11 and S22 at the five corners, sp bench, extracted core](sparams.png)

![Noise figure at the five corners, noise bench, extracted core](noise_figure.png)

### 4.3 Mismatch

The bias is sampled in mismatch with 20 fixed seeds at tt, and at ff_cold for Vce and the wake, where the fast devices meet the smallest drops. The worst sample of each row is listed in the following table (same run).

| Figure | Limit | Worst sample | Where | Range of the samples |
|---|---|---|---|---|
| Gain at 28 GHz | 12 dB min | 18.27 dB | tt sample 8 | 18.27 to 20.13 dB |
| S11, 26 to 30 GHz | -8 dB max | -13.60 dB | tt sample 8 | -19.18 to -13.60 dB |
| mu, 0.1 to 60 GHz | 1 min | 1.118 | tt sample 14 | 1.118 to 1.125 |
| Vce of every npn13G2 | 1.3 V max | 1.250 V | ff_cold sample 14 | 1.148 to 1.250 V |
| Enabled power | 16 mW max | 14.05 mW | tt sample 8 | 11.32 to 14.05 mW |
| Noise figure, 26 to 30 GHz | 4.5 dB max | 2.57 dB | tt sample 1 | 2.38 to 2.57 dB |
| Wake, enable to 2 % | 100 ns max | 59.2 ns | tt sample 18 | 52.9 to 59.2 ns |
| Wake at ff_cold | 100 ns max | 61.0 ns | ff_cold sample 4 | 51.3 to 61.0 ns |

The merged extraction draws the kit's 3 nm spread of MOS width and length once for each merged instance, where the schematic draws it for each instance, so that part of the mismatch is larger here than on the schematic.

### 4.4 Linearity

The model's input IP3 at 28 GHz (model bench, section 6) lies between -10.8 dBm (ff_cold) and -7.5 dBm (ss_hot), above the stretch goal of -14 dBm at every corner, and stage 2 sets almost all of it. The transistor two-tone run (`make two_tone`, outside CI: bench/two_tone.sp through bench/long.toml on the extracted core, tones at 27.95 and 28.05 GHz, fixed 0.25 ps step) gives the figures in the following table. IIP3 is referred to the available power of each tone and is read at -50 dBm per tone, where the IM3 slope is 3.0.

| Figure | tt | ss_hot |
|---|---|---|
| IIP3, transistors, read at -50 dBm per tone | -8.56 dBm | -7.25 dBm |
| IIP3 read at -40 dBm / -30 dBm per tone | -8.67 / -10.12 dBm | -7.26 / -7.78 dBm |
| IIP3, model | -9.48 dBm | -7.49 dBm |
| OIP3, transistors | 10.59 dBm | 9.41 dBm |
| IM3 slope, -50 to -40 dBm / -40 to -30 dBm | 3.02 / 3.28 | 3.02 / 3.10 |
| Numerical floor below IM3 at -50 dBm | 51.9 dB | 47.8 dB |
| CPU time | 943 s | 948 s |

The model lies 0.9 dB below the transistors at tt and 0.2 dB below at ss_hot. At -30 dBm per tone the amplifier already leaves the weak-signal region at tt (slope 3.28), so an intercept read there comes out 1.6 dB low.

## 5 Wake and power-down

### 5.1 Sequence

The sequencer has four states, listed in the following table. Enable passes a two-stage synchroniser, so bias_en and precharge rise about 15 ns after enable. Enable low or rst_n low clears the state register asynchronously, so bias_en and precharge fall at once, without the clock.

| State | bias_en | precharge | ready | Leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | enable is seen high |
| PRECHARGE | 1 | 1 | 0 | 6 clock cycles (30 ns) have passed |
| SETTLE | 1 | 0 | 0 | 9 more cycles have passed |
| READY | 1 | 0 | 1 | enable is seen low |

### 5.2 Wake at the five corners

In the wake bench enable rises 20 ns into the run with no RF input, the sequencer is co-simulated in Icarus through d_cosim and drives bias_en and precharge through the kit's buffers, and the run ends more than 300 ns after the release of precharge. A current is settled once it stays within 2 % of its mean over the last 20 ns. The following table gives the wake figures at each corner (wake, model_wake, function and pd benches, `signoff run signoff/beam_wake.toml` of the commit that carries this datasheet, extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Enable to both currents within 2 % (ns) | 53.0 | 61.4 | 62.8 | 51.7 | 54.3 |
| Enable to release of precharge (ns) | 45.2 | 45.3 | 45.3 | 45.2 | 45.2 |
| Enable to ready (ns) | 90.1 | 90.1 | 90.1 | 90.1 | 90.1 |
| Ready after settling (ns) | 37.1 | 28.7 | 27.3 | 38.5 | 35.8 |
| Residual of vb1 at release (mV) | -0.80 | -1.65 | -1.32 | 0.74 | 0.42 |
| Residual of vb2 at release (mV) | -0.86 | -1.75 | -1.52 | 0.73 | 0.38 |
| Largest Vce of every npn13G2 during the wake (V) | 1.527 | 1.378 | 1.375 | 1.680 | 1.676 |
| Largest Vce of Qref and QH above 1 uA (V) | 0.914 | 0.986 | 0.901 | 1.022 | 1.148 |
| Model gain within 1 dB of final (ns) | 28.0 | 31.1 | 30.8 | 26.8 | 26.0 |
| Tone gain after ready, -40 dBm (dB) | 18.66 | 17.88 | 16.12 | 20.98 | 19.61 |
| Power-down supply current, reference off (uA) | 0.035 | 0.023 | 0.044 | 0.027 | 0.067 |
| Largest Vce in power-down (V) | 1.500 | 1.350 | 1.350 | 1.650 | 1.650 |

Both collector currents settle 52 to 63 ns after enable, against 100 ns, and ready rises 27 to 39 ns after they do. The model's gain, fed the currents of the same wake, is within 1 dB of final 26 to 31 ns after enable, during precharge, because the gain is within 1 dB of its final value once both currents pass about 60 % of theirs. During the wake a collector falls from vdd while its current rises, so Vce passes 1.3 V for a few nanoseconds (1.68 V at ff_cold) with the base on the precharge driver. The 1.3 V row is the enabled steady state (section 4.1). In power-down every collector rests at vdd with its base clamped to vss, and no transistor whose base is fed from a current source conducts 1 uA above 1.3 V.

![Wake at ss_hot, wake bench, extracted core](wake_ss_hot.png)

### 5.3 Envelope of a tone through a wake

The transistor envelope run (`make envelope`, outside CI: bench/envelope.sp through bench/long.toml on the extracted core) sends a -40 dBm tone at 28 GHz from before enable through a whole wake with the co-simulated sequencer, and demodulates the output over whole tone periods. Its step is held to 0.5 ps. The results are listed in the following table beside the model's gain on the wake's currents (model_wake bench, section 5.2).

| Figure | tt | ss_hot |
|---|---|---|
| Gain before enable | -23.0 dB | -22.1 dB |
| Final gain | 19.13 dB | 16.65 dB |
| Enable to gain within 1 dB of final, transistors | 28.0 ns | 30.7 ns |
| Enable to gain within 1 dB of final, model | 28.0 ns | 30.8 ns |
| Ready after the gain has settled | 62.1 ns | 59.4 ns |
| CPU time | 683 s | 652 s |

The gain stays near -23 dB until about 26 ns after enable, while precharge drives vb1 and vb2 up, then reaches its final value within about 2 ns and stays within 0.1 dB of it across the release of precharge.

![Gain of a -40 dBm tone through a wake at tt, envelope bench, extracted core](envelope_tt.png)

The function bench, whose step limit is that of the wake bench, reads its tone gain about 0.4 dB low (18.66 dB at tt against 19.13 dB here), because gear integration at about 26 points a period damps the coils. Its row is 12 dB, so the bias is on the safe side.

### 5.4 Power-down and supply order

With bias_en low every supply path of the core is off and every base is clamped to vss. The figures below come from the pd, lshift and supply_order benches of the same sign-off run. Power-down current is taken from a transient with the bench reference off, and the supply_order bench raises vdd alone, with vdd_logic at 0, at ramps of 1 ns to 10 us with the reference off and on.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Power-down supply current, reference off | 5 uA max | 0.067 uA | ff_hot |
| The same at the crossings of vdd and vdd_logic | 5 uA max | 0.178 uA | ff_hot, 1.65 V with 1.08 V |
| Supply current with vdd up alone, reference off | 5 uA max | 0.061 uA | ff_hot |
| Supply current with vdd up alone, every ramp, reference off and on | 5 uA max | 0.605 uA | ff_cold, 1 ns ramp, reference on |
| en and pre with vdd up alone | 0.1 V max | 58 nV | ff_hot, 10 us ramp, reference on |
| enb and preb with vdd up alone | 1.3 V min | 1.35 V | ss_cold (vdd 1.35 V) |
| Level shifter delay, worst edge | 2 ns max | 1.82 ns | ss_cold, 1.35 V with 1.08 V |

The level shifters power up low from vdd alone, and the bias stays clamped off until the reference mirror carries current, so vdd without vdd_logic or without the reference turns nothing on.

## 6 Noise and gain model

### 6.1 Method

The model (model/) builds the amplifier as stage 1, T2 and stage 2 in cascade. Each block is characterised alone by ngspice at the corner of the run, on the netlist that the run signs off, and its S-parameters and noise parameters (Fmin, Rn and Gamma_opt) come from an .sp noise analysis from 26 to 30 GHz (model/stages.py).

- Stage 1 is T1 with Q1, from rf_in to c1. T1's emitter winding couples to its primary, so T1 and Q1 form one feedback network, and T1's loss is part of stage 1's noise parameters.
- T2 is the passive transformer model from c1 to b2, with vc1 and vb2 on ground.
- Stage 2 is Q2 with Le2, Ld2 and the output match, from b2 to rf_out.

Each stage keeps the whole core around it, biased as in the amplifier. The amplifier is cut at T2, and the four nets that T2 joined (c1, vc1, b2 and vb2) are fed from 50 ohm Thevenin sources whose open-circuit voltages restore the voltage and current that T2 gave them in the amplifier's operating point, so a stage's port is a 50 ohm measurement port at the amplifier's bias. Each stage run starts from nodesets at the amplifier's operating point and must bring both emitter voltages back within 0.1 % of the amplifier's.

ngspice refers a two-port's noise to the circuit's temperature T. Against the standard 290 K source the model uses Fmin(290 K) - 1 = (Fmin(T) - 1) T / 290 and Rn(290 K) = Rn(T) T / 290, with Gamma_opt unchanged, which for a passive block of loss L gives F = 1 + (L - 1) T / 290 (model/cascade.py). The cascade is scikit-rf's noisy two-port cascade, which carries each block's noise as the correlation matrix of its chain (ABCD) form. Gain is |S21|^2 of the same cascade between 50 ohm terminations.

The wake model (model/envelope.py) characterises both stages at 14 reference currents, from a tenth of the design value up to 10 % past the largest current of the wake, and interpolates each stage's S-parameters at 28 GHz in its own collector current. Fed the collector currents of a wake of the amplifier with the co-simulated sequencer (the wake bench's deck, run by the model_wake bench itself), it gives the gain at each instant with T2 between the stages.

The model's IIP3 (model/linearity.py) is a third-order Volterra estimate. Each stage's collector current is fitted as a polynomial of its base-emitter voltage from a DC sweep with self-heating off, and the square term's products at the tone spacing (100 MHz) and at the second harmonic, fed back to the junction by the bias network and the degeneration, are added to the cubic term. The amplifier's own transfers at 28 GHz carry each stage's distortion current to the output.

### 6.2 Agreement with the transistors

The following table sets the model beside the transistors at each corner (model bench, `signoff run signoff/beam_wake.toml` of the commit that carries this datasheet, extracted core). Both sides are simulated on the same netlist at the same corner, and the transistors' noise figure comes from .noise of the whole amplifier, as in the noise bench.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Noise figure at 28 GHz, model (dB) | 2.434 | 2.259 | 3.263 | 1.666 | 2.516 |
| Noise figure at 28 GHz, transistors (dB) | 2.436 | 2.260 | 3.265 | 1.668 | 2.520 |
| Difference (dB) | 0.0024 | 0.0011 | 0.0015 | 0.0028 | 0.0039 |
| Model noise figure, worst from 26 to 30 GHz (dB) | 2.470 | 2.296 | 3.329 | 1.681 | 2.548 |
| Stage 1 alone from 50 ohm at 28 GHz (dB) | 2.330 | 2.158 | 3.097 | 1.598 | 2.410 |
| NFmin of stage 2 at 28 GHz (dB) | 0.939 | 0.847 | 1.493 | 0.513 | 0.929 |
| T2 dissipative loss at 28 GHz (dB) | 0.751 | 0.751 | 0.751 | 0.751 | 0.751 |
| Gain at 28 GHz, model (dB) | 19.20 | 18.43 | 16.72 | 21.43 | 20.11 |
| Gain at 28 GHz, transistors (dB) | 19.19 | 18.42 | 16.71 | 21.40 | 20.09 |
| Model gain, least from 26 to 30 GHz (dB) | 18.03 | 17.25 | 15.62 | 20.33 | 19.00 |
| Model IIP3 at 28 GHz (dBm) | -9.5 | -8.2 | -7.5 | -10.8 | -10.3 |
| Model IIP3, stage 2 alone (dBm) | -9.4 | -8.1 | -7.3 | -10.7 | -10.2 |

The model agrees with the transistors within 0.004 dB of noise figure and 0.03 dB of gain at every corner, against the specification's 0.4 dB. The cut at T2 is exact but for the RF return of vc1 and vb2, which the T2 deck takes as ideal grounds and the core provides with its decoupling and filter capacitors. Stage 2 adds about 0.1 dB to stage 1's noise figure from 50 ohm, since T2 presents a source close to its optimum and stage 1 has about 10 dB of available gain.

### 6.3 Planted fault

The circuit fault tests/faults/stage1_decoupling_small.patch enters CD1, the decoupling capacitor of vc1, as 5 um square instead of 50 um, in the schematic and the layout alike. vc1 then no longer grounds T2's primary at 28 GHz, which the model's cut at T2 takes for granted. In the sign-off run the fault's model_nf reads 0.47 to 0.75 dB at the five corners (0.75 dB at ss_hot) against 0.4 dB, so the row catches it. At tt the faulty amplifier still meets the gain and noise rows, with 14.6 dB and a noise figure of 3.06 dB at 28 GHz, against the model's 19.2 dB and 2.43 dB (the fault's model run at tt in the same sign-off run, on the extraction of the faulty layout).

## 7 Sequencer

### 7.1 Function

bw_seq (rtl/bw_seq.sv) is synthesisable SystemVerilog. Every output is a bit of the state register, so no output can glitch. Enable and rst_n clear the synchroniser and the state register asynchronously, and only the release of the clear waits for two clock edges. The counts are parameters (PRECHARGE_CYCLES = 6, SETTLE_CYCLES = 9). Its self-checking Icarus testbench (tb/bw_seq_tb.sv, seq_sim bench) makes 12275 checks with no failure and finds no output unknown after reset, with the clock stopped in each state among its cases.

### 7.2 Implementation

flow/run_flow.py runs the kit's stock OpenROAD flow on the RTL with the sg13g2 standard cells and a 200 MHz clock, repaired at the slow and fast Liberty corners together, and then times the routed layout at each corner alone with a 5 % derate on cell and net delays and the RC scaled by 1.11 (slow) and 0.89 (fast). The results are listed in the following table (seq_flow bench of the sign-off run, with the per-corner slacks from its command log).

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| Setup slack | 2.064 ns | 2.500 ns | 0 ns min |
| Hold slack | 0.379 ns | 0.125 ns | 0 ns min |
| Violations after detailed route | 0 | | 0 max |

The block holds 9 flip-flops in about 50 cells (891 um2) on a die of 97.6 um by 97.6 um, whose size the stock power grid's TopMetal straps set. The flow takes about 45 s. The testbench also runs on the routed netlist with the kit's cell models in Icarus, without timing (the models' specify blocks are left out), and gives 0 errors in 12275 checks and no unknown output after reset. In the co-simulated benches precharge is released 45.2 ns and ready rises 90.1 ns after enable (section 5.2).

## 8 Layout

![Layout of bw_core](bw_core_layout.png)

bw_core is drawn by the Magic Tcl scripts in layout/ (`make layout`): the two stages in a substrate ring at the bottom, the bias, switches and level shifters in a band above them, and the filter and bypass capacitors at the top. The npn13G2 devices are the kit's KLayout PCells, and EXTBlock is added to every rppd after Magic writes the GDS. `make pex` extracts the layout with `signoff extract` (capacitance only) and merges the MOS fingers that share four nets, model, width and length into one instance each (763 instances into 123), since ngspice finds no operating point in some mismatch samples on Magic's finger-by-finger netlist.

The figures of `signoff run signoff/bw_core.toml` on the same commit are listed in the following table.

| Figure | Value |
|---|---|
| Area | 111733 um2 |
| Wiring capacitance extracted | 2438.5 fF |
| DRC errors (kit deck) | 0 |
| LVS | match |
| Largest Vce of every npn13G2, enabled and settled, on the extracted core | 1.202 V at ff_cold |
| Planted layout fault (a via stack left out) | caught by LVS |
| Verdict | SIGNOFF PASS |

## 9 Sign-off status

CI (.ci/run) builds everything from source in a clean clone, runs pytest and then `signoff run` on both configurations. signoff/beam_wake.toml (kind models) holds every row of the specification and the project's own rows, and judges them on the extracted core at the five corners and in mismatch. signoff/bw_core.toml (kind analog) holds the drawn core's DRC, LVS and its Vce row. Both end SIGNOFF PASS, and signoff/pending lists nothing.

Four planted faults, each a patch that the sign-off applies to a copy of the project, are caught. They are listed in the following table.

| Fault | Patch | Caught by |
|---|---|---|
| Q1's collector drop entered at a third of its length | tests/faults/stage1_drop_length.patch | vce_max (1.43 V at ff_cold) |
| CD1 entered 5 um square instead of 50 um | tests/faults/stage1_decoupling_small.patch | model_nf (0.47 to 0.75 dB) |
| A via stack left out between Q2's collector and the output capacitor | tests/faults/layout_cout_via.patch | LVS of bw_core |
| Precharge count loaded with 1, one cycle short | tests/faults/seq_short_precharge.patch | seq_bench |

The crossings of the specification's ranges (slow and cold or hot at 1.65 V, fast at 1.35 V, passives against transistors) were run on the schematic before the core was drawn and are recorded in doc/crossings.md. They were not run again on the extraction. The two-tone and envelope runs of sections 4.4 and 5.3 are make targets outside CI and were run at tt and ss_hot only.

# beam-wake design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic, except in section 5, which names the netlist of each.

## 1 RF stages

The figures of this section come from the design decks stage_chain, stage_mu and stage_zopt2 with the ideal stand-in bias, at the corners named, except those of 1.4, which come from the sp bench at tt.

### 1.1 Stage 2 alone unstable

With Le2 of 100 pH and Ld2 of 400 pH, stage 2 alone had |S11| above 1 from 4 to 20 GHz (mu about -1). The inductive collector load below the band acts on Cbc and gives a negative input conductance. The coils were searched with the mu of all four sub-two-ports in the objective, which gave Le2/Ld2 of about 0.6, and a 680 ohm rppd from rf_out to vss holds mu above 1 at low frequency.

### 1.2 Stage 1 alone at the edge of stability

Stage 1 alone sat at mu 0.998 to 1.0 from 0.1 to 22 GHz, because its only load is a nearly lossless collector winding. RP1 (1.5 kohm rppd across the T2 primary) brings it to 1.05, for about 1 dB of gain and 0.1 dB of noise figure.

### 1.3 S11 lost on the real schematic

S11 fell to -8.5 dB at ff_cold when the exploration netlist was replaced by the schematics (rppd parasitics, the rf_in wire load). T1 and Cin were tuned again on the schematics at four corners. A first retune reached -23 dB but raised the noise figure to 3.1 dB, so S11 was no longer rewarded below -13 dB.

### 1.4 Stage currents 10 to 14 % low

With the real bias the collector currents were 2.74 and 3.61 mA. The coils' series resistance adds to the emitter degeneration at DC (3.5 ohm in the T1 emitter winding, 1.3 ohm in Le2). RE1 and RE2 were reduced to 12.6 and 11.7 ohm, so the totals stay at 16 and 13 ohm, and the drops were raised to hold Vce.

### 1.5 Passband low and noise match partial

The gain peaks near 25.5 GHz at tt rather than 28.5 GHz, and T2 presents 58 + j73 ohm rather than Zopt2 of 91 + j92 ohm. A retune that flattened the band moved the presented impedance to 30 + j62 ohm, where stage 2 is noisier than with a conjugate match. One that kept the noise match needed Ld2 of 400 pH, which makes stage 2 alone unstable. Neither was kept. The gain at 30 GHz is still above 15 dB at ss_hot.

## 2 Bias, level shifter and precharge

The figures of 2.1 to 2.7 and 2.9, and the first two sentences of 2.8, come from the bias_wake and bias_pd design decks, with stand-ins for the stages, and from probe decks that were not kept, at the corners named. The others come from the sp, wake, function, supply_order and lshift benches run through `signoff sim`, on the schematic, at the corners and deck parameters named. For 2.14 and 2.15 they also come from copies of the sp and wake decks with meter sources and extra probes, and for 2.16 to 2.19 from copies of the wake bench with extra probes and from a deck of bw_settle alone with its filter capacitors and a held vb, none of them kept. The figures of 2.16 to 2.19 were taken before the changes of 2.14 and 2.15 were merged. For 2.20 they also come from copies of the wake bench with meter sources in the iref units, the feed, the replica and the switches, and with extra probes, not kept.

### 2.1 Replica source without a reference

A PMOS source driven only from the logic would vary about 30 % over corners and move the replica voltage by about 20 mV. The replica source is mirrored from iref.

### 2.2 Weak hv PMOS at ss_cold

A 100u/1u sg13_hv_pmos needs 1.23 V of Vsg for 400 uA at ss_cold. The reference PMOS devices are 200u/0.5u units.

### 2.3 PMOS switch resistance

A PMOS switch with its n-well on vdd is 2 to 5 times more resistive than one with the n-well on the replica node. The switches have their wells on the replica node.

### 2.4 Charge injection at release

A 1 ns switch gate edge injected 33 to 37 mV. The switch gate now rises in about 4 ns, so the charge returns to the replica, and dummy switches of a third of each switch's width cancel the rest (no dummy gave +17 mV, half width -8 mV, a quarter +4.5 mV).

### 2.5 Multiplier units switched at their sources

With source switches, the unit sources floated to 0.63 V in power-down, and at enable the iref line dropped 120 mV, which only 50 uA could restore. The switches are in the drains.

### 2.6 Loop overshoot at a 30 MHz crossover

A crossover near 30 MHz (compensation of 5 to 7 pF) gave 19 to 32 % overshoot with precharge low. Below the zero of Rf Cf, vb acts as a second integrator. The compensation is 2.4 pF and the crossover is about 95 MHz, with 5 to 7 % overshoot.

### 2.7 Loop that only sources

Without the 100 uA bleed from vb, overshoot was 27 to 44 %. The bleed is kept (design review case R2-1).

### 2.8 Level shifter without vdd_logic

With vdd_logic at 0 one latch node floated, and outb sat at 0.52 V at ss_cold. An NMOS cross-couple was added so that the latch would hold from vdd alone, but it did not make its state certain. The latch settled by the balance of its pull-ups and node capacitances, and the supply_order bench, with en and pre read at its end, found en at vdd at tt, ss_cold, ff_cold and ff_hot and pre at vdd at ff_cold (200 ns ramp, reference off). With the reference on (iset of 50 uA) and vdd_logic still at 0, the macro drew 8.7 mA from vdd at tt and 12.3 mA at ff_cold. The corners that failed also changed with the ramp time, from 1 ns to 10 us.

The first stage of each shifter is now an inverter on vdd driven by in (MP1, MN1), so en and pre follow in, which stays low while vdd_logic is absent. A detector on vdd (MPD, MND) holds logic_off high until vdd_logic reaches 0.52 to 0.72 V, and MNK then clamps in_hv to vss, so enb and preb sit at vdd. At every corner, with vdd ramps of 1 ns, 200 ns, 1 us and 10 us and the reference off and on, the supply_order bench reads en at most 0.15 uV, pre at most 0.06 uV, enb and preb at vdd, and at most 0.071 uA from vdd and vdd_logic (ff_hot, 1 ns ramp, reference on). During a 1 ns ramp pre peaks at 0.46 V through coupling (ss_cold), below the threshold of the switches it drives. Each detector draws 34 nA at most, at ff_hot with vdd_logic 1.08 V against vdd 1.65 V.

### 2.9 Filter capacitor above the kit's PCell range

One 20 pF cap_cmim exceeds the 8 pF that the kit's PCell draws. Each filter capacitor is three devices of 66.5 um.

### 2.10 Replica source left on while enabled

The replica source ran from bias_en until precharge had been seen. In an operating point with precharge never asserted it stayed on, so the sp bench read 16.6 mW at tt. A macro enabled without a precharge pulse would burn it for good. The replica source is now on only while precharge and bias_en are both high.

### 2.11 Precharge that did not precharge

The replica source gate followed vbp, which starts at vdd in power-down and is slewed by 400 uA, so the source stayed off for 15 to 20 ns after enable. When the PMOS switches closed, their gate edge pulled the unpowered replica node to -0.85 V. vb1 was still 0.08 V 35 ns after enable at ss_cold, and the helper loop slewed the bias alone with QH in hard saturation, where ngspice stopped with a time step too small at ss_cold and ss_hot. The replica source now has its own diode fed from 20 iref units during precharge, and is on 3 to 5 ns after enable. NMOS switches beside the PMOS ones charge vb1 and vb2 from 0 V. After release the 1 mA is steered into a dummy diode rather than switched off, because switching it off knocked iref down 34 mV and dipped both collector currents by 17 %. The wake bench now settles in 62 to 80 ns at the five corners.

### 2.12 Helper saturated at wake

With the precharge working, QH still saturated for about 10 ns at wake (Vce about 0.06 V at ss_cold), because Qref stays off until vb nears its final value and MP2's 400 uA then flows into QH's base. ngspice stopped in that state at ss_hot in the function bench. A clamp from qref_c to vb let the function bench pass at tt but failed the wake bench at ss_cold. The loop is now held while precharge is high: MNC5 clamps qref_c to vss, so QH is off and the replica alone sets the bias nodes. At release Qref is already at its current and the loop takes over without slewing. The wake bench settles in 73 to 82 ns at the five corners (schematic), and the function bench runs at all five.

### 2.13 Level shifter delay at the crossings of the supply ranges

With the detector in place and the NMOS cross-couple removed, the en rise at ss_cold with vdd 1.65 V and vdd_logic 1.08 V rose from 2.2 to 3.6 ns, because MN1 on 1.08 V of gate drive barely beat MP1 on 1.65 V. PMOS devices gated by in and in_n in series with the latch pull-ups removed that fight, but the fall of en then waited for in_n and both latch nodes in turn and took 2.8 ns at 1.35 V against 1.08 V. These figures come from the lshift bench with trial netlists that were not kept. The first stage is now an inverter on vdd driven by in directly, whose PMOS turns on with a Vsg of vdd as soon as in falls, so the en fall no longer waits for in_n. The worst edge of en, enb, pre and preb is 1.12 ns (enb rise at ss_cold, 1.35 V against 1.08 V), where the latch gave 2.28 ns (enb fall at ss_cold, 1.65 V against 1.08 V). While in is high MP1 conducts at a Vsg of vdd - vdd_logic, which gives 6 uA for each shifter at ff_hot with 1.65 V against 1.08 V, only while the macro is enabled.

### 2.14 Helper collector left floating through precharge

With MNC5 holding qref_c at vss, QH was off, MPU2 released helper_c at enable and MPHD carried no current, so helper_c floated. The precharge of vb from 0.47 to 0.92 V coupled it through MPH to 1.750 V at ff_cold, 0.10 V above vdd, and QH turned on from a Vce of 1.749 V with its base fed by MP2. Until QH pulled helper_c down, MPH delivered nothing and ic1 fell to 1.99 mA at 80 ns. An iref unit (MN12, switched by MNS12 on pre) now sinks 50 uA from helper_c during precharge, and the qref_c clamp passes through a diode-connected npn13G2 (QC), so qref_c rests one Vbe up and QH is close to conduction at release. MNC5 is 20 um wide, because at 4 um it dropped 0.35 V at 400 uA and Qref conducted at a Vce of 1.24 V early in precharge. The largest Vce of Qref and QH while conducting is now 1.14 V (QH at ff_hot), and the wake bench settles in 67 to 71 ns at the five corners. QH still takes 5 to 7 ns to relieve the hold unit after release, which leaves a dip of about 9 % in ic1 near 75 ns at tt.

### 2.15 Stage currents low at low supply

The collector currents were 5 to 14 % under 3.2 and 4.0 mA (ic1 2.74 mA at ss_cold, 3.05 mA at tt). Operating points of the sp bench with meter sources at tt, ss_cold and ff_hot split the error at ss_cold into three parts. The bench reference gave 46.8 uA (see 4.4). The x8 units carried 7.5 % less than the iref diode, because their drains sat at 0.33 V against its 0.85 V. MP2 carried 2.4 % less than MP1 at 0.48 V of Vsd against 0.95 V. At tt the three parts were 2.5, 2.6 and 0.7 %. The drain switches of the units are now cascodes biased from vcas (MPK and the narrow diode MNK, off in power-down), and the iref input has a matching cascode (MNS0), so its drain and the units' drains sit at the same voltage, 0.19 to 0.55 V over the corners. MNB keeps iref a diode in power-down. MP1 and MP2 are 400u/1u. A first vcas feed of 2u/2u left the operating point unsolved at ss_cold, and 4u/1u converges at every corner. The sp bench now gives ic1 3.160 to 3.252 mA and ic2 3.915 to 4.083 mA, within 2.2 % at the five corners, at 13.8 mW at tt. Because the iref input now runs at a lower drain voltage, the pin is 7 to 15 mV higher, and the other iref units (bleed and replica feed) carry a few percent more. The wake residual at release moved from -4.6 to +3.5 mV at tt. A first vcas feed gated by enb drew 14 to 53 uA in the supply_order bench, where the level shifters leave en high with vdd_logic at 0, so the feed is now gated by noref and stays off without the reference.

### 2.16 Replica feed left on after release

The 20 iref units of the replica feed were steered into a spare diode after release, which cost 1.34 mW at tt (sp bench, 13.05 mW). The feed gate is now a net of its own, joined to iref by MPF during power-down and precharge. After the switches open, MPF isolates it and the drain is then cut, so the charge that the units take on turning off stays on their own gate. The sp bench reads 11.71 mW at tt.

MPF first had its well on vdd. Body effect then held the feed gate 60 mV above iref, and the source gave 6.1 mA in place of 4 mA at tt. Its well is on iref. The half-size dummies on both sides of MPF left a net charge of 8.6 mV on iref when they switched with MPF, and a 16 to 19 mV spike of 1 ns when they switched after it. MPL3 now raises the MPF gate in about 5 ns, and the largest departure of iref in the 30 ns after release is +5.8 to +11.0 mV at the five corners, in two lobes of opposite sign a few nanoseconds wide. A slower gate (0.5u/2u) let the drain cut overlap MPF, which pulled iref down by 7.7 mV and stretched the wake to 100.9 ns at ss_hot.

### 2.17 Precharge that ended early

At ss_cold and ss_hot, vb1 came within 5 mV of its final value 69 and 70 ns after enable, after the release at 45 ns. The NMOS switches lost their gate drive above about 0.45 V, and the PMOS switches, with a source-gate voltage of only the replica voltage, carried about 1 mA each while the replica diode took the rest of the source current. The NMOS switch gates are now bootstrapped by CB to 2.6 V at ss_cold and 3.1 V at ff for a bulk phase that RT and CT end 11 ns (tt) to 18 ns (ss) after precharge rises. vb1 then comes within 5 mV of final 25 to 36 ns after enable, and the PMOS switches finish alone, so the charge that the NMOS switches release on turning off is returned before the release.

The release residual then showed a second fault. MNRS dropped 0.32 V at ss_hot, so the feed units ran at 0.18 V drain and gave 0.82 mA, and MPS gave 80 % of its nominal current while Qref got 87 %. With a 200 ns precharge the replica settled 11.7 mV (ss_hot) and 5.7 mV (ff_hot) below the final vb1. At 30 ns the enable kick on iref still raised the feed by 6 to 12 %, which had hidden most of this. MNRS is five times wider, so the feed units share the drain voltage of the x8 units, and MPRD sets MPS to 3.85 times the feed. The residual at release is now -0.2 to -2.2 mV at the five corners (wake bench), from -4.5 mV at tt and -10 mV at ss_hot.

A capacitor from the feed gate to the falling released node was tried against the kick. It cancelled the kick at tt but overcompensated at ss, where the feed then started 30 % low and slowed the bulk charge, so it was removed. The charge that the PMOS switches and their dummies inject on release still ranges from -3.2 mV (ss_cold) to +1.8 mV (ff_hot), measured with bw_settle alone.

### 2.18 Operating point that fell back to a transient one

With the new driver, dynamic gmin, true gmin and source stepping all failed in the sp bench at tt, which then took its operating point from a transient one, and the wake bench stopped at tt with a time step too small. Which change tipped it varied without a pattern (leaving out MPBT made it converge, driving the switch gates from a plain inverter did not), and itl1=300, gminsteps=100 and srcsteps=100 did not help. A 1 Tohm shunt on every node (rshunt in the [spice] options) lets dynamic gmin stepping complete in the sp and wake benches at all five corners. A megohm PMOS from iref to the feed gate, tried first, leaked the charge of the drain cut back into iref and stretched the wake at tt to 81 ns, so it was removed.

### 2.19 Replica units that shared one mismatch draw

The feed units, the source, its reference and the replica were each one instance with m or a large Nx, so each took one mismatch draw. Over the 20 mismatch samples of the wake bench at tt, the residual at release spread from -13.8 to +13.0 mV. Each unit is now its own instance (20 feed units, 10 source units, 4 reference units and the replica as 2 x Nx=5, as Q2), and the spread is -7.0 to +9.8 mV, with a wake of 72.8 to 76.5 ns. At ff_cold it is -5.8 to +8.3 mV (from -11.5 to +11.0), with a wake of 68.8 to 72.2 ns.

### 2.20 Release with iref still relaxing

When the changes of 2.14 to 2.19 were merged, the wake bench left vb1 high at release by 9.4 mV at tt, 17.6 mV at ss_cold and 19.2 mV at ss_hot, and ss_cold settled in 79.0 ns. Meter sources showed that 0.5 ns before release the iref diode MN0 still carried 53.2 to 57.5 uA against 49.8 to 50.0 uA at the end of the run, so every iref unit was still high. The feed units carried another 6 to 11 % over MN0, because the feed gate trailed 2.5 to 6.7 mV above iref through MPF and their drains sat 82 to 231 mV above d0. The replica therefore ran 10 to 21 % above the final current of Q2. The switch drop was no part of it: the switches carried under 40 uA at release, from vb1 and vb2 back into the falling replica, and vb1 stood 0.4 to 1.5 mV above the replica.

The excess is the tail of a kick at enable. MNB opens when en rises, but MNS0 conducts only once vcas is up, and MPK took 8 ns to raise vcas at ss_cold, so the iref diode stood open for 3 to 4 ns. Meanwhile the bench reference and the channel charge that the feed and bias units give up as their drains rise from vss drove iref about 100 mV high. The node carries 33 gates of 40u/1u and relaxes with their capacitance over the gm of MN0, about 11 ns at tt, and the 29 ns from en to release left iref 5 to 17 mV above its final value.

The feed units are now 10u/1u, a quarter of an iref unit. The feed takes 250 uA, gives up a quarter of the charge and adds a quarter of the gate capacitance. MPRD is four units of 32u with 3 fingers, which sets MPS at 15.6 times the feed. MNRS is 20u/0.45u with 2 fingers and holds the feed drains 9 mV below to 122 mV above d0. At 12u the feed drains at ss_hot fell to 183 mV and the feed units ran 4 % under MN0. MPK is 16u/1u with 2 fingers and MNK 4u/1u, at the former density, so vcas rises in 2.6 to 3.6 ns after en. vcas settles up to 48 mV higher than before (ss_cold), and the drains of the x8 units follow it. The vcas branch adds 0.11 mW at tt (sp bench, 12.49 mW).

At release MN0 now carries 0.6 to 1.7 % above its final current (ss_hot the most), and the replica current is within 1.6 % of the final current of Q2. The wake bench gives the figures in the following table, before the change (merge commit 8b569e0) and after it, at the five corners.

| Corner | settle_ns before | settle_ns after | residual_vb1_mv before | residual_vb1_mv after | ic1_release_pct before | ic1_release_pct after |
|---|---|---|---|---|---|---|
| tt      | 64.7 | 55.8 | +9.42 | -0.67 | -12.9 | -9.2  |
| ss_cold | 79.0 | 62.7 | +17.6 | -1.72 | -20.1 | -8.7  |
| ss_hot  | 65.2 | 59.6 | +19.2 | -1.15 | +18.7 | -7.5  |
| ff_cold | 66.8 | 55.8 | +7.36 | +0.79 | -21.5 | -7.7  |
| ff_hot  | 61.7 | 59.7 | +9.44 | +0.71 | -13.8 | -11.1 |

Over the 20 mismatch samples of the wake bench the wake is 55.7 to 66.0 ns at tt and 52.8 to 67.1 ns at ff_cold, and the residual spreads from -4.2 to +9.1 mV and from -2.1 to +8.6 mV, close to the spread of 2.19 although the feed has a quarter of its former area. Ready follows settling by 27.5 to 34.3 ns at the five corners and by at least 23.0 ns in the samples.

The dip of ic1 after release is smaller because Qref no longer saturates during precharge. With the replica high, the base voltage asked more of Qref than MP2 gave, so Qref saturated and held qref_c near 0.45 V at tt, with QC and QH off, and QH began to conduct 8 ns after release. Now QC takes a surplus of about 6 uA, qref_c rests near 0.71 V, and QH conducts within 4 ns. QH still starts from about 6 uA against its final 56 uA, so when MNS12 opens, helper_c rises and MPH gives about 35 uA for 2 to 4 ns, until qref_c has climbed the last 80 mV. A smaller dip needs QH near its final current at release. qref_c rests one Vbe of QC above MNC5 at the surplus of MP2 over Qref, and a narrower MNC5 that lifted it by 80 mV would also let Qref conduct at a high Vce early in precharge (2.14), so the dip is left as it is. The size of MN12 does not change the step, because after release MPH falls to twice the current of QH whatever MN12 carried.

## 3 Sequencer

The figures of this section come from the seq_cosim design deck at tt and from the Icarus testbench, except those of 3.5, which come from the wake bench run through `signoff sim`.

### 3.1 Precharge of half length in co-simulation

The first co-simulation held precharge for 15 ns, not 30 ns. The adc_bridge had a band between in_low and in_high, so each clock edge passed through X, and Icarus counts 0 to X and X to 1 as two rising edges. The bridge threshold is now one level, vdd_logic/2.

### 3.2 Extra nanosecond on every output

d_cosim and the XSPICE bridges default to 1 ns delays. The d_cosim delay is set to 100 ps and the bridge delays and edges are set explicitly.

### 3.3 Outputs unknown after reset in Icarus

With enable held low from time zero, the synchroniser's clear (rst_n and enable) never fell, so a reset pulse cleared nothing and two outputs stayed unknown. The state register's clear is now rst_n and enable_sync, so rst_n reaches the outputs directly.

### 3.4 A missing .vvp passes almost silently

ngspice lowers the case of the sim_args path, and a missing file gives only a warning while the outputs stay low. The file name is all lower case, the sign-off tool links the file into each run folder, and the benches' measures fail when the sequencer does not run.

### 3.5 Ready before the bias had settled

With four settle cycles, ready rose 65.1 ns after enable, while both collector currents reached 2 % only 72.8 to 81.6 ns after enable, and ic1 was still 15 % low at ready at tt. The function row could not see this, because it measures its tone 45 ns after ready. SETTLE_CYCLES is now 9, so ready rises 90.1 ns after enable. The wake bench prints ready minus settling, which is 6.9 ns at ss_cold and 13.2 to 23.9 ns at the other corners, and a project row holds it at zero or more.

### 3.6 Core too small for the stock power grid

At 30 % utilisation the stock flow's floorplan stopped with PDN-0185 (insufficient width, 50.4 um, for the TopMetal1 straps). The stock grid's TopMetal straps need a core of about 55 um on a side, so CORE_UTILIZATION is 20 (flow/config.mk).

### 3.7 Timing reports empty without an error

OpenROAD's with_output_to_variable runs its script inside catch and returns only the result, so a report that failed left an empty section and no error. flow/timing.tcl captures reports with sta::redirect_string_begin and redirect_string_end, which pass errors on, and flow/run_flow.py fails on a missing section or a slack it cannot read.

### 3.8 RC scaled before extraction

adjust_rc before extract_parasitics stops with RCX-0004 (design not loaded). The slow and fast RC scaling (1.11 and 0.89) is applied after extraction, and the scaled parasitics were checked against the nominal ones.

### 3.9 Clock-tree balancing load without parasitics

The tree's balancing load (clkload0) drives no net, so OpenSTA always reports one driver without parasitics. The timing script accepts such a driver only when it has no load, and an input port always counts as loaded.

## 4 Benches

### 4.1 Noise figure off by a square

ngspice gives noise spectra in V/sqrt(Hz). The noise post script squares inoise_spectrum before dividing by 4 k 290 Rs, and a pytest case with a known flat noise density checks it.

### 4.2 Function bench stopped during the wake

With the tone running from the start and a 1 ps step limit, ngspice stopped at a clock edge during the wake, with QH saturated (see 2.12). As planned, the tone now starts after ready, at 100 ns since 3.5, and the step limit is the wake bench's 10 ps, so the tone alone sets finer steps through the truncation error.

### 4.3 Power-down operating point at -40 C

With every npn13G2 off, the operating point of the pd bench did not converge at ss_cold and ff_cold. The bench now ramps vdd up from 0 in 200 ns, as the supply_order bench does, and reads the current at the end of a 2 us transient.

### 4.4 Bench reference below ground

The figures of this note come from a deck of the mirror alone, with the sign-off tool's header at ss_cold. The bench reference's 4u/1u PMOS diode needed a Vsg of 1.58 V for 50 uA at ss_cold, more than vdd. Only the ideal set current let its gate fall to -0.23 V, and its output delivered 46.6 uA at the 0.85 V pin. The mirror is now 80u/2u. It gives 49.8 uA at 0.85 V at ss_cold, its gate sits 1.03 V below vdd, and it falls to 46 uA at 1.2 V, so its compliance stays real. The bias_loop bench's stepped source has the same sizes.

### 4.5 Small-signal npn13G2 with self-heating

The figures of this note come from the loop_gain bench at tt, from copies of its deck with a DC offset or a step, and from a deck of one npn13G2 with the tt header. Tian's loop gain first read -11900 at 1 Hz, a positive-feedback loop, while a 1 mV offset in the probe source moved the split side by -0.33 uV in two operating points (a return ratio near +3000). A single npn13G2 (Nx=1, 0.37 mA, 128 ohm of emitter degeneration, tt) shows the cause. With the kit's self-heating on, ngspice-45's .ac gives an output conductance of -14.2 uS up to the thermal pole near 33 MHz. .op and a 1 MHz sine in .tran both give +16 uS. The loop_gain bench therefore sets selft=0 on every npn13G2 of its own netlist copy. A 20 uA step drawn from qref_c in a transient at tt overshoots vb by 25.9 % with self-heating and by 23.0 % without, so the thermal network costs a few degrees of the margin that the bench prints. Every other .ac or .sp result below about 100 MHz carries the same error.

## 5 Layout and extraction

### 5.1 Emitter bypass above the MIM area limit

One 10 pF cap_cmim is about 6670 um2, over the kit's limit of 5625 um2 (75 um square) for one MIM device. Each emitter bypass is two devices of 57.7 um, in the schematic and the layout alike.

### 5.2 Poly resistors without EXTBlock

Magic writes rppd without the EXTBlock layer (111/0), which the kit's rppd carries. layout/extblock.py adds EXTBlock over the poly of every rppd cell of the GDS that Magic wrote, as the make target's last step.

### 5.3 npn13G2 from Magic's generator

The npn13G2 that Magic's generator draws is refused by the kit's DRC deck. The devices come from the kit's KLayout PCells (layout/npn.py, Nx = 1, 4 and 5), read into Magic after `gds readonly true`, which keeps their layers as drawn.

### 5.4 Estimated wire loads refused by LVS

The leaf schematics carried cparasitic wire loads, which are ideal elements that LVS refuses. They were removed from the schematics once the layout stood, and the extraction gives the wiring capacitance in their place.

### 5.5 Operating point of the extracted core in mismatch at ff_cold

With Magic's extraction of the core, the operating point of the sp bench failed in 7 of the 20 mismatch samples at ff_cold: dynamic gmin, true gmin and source stepping and the transient operating point all failed, and every node was NaN. The schematic converges in all 20. In signoff/bw_core.toml the nominal run at ff_cold failed the same way, and one wake run took 8 min against 83 s on the schematic. Self-heating off on every npn13G2, nodesets on the thermal nodes, options of the solver and a trickle current into the replica each moved which samples converged without making all of them converge (runs/op_ff_cold_mismatch.md, attempts 1 to 23).

Cause: Magic writes each finger of a multi-finger MOS as an instance of its own, 763 MOS instances where the schematic has 105 with ng fingers. The circuit is the same, but ngspice's Newton iterations from its junction guesses wander on it: the R3 CMC resistors report voltages beyond their vmax during the steps, and the iterations end with every node at NaN. The schematic itself needs dynamic gmin stepping at ff_cold (sp bench, op only, 0.9 s) and gets through; the finger-by-finger netlist does not.

Fix: make pex merges the fingers that share their four nets, model, w and l into one instance with m = N (layout/merge_fingers.py, 763 to 123 instances), as LVS does before it compares, and both configurations sign off on that netlist through the cell's extracted key. Every extracted capacitor and every other device is kept as Magic wrote it, and the junction areas and perimeters keep their totals. The kit's mismatch model scales the threshold and mobility spread of an instance with 1/sqrt(m w l), so a merged instance has the spread of its fingers' sum. Its width and length spread of 3 nm is not scaled: it is drawn once for a merged instance, where Magic's netlist draws it for each finger and the schematic for each instance (the replica source MPS1 to MPS10 is ten instances there, failure note 2.19, and one here). That part of the mismatch is therefore larger on the merged netlist than on the schematic, which errs against the mismatch rows, not for them. On the merged netlist the five failing samples that were cut for the attempts and the nominal bw_core run converge (attempt 24), and in the sign-off runs of both configurations every run converges, all 20 samples at ff_cold included; the sp bench at ff_cold takes 10 s of wall time (signoff sim of bw_core) and a wake run at tt 78 s of CPU, against 83 s on the schematic.


### 5.6 Charge in QH's emitter resistor read as QH's current

The wake and pd benches take QH's current as v(helper_e) over its 430 ohm emitter resistor. On the extracted core (wake bench, a sign-off run of beam_wake with the layout, stopped) that reading passed 1 uA for 0.1 to 0.4 ns at the enable edge, up to 2.5 uA, while helper_c stood at 1.52 to 1.67 V and QH's Vbe was under 1 mV, so QH was off: the wiring capacitance couples the edge into helper_e. The row vce_fed_wake then read 1.67 V at ff_cold and ff_hot. The schematic shows no such spike: between 37 and 39 ns the same reading stays within -0.05 and +0.02 uA (ff_cold).

Fix: the benches also write QH's Vbe, v(qref_c) - v(helper_e), nets of both netlists, and model/post.py counts the reading as QH's current only where that Vbe is 0.45 V or more. A one-emitter npn13G2 needs 0.574 V for 1 uA at 85 C with the hbt bcs models, the lowest of the corners, and carries 20 nA at 0.45 V (bench/design/npn_vbe_on.sp), so no instant in which QH carries 1 uA is left out. On the extracted core the row then reads 0.90 to 1.15 V at the five corners (wake bench, signoff sim, nominal), against 1.16 V at ff_hot on the schematic before.

## 6 Model

### 6.1 Stage 1 alone at 8 % less current

The first stage decks fed c1 and b2 from 50 ohm Thevenin sources that restored T2's voltage and current there, and left vc1 and vb2 to the core. Stage 1 alone then drew 2.96 mA from its port against 3.21 mA through T2 in the amplifier (model decks, tt, extracted). Cause: the de-Q resistor RP1 lies in the core between c1 and vc1. With T2 gone, vc1 rose to 1.465 V and RP1 carried 0.26 mA into c1, which the port then did not supply. Fix: vc1 and vb2 also lose T2's currents to 50 ohm sinks, so every net that T2 joined keeps its voltage and current. Each stage deck now checks that both emitter voltages come back within 0.5 % of the amplifier's.

### 6.2 Grid of currents beyond saturation

The wake model first characterised the stages up to 2.5 times the reference. At ss_hot (1.35 V) Q1 saturates there, so stage 1 alone no longer reproduced the amplifier's operating point and the bench stopped (model_wake, ss_hot, extracted). Fix: the grid reaches 10 % past the wake's own peak current, which is about 1.1 times final in a sound wake.

### 6.3 Third-order term lost in the solver's tolerance

A polynomial fit of the collector current against the base-emitter voltage gave g3/g1 anywhere from -4 to +4 per V^2, depending on the order and the span of the fit (model bench, linearity deck, tt). Cause: the sign-off's reltol of 1e-4 leaves about 80 uV of noise on a 0.84 V junction, against a sweep of +-5 mV. Fix: the linearity deck sets reltol=1e-6 (1e-9 found no operating point, and 1e-7 took minutes at -40 C), and fits of order 4 and 5 over spans of 10, 20 and 30 uA of injected base current then agree within 0.5 % on g3 (-0.07 A/V^3 for both stages at tt, -1.78 and -2.21 A/V^3 at ss_cold). At the device terminals g3 is close to zero, since the emitter and base resistance nearly cancel the exponential's cubic term, so the model's IIP3 comes from the square term's products that the bias network feeds back to the junction.

### 6.4 A missing .vvp in the model's wake deck

In a copy of the project built with `make netlists pex` alone, the model's wake deck ran with no sequencer: ngspice printed "Unable to open input file" for d_cosim, held precharge undefined and finished, and the bench stopped later on a missing precharge edge. Fix: model_wake checks that build/seq/bw_seq.vvp exists before it writes the deck, and every model deck fails on that message.

### 6.5 A vector read in place of a node

The operating-point deck wrote `let vc1 = v(c1)` and then `let supply_c1 = v(vc1)`, which read the new vector vc1 and not the node vc1. The sinks of vc1 and vb2 were then set from the voltages of c1 and b2, 23 to 29 mV off, and the check on the emitter voltages, then at 0.5 %, still passed. Fix: the model's vectors carry the prefix op_, so that no vector shares a node's name, and the check is now 0.1 %.

### 6.6 Operating point lost after alterparam and reset

The stage decks first ran every point of the grid in one ngspice, with alterparam and reset between them. At ff_cold the operating point of stage 1 at the top of the grid failed there (gmin, source stepping and the transient operating point all failed, the thermal limit saw NaN), while the same point alone in a fresh ngspice converged in 1.8 s (model_wake, ff_cold, extracted). Fix: each operating point and each stage point runs in an ngspice of its own.

## 7 Long runs

### 7.1 Tone gain low at the wake bench's step limit

The first envelope run at tt, with the function bench's step limit of 10 ps, read a final gain of 18.70 dB against 19.13 dB from the sp bench. With gear integration ngspice took steps of about 1.35 ps at 28 GHz (26 points a period), which damps the coils. The envelope and two-tone benches hold the step to 0.5 ps and 0.25 ps, and the two-tone gain then agrees with the sp bench within 0.02 dB. The function row keeps its step, since its 0.4 dB bias is pessimistic against a 12 dB limit, and the datasheet says so.

### 7.2 Distortion from resampling

Linear resampling of ngspice's uneven time points added distortion of its own near the IM3 products. The two-tone bench runs at a fixed step, resamples with a cubic spline over whole common periods and reads the floor from the bins where no product can fall. The floor then lies 48 to 52 dB under IM3 at -50 dBm per tone, and a check at half the step (at an earlier tone spacing of 200 MHz) moved IIP3 by 0.003 dB at -40 dBm.

### 7.3 Intercept read outside the weak-signal region

At -30 dBm per tone the IM3 slope is 3.28 at tt, so an IIP3 read there comes out 1.6 dB low. The two-tone post takes IIP3 at -50 dBm per tone and prints the slopes between the levels.


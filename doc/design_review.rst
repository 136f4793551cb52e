=========================
beam-wake design review
=========================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
model cards and reported the faults that they could show. A second reading of
the plan and the specification added the cases R2-1 and R2-2. A review of
the first cut read its netlists and ran the sp, noise, wake and supply_order
benches, some with extra probes, at tt, ss_hot and ff_cold (schematic), and
added the cases R3-1 to R3-7, each reproduced in a simulation. The table in
section 2 gives each fault, its severity, the fix in the design and the test
or run that covers it. Rows, benches and corners are those of
signoff/beam_wake.toml.

2 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Bias filters of 50 ns and a precharge switch of a few hundred ohm leave
       the base node 130 to 250 mV short at ss_cold when precharge ends, and
       it settles in 240 to 430 ns, since the helper sources only microamperes.
     - high
     - Rf Cf of 8 and 6.4 ns, with Cf the RF return of the base winding. A
       replica driver (npn13G2 Nx=10 with its 2 Vt emitter resistor) fed
       with about 4 mA from its own mirror during precharge, through PMOS
       switches with NMOS switches beside them for the first part of the
       swing. The helper loop is held while the replica drives. Release at
       45 ns.
     - wake row at every corner, wake_mismatch; wake.residual_mv printed
   * - DR-2
     - Charge injected by a 50 to 150 ohm PMOS switch opening is 2.6 to
       5.7 mV at ff_hot, against a band of 0.40 mV at -40 C.
     - high
     - A residual budget of 10 mV that decays with the 10 ns filter. The band
       is taken at each corner's temperature.
     - wake row, wake.residual_mv
   * - DR-3
     - In power-down at ff_hot the helper npn13G2's base floats with 1.65 V on
       its collector, above its open-base breakdown, and draws tens of
       microamperes.
     - high
     - The helper's base and vb are clamped to vss in power-down, so every
       npn13G2 has a low-impedance base whenever its Vce can pass 1.3 V.
     - pd_current row; pd.vce_peak_v printed
   * - DR-4
     - Each npn13G2's emitter area has 10 % sigma whatever its Nx, so two
       single devices give a mirror ratio sigma of 14 %. With self-heating
       the worst of 20 samples reaches about 16.7 mW.
     - high
     - DC emitter degeneration of about 2 Vt in Q1, Q2 and Qref, the stages'
       bypassed by cap_cmim, brings the sigma of the collector currents to
       6.3 and 6.5 % (sp bench, 20 samples at tt, schematic).
     - power_mismatch, vce_max_mismatch at ff_cold, gain_28g_mismatch
   * - DR-5
     - ngspice's .sp noise parameters are referred to the circuit
       temperature, so a model that reads them as they are is 0.47 dB low at
       ss_hot.
     - high
     - The model rescales Fmin - 1 and Rn by T/290, and a passive's noise as
       (L - 1) T/290. The noise bench refers its figure to a 290 K source.
     - pytest attenuator cases at 290, 358.15 and 233.15 K
       (tests/test_model.py); model_nf row at every corner, 0.0011 to
       0.0039 dB on the extracted core
   * - DR-6
     - A bias-loop row that read a device current in an AC run could not
       fail.
     - high
     - The row reads the overshoot of v(vb), a labelled net, to a 5 % iref
       step with precharge low and high.
     - bias_loop row at every corner
   * - DR-7
     - At ss_hot fT falls from about 210 to 160 GHz and the passband moves
       down with MIM +10 %, so a gain of 17 dB at tt becomes 11.8 dB at
       28 GHz.
     - high
     - Gain is budgeted at ss_hot, with about 20 dB at tt and the passband
       centred near 28.5 GHz.
     - gain_28g and gain_band rows at ss_hot
   * - DR-8
     - A collector drop set for 1.27 V at ff leaves 6.5 mV of margin at
       ff_cold with rppd -10 %, and the helper's Vce is about 1.3 V.
     - medium
     - Drops are set at ff_cold for a Vce of about 1.2 V. The helper has its
       own drop. Gain and noise are checked at ss_cold.
     - vce_max row, vce_max_mismatch
   * - DR-9
     - During a wake at ff a collector stays above 1.3 V until its current
       passes about 90 % of final, and avalanche reverses the base current.
     - medium
     - The 1.3 V row is the enabled steady state. Bases are never open and
       the precharge driver sinks reversed base current.
     - wake.vce_peak_v and pd.vce_peak_v printed
   * - DR-10
     - With vdd up and vdd_logic or the reference at 0, the level shifters
       start in a random state and avalanche can turn the stages on.
     - medium
     - The first stage of each level shifter is a static inverter on vdd
       driven by its input, and a detector on vdd clamps the shifter low
       while vdd_logic is absent, so en and pre power up low (R3-2). The
       bias stays clamped until the iref mirror carries current.
     - supply_order row (supply current at most 5 uA at every corner);
       supply_order_en, supply_order_pre and supply_order_ramps rows
   * - DR-11
     - With the clock stopped, enable low never turns the bias off, and the
       synchroniser makes the turn-on 10 to 15 ns.
     - medium
     - Enable low clears the state register asynchronously. The wake budget
       carries 17 ns to release.
     - seq_sim cases with the clock stopped in each state; wake row
   * - DR-12
     - Device probes are operating-point values in AC, and extraction
       renumbers MOS devices.
     - medium
     - Collector currents are read through the T2 primary and Ld2 coil
       models outside the core. Vce and vb are read on labelled nets.
     - wake, function and sp benches
   * - DR-13
     - The CI budget counted about 60 runs where the limits imply about 135.
     - medium
     - Every run is counted and each bench's CPU time is recorded.
     - CPU times in the README
   * - DR-14
     - The iref pin's upper estimate of 1.0 V leaves 50 mV below vdd - 0.3 V
       at ss_cold.
     - low
     - The iref pin is kept under 1.0 V.
     - sp.iref_pin_v printed
   * - R2-1
     - The helper loop only sources, so a base node left 10 mV high by
       precharge discharges through base current alone, at about 0.19 mV/ns
       on 50 pF, and misses the 2 % band by 100 ns at ff_cold.
     - high
     - A bleed of 100 uA from vb to vss, off in power-down, designed into
       the loop (section 3). Residuals are printed with their sign.
     - wake row at every corner, wake_mismatch_ff_cold (own row);
       wake.residual_vb1_mv and wake.residual_vb2_mv printed
   * - R2-2
     - The only configuration is of kind models, so a bw_core with an LVS
       error or costly base wiring would still pass on its schematic.
     - high
     - A configuration of kind analog for bw_core, with the same benches and
       limits on the extracted netlist, comes with the layout. Until then the
       layout and that configuration stand in signoff/pending.
     - signoff/bw_core.toml (DRC, LVS, extraction and its sp row, SIGNOFF
       PASS); every row of signoff/beam_wake.toml is judged on the
       extracted core
   * - R3-1
     - At ff_cold, with qref_c clamped and MPU2 released, helper_c floated
       through precharge and was coupled to 1.750 V, 0.10 V above vdd; QH
       then turned on from a Vce of 1.74 V with its base fed by MP2's
       current source, and ic1 dipped by about a third between 70 and
       100 ns (wake bench with helper_c probed).
     - high
     - An iref unit sinks 50 uA from helper_c during precharge, and the
       qref_c clamp passes through the diode QC, so qref_c rests one Vbe up
       (failure note 2.14). The wake and pd benches print the largest Vce
       of Qref and QH while each carries more than 1 uA, and the wake bench
       prints the stages' Vce with their current at that moment.
     - vce_fed_wake and vce_fed_pd rows (1.3 V at most, every corner,
       extracted core); QH's current counts only where its Vbe reaches
       0.45 V, since the wiring couples charge into its emitter resistor at
       the enable edge while QH is off (failure note 5.6)
   * - R3-2
     - With vdd up and vdd_logic at 0, en ended at vdd at tt, ss_cold,
       ff_cold and ff_hot, and pre too at ff_cold; with the reference on,
       the amplifier drew 8.7 mA at tt and 12.3 mA at ff_cold
       (supply_order bench with en and pre measured).
     - high
     - A static first stage on vdd and a vdd_logic detector that clamps
       each shifter low while vdd_logic is absent (failure note 2.8).
     - supply_order_ramps, supply_order_en, supply_order_pre,
       supply_order_enb and supply_order_preb rows: vdd ramps of 1 ns to
       10 us, reference off and on, every corner
   * - R3-3
     - The collector currents sat 5 to 14 % under 3.2 and 4.0 mA and moved
       with the corner (ic1 2.74 mA at ss_cold, sp bench).
     - medium
     - The bench reference's mirror was resized (failure note 4.4), and the
       x8 units and the iref diode run at one drain voltage through
       cascodes biased from vcas (failure note 2.15).
     - bias_error row (5 % at most, every corner)
   * - R3-4
     - The bias_loop row read an overshoot under 0.01 %, which gave no
       margin of the helper loop.
     - medium
     - The loop_gain bench breaks the helper loop at the MPH gates by
       Tian's method in .ac and prints the crossover and the phase margin
       with precharge low (failure note 4.5 on self-heating in .ac).
     - bias_loop_margin row (45 degrees at least, every corner)
   * - R3-5
     - At ss_hot the collector currents started to rise 17 ns after
       precharge, vb1 was still rising at release (residual -10 mV) and
       the wake took 81.6 ns.
     - medium
     - Bootstrapped NMOS switches for a bulk phase, a feed of its own for
       the replica source, and a release with iref settled (failure notes
       2.17 and 2.20). The aim of 3 mV and 70 ns is not a limit.
     - wake bench figures settle_ns and residual_vb1_mv, residual_vb2_mv
       at every corner and in mismatch (README, results)
   * - R3-6
     - ready rose 65.1 ns after enable while the currents reached 2 % only
       at 72.8 to 81.6 ns, and ic1 was still 15 % low at ready (tt).
     - low
     - The settle count of the sequencer is chosen so that ready follows
       the 2 % settling; the wake bench prints ready minus settling.
     - ready_after_settling row (0 ns at least, every corner)
   * - R3-7
     - While enabled, bw_settle steered 1 mA of iref units into its spare
       diode for good, 1.5 mW of the 13.1 mW at tt.
     - low
     - The replica feed has a gate net of its own, isolated from iref by
       MPF and cut at its drain after release (failure note 2.16).
     - sp bench power at every corner; wake bench ic1_release_pct and
       ic2_release_pct (currents at the release)

3 Bias loop that only sources
=============================

Two further units of the iref mirror (100 uA) sink current from vb whenever
the bias is enabled, so the loop can pull vb down as well as up. Their drain
switches open in power-down, so they draw nothing there. Without the bleed the
loop's step response overshot by 27 to 44 % (bias_wake design deck, tt,
ss_cold and ff_hot, schematic), over the 20 % limit, and settling was 1 to
4 ns slower. With it, and with the loop held while the replica drives, the
bias_loop bench gives an overdamped response, with an overshoot under 0.01 %
at the five corners (signoff run, schematic).

The case is kept as the project's own row wake_mismatch_ff_cold, which runs
the wake bench on 20 mismatch samples at ff_cold, where avalanche cancels part
of the base current. The wake bench prints the residual of vb1 and vb2 at the
release of precharge with its sign, so a high and a low residual are seen
apart.

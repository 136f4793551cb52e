beam-wake bias wake design deck
* ============================================================================
* bias_wake.sp  wake and loop response of the bias blocks
* ============================================================================

* ---------------------------------------------------------------- corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd_v   = 1.5
.options temp  = 27

* ---------------------------------------------------------------- timing
* lead = 0 makes bias_en and precharge rise together, as the sequencer does.
.param vlogic  = 1.2
.param lead    = 17n
.param t_en    = 20n
.param t_pre   = {t_en + lead}
.param t_rel   = {t_pre + 30n}
.param t_wake  = {t_rel - 47n}
.param t_step  = 450n
.param edge    = 100p
.param hold    = 0
.param step    = 0
.csparam t_en   = {t_en}
.csparam t_rel  = {t_rel}
.csparam t_wake = {t_wake}

.include ../../xschem/bw_bias.spice
.include ../../xschem/bw_settle.spice
.include ../../xschem/bw_lshift.spice
.include ../../../netlist/bw_passives.spice

* ---------------------------------------------------------------- supplies
vdd       vdd       0     {vdd_v}
vlogic    vdd_logic 0     {vlogic}
vref      vref      0     {vdd_v}
iiref     vref      iref  pwl(0 50u {t_step} 50u {t_step + 1n} {50u * (1 + 0.05 * step)})

* ---------------------------------------------------------------- sequencer edges
vbias_en  bias_en   0  pwl(0 0 {t_en} 0 {t_en + edge} {vlogic})
vpre      precharge 0  pwl(0 0 {t_pre} 0 {t_pre + edge} {vlogic}
+                          {t_rel} {vlogic} {t_rel + edge} {vlogic * hold})

* ---------------------------------------------------------------- bias blocks
xls_en    bias_en   en  enb  vdd vdd_logic 0 bw_lshift
xls_pre   precharge pre preb vdd vdd_logic 0 bw_lshift
xbias     iref en enb pre vb vb1 vb2 vdd 0 bw_bias
xsettle   pre preb en iref vb vb1 vb2 vdd 0 bw_settle

* ---------------------------------------------------------------- stage stand-ins
* Each stage is a real npn13G2 of the stage size with its own emitter resistor
* and collector drop. A 0 V source in each collector reads the current.
xlb1      vb1 b1 bw_coil l=300p
xq1       c1 b1 e1 0 npn13G2 Nx=8
xre1      e1 0 0 rppd w=20u l=0.962u b=0 m=1
xce1      e1 0 cap_cmim w=30u l=30u m=1
vic1      vc1 c1 0
xrc1      vdd vc1 0 rppd w=4u l=1.964u b=0 m=1
xcc1      vc1 0 cap_cmim w=40u l=40u m=1

xlb2      vb2 b2 bw_coil l=300p
xq2       c2 b2 e2 0 npn13G2 Nx=10
xre2      e2 0 0 rppd w=20u l=0.731u b=0 m=1
xce2      e2 0 cap_cmim w=30u l=30u m=1
vic2      vc2 c2 0
xrc2      vdd vc2 0 rppd w=4u l=1.502u b=0 m=1
xcc2      vc2 0 cap_cmim w=40u l=40u m=1

* ---------------------------------------------------------------- analysis
.control
option method=gear reltol=1e-4
save i(vic1) i(vic2) i(vdd) v(vb) v(vb1) v(vb2) v(c1) v(e1) v(c2) v(e2)
+    v(xbias.qref_c) v(xbias.qref_e) v(xbias.helper_c) v(xbias.helper_e)
+    v(xsettle.replica) v(xsettle.replica_e)

let t_final = t_rel + 300e-9
let t_win   = t_final - 20e-9
let t_inj   = t_rel + 10e-9
let t_off   = t_en - 2e-9
let t_pre1  = t_rel - 15e-9
let t_pre2  = t_rel - 1e-9
let t_step  = 450e-9
let t_base  = t_step - 20e-9
let t_end   = 800e-9
let t_tail  = t_end - 50e-9

* ---------------------------------------------------------------- wake
alterparam step = 1
reset
tran 0.1n 800n

* settling of both collector currents to 2 % of final
meas tran ic1_final avg i(vic1) from=$&t_win to=$&t_final
meas tran ic2_final avg i(vic2) from=$&t_win to=$&t_final
let inside = time le t_final
let out1   = abs(i(vic1) / ic1_final - 1) gt 0.02
let out2   = abs(i(vic2) / ic2_final - 1) gt 0.02
let settle_ic1_ns = (vecmax(out1 * inside * time) - t_wake) * 1e9
let settle_ic2_ns = (vecmax(out2 * inside * time) - t_wake) * 1e9
let settle_ns = settle_ic1_ns
if settle_ic2_ns > settle_ic1_ns
  let settle_ns = settle_ic2_ns
end

* residual on the filter nodes at release
meas tran vb1_final avg v(vb1) from=$&t_win to=$&t_final
meas tran vb2_final avg v(vb2) from=$&t_win to=$&t_final
let error1 = abs(v(vb1) - vb1_final)
let error2 = abs(v(vb2) - vb2_final)
meas tran residual1 max  error1 from=$&t_rel to=$&t_inj
meas tran residual2 max  error2 from=$&t_rel to=$&t_inj
meas tran held1     find error1 at=$&t_rel
meas tran held2     find error2 at=$&t_rel
let residual_mv = 1e3 * residual1
if residual2 > residual1
  let residual_mv = 1e3 * residual2
end
let held_mv = 1e3 * held1
if held2 > held1
  let held_mv = 1e3 * held2
end

* Vce of every npn13G2, peak over the wake and enabled steady state
let vce_q1   = v(c1) - v(e1)
let vce_q2   = v(c2) - v(e2)
let vce_qref = v(xbias.qref_c) - v(xbias.qref_e)
let vce_qh   = v(xbias.helper_c) - v(xbias.helper_e)
let vce_qr   = v(xsettle.replica) - v(xsettle.replica_e)
meas tran vce_q1_v    max vce_q1   from=0 to=$&t_final
meas tran vce_q2_v    max vce_q2   from=0 to=$&t_final
meas tran vce_qref_v  max vce_qref from=0 to=$&t_final
meas tran vce_qh_v    max vce_qh   from=0 to=$&t_final
meas tran vce_qr_v    max vce_qr   from=0 to=$&t_final
meas tran vce_q1_on   avg vce_q1   from=$&t_win to=$&t_final
meas tran vce_q2_on   avg vce_q2   from=$&t_win to=$&t_final
meas tran vce_qref_on avg vce_qref from=$&t_win to=$&t_final
meas tran vce_qh_on   avg vce_qh   from=$&t_win to=$&t_final

* supply current in each state
meas tran idd_off avg i(vdd) from=5e-9     to=$&t_off
meas tran idd_pre avg i(vdd) from=$&t_pre1 to=$&t_pre2
meas tran idd_on  avg i(vdd) from=$&t_win  to=$&t_final
let supply_off_ua = -1e6 * idd_off
let supply_pre_ma = -1e3 * idd_pre
let supply_on_ma  = -1e3 * idd_on

* loop step, precharge released
meas tran vb_before avg v(vb) from=$&t_base to=$&t_step
meas tran vb_after  avg v(vb) from=$&t_tail to=$&t_end
meas tran vb_peak   max v(vb) from=$&t_step to=$&t_end
let overshoot_low_pct = 100 * (vb_peak - vb_after) / (vb_after - vb_before)

echo
print settle_ns settle_ic1_ns settle_ic2_ns residual_mv held_mv
print vce_q1_v vce_q2_v vce_qref_v vce_qh_v vce_qr_v
print vce_q1_on vce_q2_on vce_qref_on vce_qh_on
print supply_off_ua supply_pre_ma supply_on_ma
print overshoot_low_pct

* ---------------------------------------------------------------- step, precharge held
alterparam hold = 1
reset
tran 0.1n 800n
meas tran vb_before avg v(vb) from=$&t_base to=$&t_step
meas tran vb_after  avg v(vb) from=$&t_tail to=$&t_end
meas tran vb_peak   max v(vb) from=$&t_step to=$&t_end
let overshoot_high_pct = 100 * (vb_peak - vb_after) / (vb_after - vb_before)
let overshoot_pct = tran1.overshoot_low_pct
if overshoot_high_pct > overshoot_pct
  let overshoot_pct = overshoot_high_pct
end
print overshoot_high_pct overshoot_pct
.endc

.end

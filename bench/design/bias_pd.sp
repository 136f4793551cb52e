beam-wake bias power-down design deck
* ============================================================================
* bias_pd.sp  power-down supply current of the bias blocks
* ============================================================================

* ---------------------------------------------------------------- corner
.lib cornerHBT.lib hbt_bcs
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd_v   = 1.65
.options temp  = 85

.param vlogic  = 1.2

.include ../../xschem/bw_bias.spice
.include ../../xschem/bw_settle.spice
.include ../../xschem/bw_lshift.spice
.include ../../../netlist/bw_passives.spice

* ---------------------------------------------------------------- supplies
* The reference is off, so iref sees only its own leakage.
vdd       vdd       0     {vdd_v}
vlogic    vdd_logic 0     {vlogic}
vref      vref      0     {vdd_v}
iiref     vref      iref  0

* ---------------------------------------------------------------- sequencer levels
vbias_en  bias_en   0  0
vpre      precharge 0  0

* ---------------------------------------------------------------- bias blocks
xls_en    bias_en   en  enb  vdd vdd_logic 0 bw_lshift
xls_pre   precharge pre preb vdd vdd_logic 0 bw_lshift
xbias     iref en enb pre vb vb1 vb2 vdd 0 bw_bias
xsettle   pre preb en iref vb vb1 vb2 vdd 0 bw_settle

* ---------------------------------------------------------------- stage stand-ins
xlb1      vb1 b1 bw_coil l=300p
xq1       c1 b1 e1 0 npn13G2 Nx=8
xre1      e1 0 0 rppd w=20u l=0.962u b=0 m=1
xce1      e1 0 cap_cmim w=30u l=30u m=1
xrc1      vdd c1 0 rppd w=4u l=1.964u b=0 m=1
xcc1      c1 0 cap_cmim w=40u l=40u m=1

xlb2      vb2 b2 bw_coil l=300p
xq2       c2 b2 e2 0 npn13G2 Nx=10
xre2      e2 0 0 rppd w=20u l=0.731u b=0 m=1
xce2      e2 0 cap_cmim w=30u l=30u m=1
xrc2      vdd c2 0 rppd w=4u l=1.502u b=0 m=1
xcc2      c2 0 cap_cmim w=40u l=40u m=1

* ---------------------------------------------------------------- analysis
* Idle currents come from a transient, since a failed operating point would
* pass for a settled one.
.control
option method=gear reltol=1e-4
save i(vdd) i(vlogic) v(c1) v(e1) v(c2) v(e2)
+    v(xbias.qref_c) v(xbias.qref_e) v(xbias.helper_c) v(xbias.helper_e)
+    v(xsettle.replica) v(xsettle.replica_e)
tran 1n 2u
meas tran idd   avg i(vdd)    from=1u to=2u
meas tran ilog  avg i(vlogic) from=1u to=2u
let supply_vdd_ua   = -1e6 * idd
let supply_logic_ua = -1e6 * ilog
let supply_ua       = supply_vdd_ua + supply_logic_ua

let vce_q1   = v(c1) - v(e1)
let vce_q2   = v(c2) - v(e2)
let vce_qref = v(xbias.qref_c) - v(xbias.qref_e)
let vce_qh   = v(xbias.helper_c) - v(xbias.helper_e)
let vce_qr   = v(xsettle.replica) - v(xsettle.replica_e)
meas tran vce_q1_v   max vce_q1
meas tran vce_q2_v   max vce_q2
meas tran vce_qref_v max vce_qref
meas tran vce_qh_v   max vce_qh
meas tran vce_qr_v   max vce_qr

echo
print supply_ua supply_vdd_ua supply_logic_ua
print vce_q1_v vce_q2_v vce_qref_v vce_qh_v vce_qr_v
.endc

.end

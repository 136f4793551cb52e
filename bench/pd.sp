beam-wake pd bench: power-down supply current, reference off
* ============================================================================
* pd.sp  power-down current and Vce of every npn13G2
* ============================================================================
* Idle currents are read at the end of a transient, not from an operating
* point, because a failed operating point leaves latches undecided. vdd ramps
* up from 0, since an operating point with every npn13G2 off does not
* converge at -40 C.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2

* ---------------------------------------------------------------- supplies
vdd  vdd       0 pwl(0 0 10n 0 210n {vdd})
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 pwl(0 0 10n 0 210n {vdd})
xref iref_out vdd_ref 0 bw_refsrc iset=0
viref iref_out iref dc 0

* ---------------------------------------------------------------- logic, powered down
ven  en_in  0 dc 0
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
rsrc rf_in 0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
save vdd#branch vdl#branch viref#branch xlna.c1 xlna.e1 xlna.c2 xlna.e2 xlna.xcore.qref_c xlna.xcore.qref_e xlna.xcore.helper_c xlna.xcore.helper_e xlna.xcore.replica xlna.xcore.replica_e
tran 1n 2u
meas tran idd avg i(vdd) from=1.8u to=2u
meas tran idl avg i(vdl) from=1.8u to=2u
meas tran iref_pin avg i(viref) from=1.8u to=2u
let supply_ua = 1e6 * (-idd - idl + iref_pin)
let vce_q1 = vecmax(v(xlna.c1) - v(xlna.e1))
let vce_q2 = vecmax(v(xlna.c2) - v(xlna.e2))
let vce_qref = vecmax(v(xlna.xcore.qref_c) - v(xlna.xcore.qref_e))
let vce_helper = vecmax(v(xlna.xcore.helper_c) - v(xlna.xcore.helper_e))
let vce_replica = vecmax(v(xlna.xcore.replica) - v(xlna.xcore.replica_e))
let vce_peak_v = vce_q1
if vce_q2 > vce_peak_v
  let vce_peak_v = vce_q2
end
if vce_qref > vce_peak_v
  let vce_peak_v = vce_qref
end
if vce_helper > vce_peak_v
  let vce_peak_v = vce_helper
end
if vce_replica > vce_peak_v
  let vce_peak_v = vce_replica
end
print vce_q1 vce_q2 vce_qref vce_helper vce_replica vce_peak_v
print supply_ua
set wr_singlescale
set wr_vecnames
let qref_vce = v(xlna.xcore.qref_c) - v(xlna.xcore.qref_e)
let qref_ve = v(xlna.xcore.qref_e)
let helper_vce = v(xlna.xcore.helper_c) - v(xlna.xcore.helper_e)
let helper_ve = v(xlna.xcore.helper_e)
let helper_vbe = v(xlna.xcore.qref_c) - v(xlna.xcore.helper_e)
wrdata pd_vce.dat qref_vce qref_ve helper_vce helper_ve helper_vbe
.endc

.end

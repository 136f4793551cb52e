beam-wake sp bench: S-parameters and operating point, enabled
* ============================================================================
* sp.sp  S-parameters, stability, Vce and power, enabled
* ============================================================================

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {vdd}
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 dc {vdd}
xref iref_out vdd_ref 0 bw_refsrc iset=50u
viref iref_out iref dc 0

* ---------------------------------------------------------------- logic, enabled
ven  en_in  0 dc {vdd_logic}
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
v1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
op
let vce_q1 = vecmax(v(xlna.c1) - v(xlna.e1))
let vce_q2 = vecmax(v(xlna.c2) - v(xlna.e2))
let vce_qref = vecmax(v(xlna.xcore.qref_c) - v(xlna.xcore.qref_e))
let vce_helper = vecmax(v(xlna.xcore.helper_c) - v(xlna.xcore.helper_e))
let vce_replica = vecmax(v(xlna.xcore.replica) - v(xlna.xcore.replica_e))
let vce_max_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_qref > vce_max_v
  let vce_max_v = vce_qref
end
if vce_helper > vce_max_v
  let vce_max_v = vce_helper
end
if vce_replica > vce_max_v
  let vce_max_v = vce_replica
end
print vce_q1 vce_q2 vce_qref vce_helper vce_replica vce_max_v
let ic1_ma = -1e3 * i(l.xlna.xt2.lpri)
let ic2_ma = -1e3 * i(l.xlna.xld2.lcoil)
let power_mw = 1e3 * (-i(vdd) * v(vdd) - i(vdl) * v(vdd_logic) + i(viref) * v(iref))
let iref_pin_v = v(iref)
print ic1_ma ic2_ma power_mw iref_pin_v
* Errors against the design currents of 3.2 and 4.0 mA, signed
let ic1_error_pct = 100 * (ic1_ma / 3.2 - 1)
let ic2_error_pct = 100 * (ic2_ma / 4.0 - 1)
let bias_error_pct = abs(ic1_error_pct)
if abs(ic2_error_pct) > bias_error_pct
  let bias_error_pct = abs(ic2_error_pct)
end
print ic1_error_pct ic2_error_pct bias_error_pct
sp lin 600 0.1e9 60e9 0
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end

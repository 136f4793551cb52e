beam-wake supply_order bench: vdd up alone
* ============================================================================
* supply_order.sp  vdd first, vdd_logic at 0, reference off or on
* ============================================================================
* The level shifters must power up low from vdd alone, whatever the ramp,
* and the bias must stay off with or without the reference current.
*
* supply_ua counts the current drawn from vdd and vdd_logic. The iref pin is
* left out of it and printed as iref_ua, because with the reference on it
* carries the bench's 50 uA into the mirror diode by design. With the
* reference off it carries leakage alone.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2
.param ramp=200n
.param iset=0

* Steps scale with the ramp, and the current is averaged over the last
* 200 ns of a run that ends 2 us after vdd is up.
.csparam t_stop={ramp+2.01u}
.csparam t_step={max(1n, ramp/200)}
.csparam t_from={ramp+1.81u}

* ---------------------------------------------------------------- supplies
* vdd rises from 10 ns. The logic supply stays off.
vdd  vdd           0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vdl  vdd_logic     0 dc 0
vdlb vdd_logic_buf 0 dc 0
vref vdd_ref       0 pwl(0 0 10n 0 {10n+ramp} {vdd})
xref iref_out vdd_ref 0 bw_refsrc iset={iset}
viref iref_out iref dc 0

* ---------------------------------------------------------------- logic, unpowered
ven  en_in  0 dc 0
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
rsrc rf_in 0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
save vdd#branch vdl#branch viref#branch xlna.c1 xlna.e1 xlna.c2 xlna.e2 xlna.xcore.qref_c xlna.xcore.qref_e xlna.xcore.helper_c xlna.xcore.helper_e xlna.xcore.replica xlna.xcore.replica_e xlna.xcore.en xlna.xcore.enb xlna.xcore.pre xlna.xcore.preb
tran $&t_step $&t_stop
meas tran idd avg i(vdd) from=$&t_from to=$&t_stop
meas tran idl avg i(vdl) from=$&t_from to=$&t_stop
meas tran iref_pin avg i(viref) from=$&t_from to=$&t_stop
meas tran en_v avg v(xlna.xcore.en) from=$&t_from to=$&t_stop
meas tran enb_v avg v(xlna.xcore.enb) from=$&t_from to=$&t_stop
meas tran pre_v avg v(xlna.xcore.pre) from=$&t_from to=$&t_stop
meas tran preb_v avg v(xlna.xcore.preb) from=$&t_from to=$&t_stop
let supply_ua = 1e6 * (-idd - idl)
let iref_ua = 1e6 * iref_pin

* ---------------------------------------------------------------- Vce of every npn13G2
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
print supply_ua iref_ua
.endc

.end

beam-wake lshift bench: level shifter delays and idle current
* ============================================================================
* lshift.sp  bias_en and precharge through the level shifters
* ============================================================================
* The shifters are timed from the bias_en and precharge ports to the en,
* enb, pre and preb nets of the core, which carry their full gate load. The
* idle current is read first, with vdd_logic present, both inputs low and the
* reference off, so that a detector or stage that draws current shows at the
* crossings of the supply ranges.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2
.csparam logic_half={vdd_logic/2}
.csparam vdd_half={vdd/2}

* ---------------------------------------------------------------- supplies
vdd  vdd           0 pwl(0 0 10n 0 210n {vdd})
vdl  vdd_logic     0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref       0 pwl(0 0 10n 0 210n {vdd})
xref iref_out vdd_ref 0 bw_refsrc iset=0
viref iref_out iref dc 0

* ---------------------------------------------------------------- inputs
* bias_en is high from 1.2 to 1.4 us, precharge from 1.5 to 1.7 us.
ven  en_in  0 pwl(0 0 1.2u 0 1.2001u {vdd_logic} 1.4u {vdd_logic} 1.4001u 0)
vpre pre_in 0 pwl(0 0 1.5u 0 1.5001u {vdd_logic} 1.7u {vdd_logic} 1.7001u 0)
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
rsrc rf_in 0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
save vdd#branch vdl#branch bias_en precharge xlna.xcore.en xlna.xcore.enb xlna.xcore.pre xlna.xcore.preb
* A 200 ps step limit keeps every delay within 5 ps of a 50 ps limit.
tran 1n 1.8u 0 200p
meas tran idd avg i(vdd) from=1.0u to=1.2u
meas tran idl avg i(vdl) from=1.0u to=1.2u
let idle_ua = 1e6 * (-idd - idl)

* ---------------------------------------------------------------- delays
meas tran en_rise trig v(bias_en) val=$&logic_half rise=1 td=1u targ v(xlna.xcore.en) val=$&vdd_half rise=1 td=1u
meas tran en_fall trig v(bias_en) val=$&logic_half fall=1 td=1u targ v(xlna.xcore.en) val=$&vdd_half fall=1 td=1u
meas tran enb_fall trig v(bias_en) val=$&logic_half rise=1 td=1u targ v(xlna.xcore.enb) val=$&vdd_half fall=1 td=1u
meas tran enb_rise trig v(bias_en) val=$&logic_half fall=1 td=1u targ v(xlna.xcore.enb) val=$&vdd_half rise=1 td=1u
meas tran pre_rise trig v(precharge) val=$&logic_half rise=1 td=1u targ v(xlna.xcore.pre) val=$&vdd_half rise=1 td=1u
meas tran pre_fall trig v(precharge) val=$&logic_half fall=1 td=1u targ v(xlna.xcore.pre) val=$&vdd_half fall=1 td=1u
meas tran preb_fall trig v(precharge) val=$&logic_half rise=1 td=1u targ v(xlna.xcore.preb) val=$&vdd_half fall=1 td=1u
meas tran preb_rise trig v(precharge) val=$&logic_half fall=1 td=1u targ v(xlna.xcore.preb) val=$&vdd_half rise=1 td=1u
let en_rise_ns = 1e9 * en_rise
let en_fall_ns = 1e9 * en_fall
let enb_rise_ns = 1e9 * enb_rise
let enb_fall_ns = 1e9 * enb_fall
let pre_rise_ns = 1e9 * pre_rise
let pre_fall_ns = 1e9 * pre_fall
let preb_rise_ns = 1e9 * preb_rise
let preb_fall_ns = 1e9 * preb_fall

* worst of the eight edges
let delay_ns = en_rise_ns
if en_fall_ns > delay_ns
  let delay_ns = en_fall_ns
end
if enb_rise_ns > delay_ns
  let delay_ns = enb_rise_ns
end
if enb_fall_ns > delay_ns
  let delay_ns = enb_fall_ns
end
if pre_rise_ns > delay_ns
  let delay_ns = pre_rise_ns
end
if pre_fall_ns > delay_ns
  let delay_ns = pre_fall_ns
end
if preb_rise_ns > delay_ns
  let delay_ns = preb_rise_ns
end
if preb_fall_ns > delay_ns
  let delay_ns = preb_fall_ns
end
print en_rise_ns en_fall_ns enb_rise_ns enb_fall_ns
print pre_rise_ns pre_fall_ns preb_rise_ns preb_fall_ns delay_ns
print idle_ua
.endc

.end

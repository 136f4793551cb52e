beam-wake wake bench: enable to settled collector currents
* ============================================================================
* wake.sp  wake with the co-simulated sequencer, no RF input
* ============================================================================
* Collector currents are read through the T2 primary and Ld2 coil models,
* which lie outside the drawn core. The run ends more than 300 ns after the
* release of precharge, and the final value is the mean of the last 20 ns.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice
.include seq_drive.spice

.param vdd_logic=1.2
.param t_enable=20n

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {vdd}
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 dc {vdd}
xref iref vdd_ref 0 bw_refsrc iset=50u

* ---------------------------------------------------------------- clock, reset, enable
vclock  clock_source 0 pulse(0 {vdd_logic} 2.45n 100p 100p 2.4n 5n)
rclock  clock_source clk 1k
cclock  clk 0 10f
vreset  reset_source 0 pwl(0 0 4n 0 4.2n {vdd_logic})
rreset  reset_source rst_n 1k
creset  rst_n 0 10f
* Enable crosses mid-rail just after a clock edge, the slowest phase.
venable enable_source 0 pwl(0 0 {t_enable+2.45n} 0 {t_enable+2.65n} {vdd_logic})
renable enable_source enable 1k
cenable enable 0 10f

xseq enable clk rst_n bias_en precharge ready vdd_logic_buf 0 bw_seq_drive

* ---------------------------------------------------------------- ports, no RF
rsrc  rf_in  0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
save enable precharge ready xlna.vb1 xlna.vb2 xlna.c1 xlna.e1 xlna.c2 xlna.e2 xlna.xcore.qref_c xlna.xcore.qref_e xlna.xcore.helper_c xlna.xcore.helper_e xlna.xcore.replica xlna.xcore.replica_e l.xlna.xt2.lpri#branch l.xlna.xld2.lcoil#branch
save iref
tran 10p 420n
let ic1 = -i(l.xlna.xt2.lpri)
let ic2 = -i(l.xlna.xld2.lcoil)
let vb1 = v(xlna.vb1)
let vb2 = v(xlna.vb2)
wrdata wake.dat enable ic1 ic2 vb1 vb2 precharge
let qref_vce = v(xlna.xcore.qref_c) - v(xlna.xcore.qref_e)
let qref_ve = v(xlna.xcore.qref_e)
let helper_vce = v(xlna.xcore.helper_c) - v(xlna.xcore.helper_e)
let helper_ve = v(xlna.xcore.helper_e)
let helper_vbe = v(xlna.xcore.qref_c) - v(xlna.xcore.helper_e)
let q1_vce = v(xlna.c1) - v(xlna.e1)
let q2_vce = v(xlna.c2) - v(xlna.e2)
wrdata wake_vce.dat qref_vce qref_ve helper_vce helper_ve helper_vbe q1_vce ic1 q2_vce ic2
wrdata wake_release.dat ready iref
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
.endc

.end

beam-wake sequencer co-simulated with its output buffers
* ============================================================================
* seq_cosim.sp  wake and power-down timing of the sequencer drive
* ============================================================================

.param vdd_logic = 1.2
.temp 27

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib   cap_typ

.include ../seq_drive.spice

* ---------------------------------------------------------------- supply
vlogic vdd_logic 0 {vdd_logic}

* ---------------------------------------------------------------- clock, stopped high at 243.5 ns
vclock_free  clock_free   0 pulse(0 {vdd_logic} 2.45n 100p 100p 2.4n 5n)
bclock       clock_source 0 v = time < 243.5n ? v(clock_free) : {vdd_logic}
rclock       clock_source clk 1k
cclock       clk          0   10f

* ---------------------------------------------------------------- reset and enable
* The first enable edge crosses mid-rail 50 ps after a rising clock edge,
* which is the worst phase for the synchroniser.
vreset       reset_source 0 pwl(0 0 4n 0 4.2n {vdd_logic})
rreset       reset_source rst_n 1k
creset       rst_n        0     10f

venable      enable_source 0 pwl(0 0 22.45n 0 22.65n {vdd_logic} 120n {vdd_logic} 120.2n 0
+                                150.2n 0 150.4n {vdd_logic} 260n {vdd_logic} 260.2n 0)
renable      enable_source enable 1k
cenable      enable        0      10f

* ---------------------------------------------------------------- sequencer and loads
xseq enable clk rst_n bias_en precharge ready vdd_logic 0 bw_seq_drive

cload_bias_en   bias_en   0 10f
cload_precharge precharge 0 10f
cload_ready     ready     0 10f

* ---------------------------------------------------------------- analysis
.control
save v(vdd_logic) v(enable) v(bias_en) v(precharge) v(ready)
tran 10p 280n

let half = v(vdd_logic)[0] / 2
meas tran enable_on       when v(enable)=$&half    rise=1
meas tran bias_on         when v(bias_en)=$&half   rise=1
meas tran precharge_off   when v(precharge)=$&half fall=1
meas tran ready_on        when v(ready)=$&half     rise=1
meas tran enable_off      when v(enable)=$&half    fall=1
meas tran bias_off        when v(bias_en)=$&half   fall=1
meas tran enable_stopped  when v(enable)=$&half    fall=2
meas tran bias_stopped    when v(bias_en)=$&half   fall=2

let bias_on_ns    = (bias_on - enable_on) * 1e9
let release_ns    = (precharge_off - enable_on) * 1e9
let ready_ns      = (ready_on - enable_on) * 1e9
let pd_ns         = (bias_off - enable_off) * 1e9
let pd_stopped_ns = (bias_stopped - enable_stopped) * 1e9
print bias_on_ns release_ns ready_ns pd_ns pd_stopped_ns
.endc

.end

beam-wake noise bench: noise figure from 26 to 30 GHz
* ============================================================================
* noise.sp  noise figure against a 290 K source
* ============================================================================
* The source and load resistors are noiseless, so inoise_spectrum holds only
* the amplifier's own noise. model.post refers it to 4 k 290 Rs at every
* temperature.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {vdd}
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 dc {vdd}
xref iref vdd_ref 0 bw_refsrc iset=50u

* ---------------------------------------------------------------- logic, enabled
ven  en_in  0 dc {vdd_logic}
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- source and load
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
noise v(rf_out) vsrc lin 41 26e9 30e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end

beam-wake envelope bench: a 28 GHz tone through the whole wake
* ============================================================================
* envelope.sp  -40 dBm tone from before enable, gain against time
* ============================================================================
* The tone runs from the start, 10 ns ahead of enable, so the gain is seen
* from power-down through precharge, release and ready to its final value.
* The run ends 200 ns after enable, more than 100 ns after ready. The step
* is held to 0.5 ps (71 points in a period), because the steps that gear's
* truncation error allows at 28 GHz (about 1.3 ps) damp the coils and read
* the gain 0.4 dB low at tt.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice
.include seq_drive.spice

.param vdd_logic=1.2
.param t_enable=10n
.param tone_emf={2*sqrt(2*50*1e-7)}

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

* ---------------------------------------------------------------- -40 dBm source, 50 ohm load
vtone tone 0 sin(0 {tone_emf} 28e9)
rsrc  tone rf_in 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
save enable precharge ready rf_out
tran 0.5p 212.5n 0 0.5p
wrdata envelope.dat enable precharge ready rf_out
.endc

.end

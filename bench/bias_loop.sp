beam-wake bias_loop bench: helper loop step response
* ============================================================================
* bias_loop.sp  overshoot of vb to a 5 % reference step
* ============================================================================
* The loop is stepped twice, with precharge low and then high. vb is a labelled
* net of bw_core, so the same probe reads it after extraction.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice

.param vdd_logic=1.2
.param t_step=300n
.param pre_level=0

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {vdd}
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 dc {vdd}

* ---------------------------------------------------------------- stepped reference
* 50 uA, then 52.5 uA from t_step, through a real PMOS mirror.
iset  ref_gate 0 pwl(0 50u {t_step} 50u {t_step+1n} 52.5u)
xdiode ref_gate ref_gate vdd_ref vdd_ref sg13_hv_pmos w=80u l=2u ng=8 m=1
xout   iref     ref_gate vdd_ref vdd_ref sg13_hv_pmos w=80u l=2u ng=8 m=1
vstep step 0 pwl(0 0 {t_step} 0 {t_step+1n} 1)

* ---------------------------------------------------------------- logic
ven  en_in  0 dc {vdd_logic}
vpre pre_in 0 dc {pre_level*vdd_logic}
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- ports
rsrc rf_in 0 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
save step xlna.xcore.vb
tran 0.1n 700n
let vb = v(xlna.xcore.vb)
wrdata bias_loop_low.dat step vb
alterparam pre_level=1
reset
tran 0.1n 700n
let vb = v(xlna.xcore.vb)
wrdata bias_loop_high.dat step vb
.endc
.end

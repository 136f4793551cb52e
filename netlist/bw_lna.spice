* ============================================================================
* bw_lna.spice  beam-wake top level with its coils and transformers
* ============================================================================
* The coil values are global parameters, so that the design decks can build
* a stage alone from the same coils that bw_lna uses.

* ---------------------------------------------------------------- coil values
* T1 primary, t1p to vss, sets S11 over 26 to 30 GHz with Cin
.param bw_t1_lpri  = 415p
* T1 base winding, vb1 to b1, feeds the base and sets the noise match of Q1
.param bw_t1_lbase = 255p
* T1 emitter winding, e1 to e1r, sets the real part of Zin
.param bw_t1_lemit = 295p
* T1 couplings, with the emitter winding fed back mainly from the primary
.param bw_t1_kpb   = 0.70
.param bw_t1_kpe   = 0.54
.param bw_t1_kbe   = -0.16
* T2 primary c1 to vc1 and secondary vb2 to b2 bring Zout1 near Zopt2
.param bw_t2_lpri  = 620p
.param bw_t2_lsec  = 270p
.param bw_t2_k     = 0.77
* Le2 sets the real part of Zin2 and keeps stage 2 unconditionally stable
.param bw_le2      = 115p
* Ld2 with Cout matches the collector of Q2 to 50 ohm
.param bw_ld2      = 195p

* ---------------------------------------------------------------- T1
* Three coupled windings with the series loss rule of bw_coil. The emitter
* winding feeds back from the primary, as in the transformer-feedback input
* match of 22-32 GHz Low-Noise Amplifier Design in 22-nm CMOS-SOI Technology,
* section 2.2.2.
.subckt bw_t1 t1p vb1 b1 e1 e1r vss
lpri  t1p   pri_r  {bw_t1_lpri}
rpri  pri_r vss    {2*3.14159265*f_q*bw_t1_lpri/q_coil}
lbase vb1   base_r {bw_t1_lbase}
rbase base_r b1    {2*3.14159265*f_q*bw_t1_lbase/q_coil}
lemit e1    emit_r {bw_t1_lemit}
remit emit_r e1r   {2*3.14159265*f_q*bw_t1_lemit/q_coil}
kpb   lpri  lbase  {bw_t1_kpb}
kpe   lpri  lemit  {bw_t1_kpe}
kbe   lbase lemit  {bw_t1_kbe}
.ends bw_t1

* ---------------------------------------------------------------- top level
.subckt bw_lna rf_in rf_out vdd vdd_logic vss iref bias_en precharge
xcore rf_in rf_out vdd vdd_logic vss iref bias_en precharge
+     t1p b1 e1 e1r c1 vc1 vb1 b2 e2 e2r c2 vc2 vb2 bw_core

* input transformer
xt1   t1p vb1 b1 e1 e1r vss bw_t1

* interstage
xt2   c1 vc1 b2 vb2 bw_xfmr l1={bw_t2_lpri} l2={bw_t2_lsec} k={bw_t2_k}

* stage 2 coils
xle2  e2 e2r bw_coil l={bw_le2}
xld2  c2 vc2 bw_coil l={bw_ld2}
.ends bw_lna

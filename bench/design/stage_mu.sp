beam-wake stability of each stage and each stage with the interstage
* ============================================================================
* stage_mu.sp  mu of the stages and of each with the interstage
* ============================================================================
* Four two-ports share one .sp run as disjoint circuits, so the S-matrix is
* block diagonal. The bias is ideal, as in stage_chain.sp. Where a stage is
* cut out of its neighbour, an ideal 1 uH choke feeds the cut node.

* ---------------------------------------------------------------- corner
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_value = 1.5

* ---------------------------------------------------------------- netlists
.include ../../../netlist/bw_passives.spice
.include ../../../netlist/bw_lna.spice
.include ../../xschem/bw_stage1.spice
.include ../../xschem/bw_stage2.spice

vdd  vdd 0 dc {vdd_value}

* ---------------------------------------------------------------- stage 1 alone
vsense_a  vdd vdd_a 0
xt1_a     t1p_a vb1_a b1_a e1_a e1r_a 0 bw_t1
xstage1_a rf_in_a t1p_a b1_a e1_a e1r_a c1_a vc1_a vdd_a 0 bw_stage1
vbias1_a  bias1_a 0 dc 0.9
rf1_a     bias1_a vb1_a 500
xcf1_a    vb1_a 0 cap_cmim w=115e-6 l=115e-6 m=1
lfeed_a   vc1_a c1_a 1u
cblock_a  c1_a out_a 1u
vport1    rf_in_a 0 dc 0 ac 1 portnum 1 z0 50
vport2    out_a   0 dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------- stage 2 alone
vsense_b  vdd vdd_b 0
xstage2_b b2_b e2_b e2r_b c2_b vc2_b rf_out_b vdd_b 0 bw_stage2
xle2_b    e2_b e2r_b bw_coil l={bw_le2}
xld2_b    c2_b vc2_b bw_coil l={bw_ld2}
vbias2_b  bias2_b 0 dc 0.9
rf2_b     bias2_b vb2_b 500
xcf2_b    vb2_b 0 cap_cmim w=115e-6 l=115e-6 m=1
lfeed_b   vb2_b b2_b 1u
cblock_b  in_b b2_b 1u
vport3    in_b     0 dc 0 ac 0 portnum 3 z0 50
vport4    rf_out_b 0 dc 0 ac 0 portnum 4 z0 50

* ---------------------------------------------------------------- stage 1 with the interstage
xt1_c     t1p_c vb1_c b1_c e1_c e1r_c 0 bw_t1
xstage1_c rf_in_c t1p_c b1_c e1_c e1r_c c1_c vc1_c vdd 0 bw_stage1
xt2_c     c1_c vc1_c b2_c vb2_c bw_xfmr l1={bw_t2_lpri} l2={bw_t2_lsec} k={bw_t2_k}
vbias1_c  bias1_c 0 dc 0.9
rf1_c     bias1_c vb1_c 500
xcf1_c    vb1_c 0 cap_cmim w=115e-6 l=115e-6 m=1
vbias2_c  bias2_c 0 dc 0.9
rf2_c     bias2_c vb2_c 500
xcf2_c    vb2_c 0 cap_cmim w=115e-6 l=115e-6 m=1
cblock_c  b2_c out_c 1u
vport5    rf_in_c 0 dc 0 ac 0 portnum 5 z0 50
vport6    out_c   0 dc 0 ac 0 portnum 6 z0 50

* ---------------------------------------------------------------- interstage with stage 2
* Q1 is held off, so port 7 sees only its junction capacitances.
xt1_d     t1p_d vb1_d b1_d e1_d e1r_d 0 bw_t1
xstage1_d rf_in_d t1p_d b1_d e1_d e1r_d c1_d vc1_d vdd 0 bw_stage1
rsource_d rf_in_d 0 50
rf1_d     vb1_d 0 500
xcf1_d    vb1_d 0 cap_cmim w=115e-6 l=115e-6 m=1
xt2_d     c1_d vc1_d b2_d vb2_d bw_xfmr l1={bw_t2_lpri} l2={bw_t2_lsec} k={bw_t2_k}
xstage2_d b2_d e2_d e2r_d c2_d vc2_d rf_out_d vdd 0 bw_stage2
xle2_d    e2_d e2r_d bw_coil l={bw_le2}
xld2_d    c2_d vc2_d bw_coil l={bw_ld2}
vbias2_d  bias2_d 0 dc 0.9
rf2_d     bias2_d vb2_d 500
xcf2_d    vb2_d 0 cap_cmim w=115e-6 l=115e-6 m=1
cblock_d  in_d c1_d 1u
vport7    in_d     0 dc 0 ac 0 portnum 7 z0 50
vport8    rf_out_d 0 dc 0 ac 0 portnum 8 z0 50

.control
set num_threads=1

* ---------------------------------------------------------------- bias trim
let vbase1 = 0.9
let vbase2 = 0.9
let step = 0
while step < 14
  alter vbias1_a dc = vbase1
  alter vbias1_c dc = vbase1
  alter vbias2_b dc = vbase2
  alter vbias2_c dc = vbase2
  alter vbias2_d dc = vbase2
  op
  let ic1 = i(vsense_a)
  let ic2 = i(vsense_b)
  let vbase1 = vbase1 + 0.03*ln(3.2e-3/ic1) + (3.2e-3 - ic1)*20
  let vbase2 = vbase2 + 0.03*ln(4.0e-3/ic2) + (4.0e-3 - ic2)*15
  let step = step + 1
end

* ---------------------------------------------------------------- mu
sp dec 40 0.1e9 60e9 0

let sa = s_1_1
let sb = s_1_2
let sc = s_2_1
let sd = s_2_2
let mu_x = (1 - mag(sa)^2)/(mag(sd - (sa*sd - sb*sc)*(real(sa) - j(imag(sa)))) + mag(sb*sc))
let mu_stage1 = vecmin(mu_x)
echo "mu_stage1 = $&mu_stage1"

let sa = s_3_3
let sb = s_3_4
let sc = s_4_3
let sd = s_4_4
let mu_x = (1 - mag(sa)^2)/(mag(sd - (sa*sd - sb*sc)*(real(sa) - j(imag(sa)))) + mag(sb*sc))
let mu_stage2 = vecmin(mu_x)
echo "mu_stage2 = $&mu_stage2"

let sa = s_5_5
let sb = s_5_6
let sc = s_6_5
let sd = s_6_6
let mu_x = (1 - mag(sa)^2)/(mag(sd - (sa*sd - sb*sc)*(real(sa) - j(imag(sa)))) + mag(sb*sc))
let mu_stage1_interstage = vecmin(mu_x)
echo "mu_stage1_interstage = $&mu_stage1_interstage"

let sa = s_7_7
let sb = s_7_8
let sc = s_8_7
let sd = s_8_8
let mu_x = (1 - mag(sa)^2)/(mag(sd - (sa*sd - sb*sc)*(real(sa) - j(imag(sa)))) + mag(sb*sc))
let mu_interstage_stage2 = vecmin(mu_x)
echo "mu_interstage_stage2 = $&mu_interstage_stage2"
.endc
.end

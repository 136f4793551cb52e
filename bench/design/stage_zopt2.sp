beam-wake interstage noise match at 28 GHz
* ============================================================================
* stage_zopt2.sp  Zopt2, Zout1 and the source impedance T2 presents
* ============================================================================
* Noise figures in this deck are referred to the circuit temperature, as
* ngspice gives its .sp noise parameters. The bias is ideal, as in
* stage_chain.sp.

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

* ---------------------------------------------------------------- stage 2 alone, ports
vsense_b  vdd vdd_b 0
xstage2_b b2_b e2_b e2r_b c2_b vc2_b rf_out_b vdd_b 0 bw_stage2
xle2_b    e2_b e2r_b bw_coil l={bw_le2}
xld2_b    c2_b vc2_b bw_coil l={bw_ld2}
vbias2_b  bias2_b 0 dc 0.9
rf2_b     bias2_b vb2_b 500
xcf2_b    vb2_b 0 cap_cmim w=115e-6 l=115e-6 m=1
lfeed_b   vb2_b b2_b 1u
cblock_b  in_b b2_b 1u
vport1    in_b     0 dc 0 ac 0 portnum 1 z0 50
vport2    rf_out_b 0 dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------- stage 1 alone, test current at c1
vsense_a  vdd vdd_a 0
xt1_a     t1p_a vb1_a b1_a e1_a e1r_a 0 bw_t1
xstage1_a rf_in_a t1p_a b1_a e1_a e1r_a c1_a vc1_a vdd_a 0 bw_stage1
rsource_a rf_in_a 0 50
vbias1_a  bias1_a 0 dc 0.9
rf1_a     bias1_a vb1_a 500
xcf1_a    vb1_a 0 cap_cmim w=115e-6 l=115e-6 m=1
lfeed_a   vc1_a c1_a 1u
itest_a   0 c1_a dc 0 ac 1

* ---------------------------------------------------------------- stage 1 with T2, test current at b2
* Q2 is left out, so the test current sees the source side of its base.
xt1_c     t1p_c vb1_c b1_c e1_c e1r_c 0 bw_t1
xstage1_c rf_in_c t1p_c b1_c e1_c e1r_c c1_c vc1_c vdd 0 bw_stage1
vsig_c    sig_c 0 dc 0 ac 0
rsource_c sig_c rf_in_c 50
xt2_c     c1_c vc1_c b2_c vb2_c bw_xfmr l1={bw_t2_lpri} l2={bw_t2_lsec} k={bw_t2_k}
vbias1_c  bias1_c 0 dc 0.9
rf1_c     bias1_c vb1_c 500
xcf1_c    vb1_c 0 cap_cmim w=115e-6 l=115e-6 m=1
vbias2_c  bias2_c 0 dc 0.9
rf2_c     bias2_c vb2_c 500
xcf2_c    vb2_c 0 cap_cmim w=115e-6 l=115e-6 m=1
itest_c   0 b2_c dc 0 ac 1

* ---------------------------------------------------------------- stage 2 alone, 50 ohm noise check
xstage2_n b2_n e2_n e2r_n c2_n vc2_n rf_out_n vdd 0 bw_stage2
xle2_n    e2_n e2r_n bw_coil l={bw_le2}
xld2_n    c2_n vc2_n bw_coil l={bw_ld2}
vbias2_n  bias2_n 0 dc 0.9
rf2_n     bias2_n vb2_n 500
xcf2_n    vb2_n 0 cap_cmim w=115e-6 l=115e-6 m=1
lfeed_n   vb2_n b2_n 1u
vsig_n    sig_n 0 dc 0 ac 1
rsource_n sig_n in_n 50 noisy=0
cblock_n  in_n b2_n 1u
rload_n   rf_out_n 0 50 noisy=0

.control
set num_threads=1
let kelvin = $temp + 273.15

* ---------------------------------------------------------------- bias trim
let vbase1 = 0.9
let vbase2 = 0.9
let step = 0
while step < 14
  alter vbias1_a dc = vbase1
  alter vbias1_c dc = vbase1
  alter vbias2_b dc = vbase2
  alter vbias2_c dc = vbase2
  alter vbias2_n dc = vbase2
  op
  let ic1 = i(vsense_a)
  let ic2 = i(vsense_b)
  let vbase1 = vbase1 + 0.03*ln(3.2e-3/ic1) + (3.2e-3 - ic1)*20
  let vbase2 = vbase2 + 0.03*ln(4.0e-3/ic2) + (4.0e-3 - ic2)*15
  let step = step + 1
end

* ---------------------------------------------------------------- impedances
ac lin 1 28e9 28e9
let zout1 = v(c1_a)
let zp = v(b2_c)
let value = real(zout1)
echo "zout1_re_ohm = $&value"
set zout1_re = "$&value"
let value = imag(zout1)
echo "zout1_im_ohm = $&value"
set zout1_im = "$&value"
let value = real(zp)
echo "zp_re_ohm = $&value"
set zp_re = "$&value"
let value = imag(zp)
echo "zp_im_ohm = $&value"
set zp_im = "$&value"

* ---------------------------------------------------------------- available gain to b2
* Open-circuit voltage at b2 from a 50 ohm source of 1 V.
alter itest_a ac = 0
alter itest_c ac = 0
alter vsig_c ac = 1
ac lin 1 28e9 28e9
let voc = v(b2_c)
let ga1 = mag(voc)^2*50/$zp_re
let ga1_db = 10*log10(ga1)
echo "ga1_db = $&ga1_db"
set ga1 = "$&ga1"

* ---------------------------------------------------------------- stage 2 noise parameters
sp lin 1 28e9 28e9 1
let zopt2 = 50*(1 + SOpt)/(1 - SOpt)
let value = real(zopt2)
echo "zopt2_re_ohm = $&value"
let value = imag(zopt2)
echo "zopt2_im_ohm = $&value"
let nfmin2_db = NFmin
let rn2_ohm = Rn
echo "nfmin2_db = $&nfmin2_db"
echo "rn2_ohm = $&rn2_ohm"
let yopt2 = (1 - SOpt)/(1 + SOpt)/50
let fmin2 = 10^(NFmin/10)

* noise figure of stage 2 fed from the impedance T2 presents
let zsource = $zp_re + j($zp_im)
let ysource = 1/zsource
let f2 = fmin2 + Rn/real(ysource)*mag(ysource - yopt2)^2
let nf2_zp_db = 10*log10(f2)
echo "nf2_zp_db = $&nf2_zp_db"
let stage2_term = (f2 - 1)/$ga1
echo "stage2_term = $&stage2_term"

* noise figure of stage 2 fed from a conjugate match of its input instead
let zin2 = 50*(1 + s_1_1)/(1 - s_1_1)
let value = real(zin2)
echo "zin2_re_ohm = $&value"
let value = imag(zin2)
echo "zin2_im_ohm = $&value"
let zsource = real(zin2) - j(imag(zin2))
let ysource = 1/zsource
let f2 = fmin2 + Rn/real(ysource)*mag(ysource - yopt2)^2
let nf2_conj_db = 10*log10(f2)
echo "nf2_conj_db = $&nf2_conj_db"

* same parameters read at 50 ohm, for the check against .noise
let ysource = 1/50
let f50 = fmin2 + Rn/real(ysource)*mag(ysource - yopt2)^2
let nf50_sp_db = 10*log10(f50)
echo "nf50_sp_db = $&nf50_sp_db"

* ---------------------------------------------------------------- NFmin unit check
* If NFmin were a linear factor, the two 50 ohm figures would disagree.
noise v(rf_out_n) vsig_n lin 3 27e9 29e9
setplot previous
let nf50_noise_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*kelvin*50))
echo "nf50_noise_db = $&nf50_noise_db"
.endc
.end

beam-wake RF chain with an ideal stand-in bias
* ============================================================================
* stage_chain.sp  RF chain with an ideal stand-in bias
* ============================================================================
* The bias in this deck is ideal. A DC source through 500 ohm into vb1 and
* vb2, each node with a 20 pF cap_cmim, stands in for bw_bias, and the DC
* sources are trimmed in the control section to the stage currents.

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

* ---------------------------------------------------------------- stand-in core
.subckt bw_core rf_in rf_out vdd vdd_logic vss iref bias_en precharge
+               t1p b1 e1 e1r c1 vc1 vb1 b2 e2 e2r c2 vc2 vb2
vsense1 vdd vdd1 0
vsense2 vdd vdd2 0
xstage1 rf_in t1p b1 e1 e1r c1 vc1 vdd1 vss bw_stage1
xstage2 b2 e2 e2r c2 vc2 rf_out vdd2 vss bw_stage2
vbias1  bias1 vss dc 0.9
rf1     bias1 vb1 500
xcf1    vb1 vss cap_cmim w=115e-6 l=115e-6 m=1
vbias2  bias2 vss dc 0.9
rf2     bias2 vb2 500
xcf2    vb2 vss cap_cmim w=115e-6 l=115e-6 m=1
.ends bw_core

* ---------------------------------------------------------------- two-port
vdd     vdd       0 dc {vdd_value}
vlogic  vdd_logic 0 dc 1.2
ven     bias_en   0 dc 1.2
vpre    precharge 0 dc 0
rref    iref      0 1meg
xlna    rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna
v1      rf_in  0 dc 0 ac 1 portnum 1 z0 50
v2      rf_out 0 dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------- noise copy
* Source and load are noiseless, so the output noise is the amplifier's own.
vddn    vddn 0 dc {vdd_value}
xlnan   noise_in noise_out vddn vdd_logic 0 iref bias_en precharge bw_lna
vsig    sig 0 dc 0 ac 1
rsource sig noise_in 50 noisy=0
rload   noise_out 0 50 noisy=0

.control
set num_threads=1

* ---------------------------------------------------------------- bias trim
* Newton steps on each base source, bounded by count.
let vbase1 = 0.9
let vbase2 = 0.9
let step = 0
while step < 14
  alter @v.xlna.xcore.vbias1[dc] = vbase1
  alter @v.xlna.xcore.vbias2[dc] = vbase2
  alter @v.xlnan.xcore.vbias1[dc] = vbase1
  alter @v.xlnan.xcore.vbias2[dc] = vbase2
  op
  let ic1 = v.xlna.xcore.vsense1#branch
  let ic2 = v.xlna.xcore.vsense2#branch
  let vbase1 = vbase1 + 0.03*ln(3.2e-3/ic1) + (3.2e-3 - ic1)*20
  let vbase2 = vbase2 + 0.03*ln(4.0e-3/ic2) + (4.0e-3 - ic2)*15
  let step = step + 1
end
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let vb1_v = v(xlna.b1)
let vb2_v = v(xlna.b2)
let ib1_ua = (v(xlna.xcore.bias1) - v(xlna.vb1))/500*1e6
let ib2_ua = (v(xlna.xcore.bias2) - v(xlna.vb2))/500*1e6
let vce1_v = v(xlna.c1) - v(xlna.e1)
let vce2_v = v(xlna.c2) - v(xlna.e2)
let power_mw = -i(vdd)*v(vdd)*1e3
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vce1_v = $&vce1_v"
echo "vce2_v = $&vce2_v"
echo "power_mw = $&power_mw"

* ---------------------------------------------------------------- stability
sp lin 600 0.1e9 60e9 0
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*s11_conj) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

* ---------------------------------------------------------------- band
sp lin 41 26e9 30e9 0
let gain_db = db(s_2_1)
let s11_db = db(s_1_1)
let gain_28g_db = gain_db[20]
let gain_band_db = vecmin(gain_db)
let s11_band_db = vecmax(s11_db)
echo "gain_28g_db = $&gain_28g_db"
echo "gain_band_db = $&gain_band_db"
echo "s11_band_db = $&s11_band_db"

* ---------------------------------------------------------------- noise
* Added noise referred to a 290 K source.
noise v(noise_out) vsig lin 41 26e9 30e9
setplot previous
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_28g_db = nf_db[20]
let nf_band_db = vecmax(nf_db)
echo "nf_28g_db = $&nf_28g_db"
echo "nf_band_db = $&nf_band_db"
.endc
.end

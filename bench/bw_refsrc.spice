* ============================================================================
* bw_refsrc.spice  bench reference current from a PMOS mirror
* ============================================================================
* The set current is ideal, the output device is a real sg13_hv_pmos, so the
* iref pin sees the compliance of an on-chip reference. The devices are sized
* so that the diode's gate stays above vss at ss_cold, and the output holds
* 50 uA within 1 % up to vdd - 0.3 V.

.subckt bw_refsrc out vdd_ref vss iset=50u
iset gate vss dc {iset}
xdiode gate gate vdd_ref vdd_ref sg13_hv_pmos w=80u l=2u ng=8 m=1
xout   out  gate vdd_ref vdd_ref sg13_hv_pmos w=80u l=2u ng=8 m=1
.ends bw_refsrc

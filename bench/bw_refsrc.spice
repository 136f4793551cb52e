* ============================================================================
* bw_refsrc.spice  bench reference current from a PMOS mirror
* ============================================================================
* The set current is ideal, the output device is a real sg13_hv_pmos, so the
* iref pin sees the compliance of an on-chip reference.

.subckt bw_refsrc out vdd_ref vss iset=50u
iset gate vss dc {iset}
xdiode gate gate vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=2 m=1
xout out gate vdd_ref vdd_ref sg13_hv_pmos w=4u l=1u ng=2 m=1
.ends bw_refsrc

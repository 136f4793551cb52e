* ============================================================================
* bw_passives.spice  lumped coil and transformer models
* ============================================================================
* Series loss sized for a Q of 15 at 28 GHz, R = 2 pi f L / Q. The models sit
* outside the drawn core, so collector currents are read through them.

.param q_coil = 15
.param f_q    = 28e9

* ---------------------------------------------------------------- coil
.subckt bw_coil p m l=100p
lcoil p mid {l}
rloss mid m {2*3.14159265*f_q*l/q_coil}
.ends bw_coil

* ---------------------------------------------------------------- transformer
* Dots at p1 and p2: k > 0 puts p1 and p2 in phase.
.subckt bw_xfmr p1 m1 p2 m2 l1=100p l2=100p k=0.7
lpri p1 mid1 {l1}
rpri mid1 m1 {2*3.14159265*f_q*l1/q_coil}
lsec p2 mid2 {l2}
rsec mid2 m2 {2*3.14159265*f_q*l2/q_coil}
kpri lpri lsec {k}
.ends bw_xfmr

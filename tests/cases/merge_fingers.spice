* A kit cell and a core of three fingers on one pair of nets (one with drain
* and source swapped), one finger on other nets, an npn and a capacitor.
.subckt sg13g2_buf_2 X A VDD VSS
X0 net1 A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.64u l=0.13u pre_layout=0
X1 net1 A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.64u l=0.13u pre_layout=0
.ends sg13g2_buf_2

.subckt bw_core a b vdd vss
X0 vdd g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 a g vdd vdd sg13_hv_pmos ad=3p pd=8u as=4p ps=10u w=10u l=0.5u pre_layout=0
X2 vdd g a vdd sg13_hv_pmos ad=5p pd=12u as=0 ps=0 w=10u l=0.5u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u pre_layout=0
X4 a b vss vss npn13g2 nx=5
C0 a vss 1.5f
.ends bw_core

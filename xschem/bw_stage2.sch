v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -400 0 0 {name=p1 lab=b2}
C {iopin.sym} -560 -370 0 0 {name=p2 lab=e2}
C {iopin.sym} -560 -340 0 0 {name=p3 lab=e2r}
C {iopin.sym} -560 -310 0 0 {name=p4 lab=c2}
C {iopin.sym} -560 -280 0 0 {name=p5 lab=vc2}
C {iopin.sym} -560 -250 0 0 {name=p6 lab=rf_out}
C {iopin.sym} -560 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -560 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Q2 half, 5 of 10 units at 0.4 mA each} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=5}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=e2}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Q2 half, repeated for its own mismatch draw} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RE2
w=24e-6
l=0.81e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=e2r}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=vss}
T {11.7 ohm, 13 ohm with Le2} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CE2
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l11 sig_type=std_logic lab=e2r}
C {lab_pin.sym} 200 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 pF emitter bypass, two devices under the 5625 um2 MIM limit} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RD2
w=14e-6
l=5.58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l14 sig_type=std_logic lab=vc2}
T {109 ohm drop for Vce 1.2 V at ff_cold} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CD2
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l15 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 600 -170 0 0 {name=l16 sig_type=std_logic lab=vss}
T {3.75 pF feed decoupling} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=COUT
model=cap_cmim
w=12.6e-6
l=12.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=rf_out}
T {240 fF series output match with Ld2} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RSO
w=1e-6
l=2.36e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {680 ohm shunt for mu at low frequency} 740 50 0 0 0.2 0.2 {}
T {==============================================
bw_stage2.sch  output stage of beam-wake
==============================================} -560 -600 0 0 0.3 0.3 {}
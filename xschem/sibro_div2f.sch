v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_div2f.sch  first divide-by-2, sized for 41 GHz
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_div2f  first divide-by-2, sized for 41 GHz} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 60 0 0 {name=p3 lab=rst}
C {opin.sym} -200 90 0 0 {name=p4 lab=outp}
C {opin.sym} -200 120 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 150 0 0 {name=p6 lab=nbias}
C {ipin.sym} -200 180 0 0 {name=p7 lab=nbiasf}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vtest}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -30 0 1 {name=l_Q1_C lab=vtest}
C {lab_pin.sym} 100 0 0 0 {name=l_Q1_B lab=inp}
C {lab_pin.sym} 140 30 0 1 {name=l_Q1_E lab=ea}
C {lab_pin.sym} 140 0 0 1 {name=l_Q1_S lab=vss}
T {clock follower, one Vbe level shift} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 -30 0 1 {name=l_Q2_C lab=vtest}
C {lab_pin.sym} 360 0 0 0 {name=l_Q2_B lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l_Q2_E lab=eb}
C {lab_pin.sym} 400 0 0 1 {name=l_Q2_S lab=vss}
T {clock follower} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1
w=4e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_R1_P lab=ea}
C {lab_pin.sym} 640 30 0 0 {name=l_R1_M lab=ck}
T {82 ohm, base current only} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2
w=4e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l_R2_P lab=eb}
C {lab_pin.sym} 900 30 0 0 {name=l_R2_M lab=ckb}
T {82 ohm carries 0.3 mA, clock rests 25 mV high} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 260 0 0 {name=M1
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l_M1_D lab=ea}
C {lab_pin.sym} 100 260 0 0 {name=l_M1_G lab=nbiasf}
C {lab_pin.sym} 140 290 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 140 260 0 1 {name=l_M1_B lab=vss}
T {follower sink 6x reference, 0.3 mA} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 260 0 0 {name=M2
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l_M2_D lab=ckb}
C {lab_pin.sym} 360 260 0 0 {name=l_M2_G lab=nbiasf}
C {lab_pin.sym} 400 290 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 400 260 0 1 {name=l_M2_B lab=vss}
T {follower sink 6x reference, 0.3 mA} 340 310 0 0 0.2 0.2 {}
C {sibro_latch.sym} 640 260 0 0 {name=x1 tailw=120u tailng=24 rload=0.85e-6}
C {lab_pin.sym} 540 260 0 0 {name=l_x1_dp lab=outn}
C {lab_pin.sym} 540 280 0 0 {name=l_x1_dn lab=outp}
C {lab_pin.sym} 540 300 0 0 {name=l_x1_ck lab=ckb}
C {lab_pin.sym} 540 320 0 0 {name=l_x1_ckb lab=ck}
C {lab_pin.sym} 540 340 0 0 {name=l_x1_rst lab=rst}
C {lab_pin.sym} 540 360 0 0 {name=l_x1_nbias lab=nbias}
C {lab_pin.sym} 740 260 0 1 {name=l_x1_qp lab=mp}
C {lab_pin.sym} 740 280 0 1 {name=l_x1_qn lab=mn}
C {lab_pin.sym} 740 300 0 1 {name=l_x1_vtest lab=vtest}
C {lab_pin.sym} 740 320 0 1 {name=l_x1_vss lab=vss}
T {master, transparent with the clock low} 580 370 0 0 0.2 0.2 {}
C {sibro_latch.sym} 900 260 0 0 {name=x2 tailw=120u tailng=24 rload=0.85e-6}
C {lab_pin.sym} 800 260 0 0 {name=l_x2_dp lab=mp}
C {lab_pin.sym} 800 280 0 0 {name=l_x2_dn lab=mn}
C {lab_pin.sym} 800 300 0 0 {name=l_x2_ck lab=ck}
C {lab_pin.sym} 800 320 0 0 {name=l_x2_ckb lab=ckb}
C {lab_pin.sym} 800 340 0 0 {name=l_x2_rst lab=rst}
C {lab_pin.sym} 800 360 0 0 {name=l_x2_nbias lab=nbias}
C {lab_pin.sym} 1000 260 0 1 {name=l_x2_qp lab=outp}
C {lab_pin.sym} 1000 280 0 1 {name=l_x2_qn lab=outn}
C {lab_pin.sym} 1000 300 0 1 {name=l_x2_vtest lab=vtest}
C {lab_pin.sym} 1000 320 0 1 {name=l_x2_vss lab=vss}
T {slave, transparent with the clock high} 840 370 0 0 0.2 0.2 {}
T {At 125 C rppd falls and VT rises, so the standard latch kept too little loop gain to leave its balanced state at 36 GHz. Tail 30x the reference and load 300 ohm.} 540 430 0 0 0.2 0.2 {}

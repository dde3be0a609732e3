v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_latch.sch  CML D-latch with forced reset
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_latch  CML D-latch with forced reset} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=dp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 60 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 90 0 0 {name=p4 lab=ckb}
C {opin.sym} -200 120 0 0 {name=p5 lab=qp}
C {opin.sym} -200 150 0 0 {name=p6 lab=qn}
C {ipin.sym} -200 180 0 0 {name=p7 lab=rst}
C {ipin.sym} -200 210 0 0 {name=p8 lab=nbias}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vtest}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1
w=1e-6
l=\{rload\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l_R1_P lab=vtest}
C {lab_pin.sym} 120 30 0 0 {name=l_R1_M lab=qp}
T {load about 350 ohm at 1 um, 0.3 V swing at 0.9 mA} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=R2
w=1e-6
l=\{rload\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l_R2_P lab=vtest}
C {lab_pin.sym} 380 30 0 0 {name=l_R2_M lab=qn}
T {load about 350 ohm at 1 um, 0.3 V swing at 0.9 mA} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l_Q1_C lab=qn}
C {lab_pin.sym} 620 0 0 0 {name=l_Q1_B lab=dp}
C {lab_pin.sym} 660 30 0 1 {name=l_Q1_E lab=ed}
C {lab_pin.sym} 660 0 0 1 {name=l_Q1_S lab=vss}
T {data pair, Nx=1 near peak fT} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l_Q2_C lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l_Q2_B lab=dn}
C {lab_pin.sym} 920 30 0 1 {name=l_Q2_E lab=ed}
C {lab_pin.sym} 920 0 0 1 {name=l_Q2_S lab=vss}
T {data pair, Nx=1 near peak fT} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1180 -30 0 1 {name=l_Q3_C lab=qn}
C {lab_pin.sym} 1140 0 0 0 {name=l_Q3_B lab=qp}
C {lab_pin.sym} 1180 30 0 1 {name=l_Q3_E lab=eh}
C {lab_pin.sym} 1180 0 0 1 {name=l_Q3_S lab=vss}
T {hold pair} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 260 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 230 0 1 {name=l_Q4_C lab=qp}
C {lab_pin.sym} 100 260 0 0 {name=l_Q4_B lab=qn}
C {lab_pin.sym} 140 290 0 1 {name=l_Q4_E lab=eh}
C {lab_pin.sym} 140 260 0 1 {name=l_Q4_S lab=vss}
T {hold pair} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 260 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 230 0 1 {name=l_Q5_C lab=ed}
C {lab_pin.sym} 360 260 0 0 {name=l_Q5_B lab=ck}
C {lab_pin.sym} 400 290 0 1 {name=l_Q5_E lab=tail}
C {lab_pin.sym} 400 260 0 1 {name=l_Q5_S lab=vss}
T {clock pair, one Vbe below data} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 260 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 230 0 1 {name=l_Q6_C lab=eh}
C {lab_pin.sym} 620 260 0 0 {name=l_Q6_B lab=ckb}
C {lab_pin.sym} 660 290 0 1 {name=l_Q6_E lab=tail}
C {lab_pin.sym} 660 260 0 1 {name=l_Q6_S lab=vss}
T {clock pair} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 230 0 1 {name=l_Q7_C lab=rc}
C {lab_pin.sym} 880 260 0 0 {name=l_Q7_B lab=rst}
C {lab_pin.sym} 920 290 0 1 {name=l_Q7_E lab=tail}
C {lab_pin.sym} 920 260 0 1 {name=l_Q7_S lab=vss}
T {reset takes the tail while rst stands above both clocks} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 0 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l_Q8_C lab=qp}
C {lab_pin.sym} 1400 0 0 0 {name=l_Q8_B lab=vtest}
C {lab_pin.sym} 1440 30 0 1 {name=l_Q8_E lab=rc}
C {lab_pin.sym} 1440 0 0 1 {name=l_Q8_S lab=vss}
T {cascode, splits the 2 Vbe plus swing from qp to the tail, so both stay npn13G2 below 1.6 V} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=M1
l=0.13u
w=\{tailw\}
ng=\{tailng\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l_M1_D lab=tail}
C {lab_pin.sym} 1140 260 0 0 {name=l_M1_G lab=nbias}
C {lab_pin.sym} 1180 290 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l_M1_B lab=vss}
T {tail 15x the 4u reference at 60 um, saturated at 0.25 V} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 260 0 0 {name=R3
w=0.5e-6
l=36e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1420 230 0 0 {name=l_R3_P lab=rc}
C {lab_pin.sym} 1420 290 0 0 {name=l_R3_M lab=tail}
T {100 kohm keeps 10 uA in the cascode while the reset is off, so its emitter never floats} 1380 310 0 0 0.2 0.2 {}

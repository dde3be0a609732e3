v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_divlim.sch  divider input limiter
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_divlim  divider input limiter} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {opin.sym} -200 60 0 0 {name=p3 lab=outp}
C {opin.sym} -200 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p5 lab=nbiasf}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vtest}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1
model=cap_cmim
w=7.3e-6
l=7.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_C1_c0 lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l_C1_c1 lab=ia}
T {80 fF, passes 16 GHz and up, blocks any static offset} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C2
model=cap_cmim
w=7.3e-6
l=7.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l_C2_c0 lab=inn}
C {lab_pin.sym} 380 30 0 0 {name=l_C2_c1 lab=ib}
T {80 fF} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1
w=0.5e-6
l=9.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_R1_P lab=ca}
C {lab_pin.sym} 640 30 0 0 {name=l_R1_M lab=ia}
T {5 kohm input bias, 0.4 ns with the coupling cap} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2
w=0.5e-6
l=9.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l_R2_P lab=cb}
C {lab_pin.sym} 900 30 0 0 {name=l_R2_M lab=ib}
T {5 kohm} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 260 0 0 {name=R3
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 230 0 0 {name=l_R3_P lab=vtest}
C {lab_pin.sym} 120 290 0 0 {name=l_R3_M lab=ca}
T {2.2 kohm, input level 0.18 V below vtest: the input pair keeps its Vce below 1.6 V when the sink current overshoots at power-up (4 kohm read 1.61 V at fast)} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 260 0 0 {name=R4
w=4e-6
l=0.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 230 0 0 {name=l_R4_P lab=ca}
C {lab_pin.sym} 380 290 0 0 {name=l_R4_M lab=cb}
T {37 ohm, a 3 mV built-in offset, which only picks the state the latch rests in} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=M1
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_M1_D lab=cb}
C {lab_pin.sym} 620 260 0 0 {name=l_M1_G lab=nbiasf}
C {lab_pin.sym} 660 290 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l_M1_B lab=vss}
T {80 uA} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 230 0 1 {name=l_Q1_C lab=outn}
C {lab_pin.sym} 880 260 0 0 {name=l_Q1_B lab=ia}
C {lab_pin.sym} 920 290 0 1 {name=l_Q1_E lab=eb}
C {lab_pin.sym} 920 260 0 1 {name=l_Q1_S lab=vss}
T {input pair} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 520 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 490 0 1 {name=l_Q2_C lab=outp}
C {lab_pin.sym} 100 520 0 0 {name=l_Q2_B lab=ib}
C {lab_pin.sym} 140 550 0 1 {name=l_Q2_E lab=eb}
C {lab_pin.sym} 140 520 0 1 {name=l_Q2_S lab=vss}
T {input pair} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 520 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 490 0 1 {name=l_Q3_C lab=outn}
C {lab_pin.sym} 360 520 0 0 {name=l_Q3_B lab=outp}
C {lab_pin.sym} 400 550 0 1 {name=l_Q3_E lab=eh}
C {lab_pin.sym} 400 520 0 1 {name=l_Q3_S lab=vss}
T {cross-coupled pair, holds the output while the input is still} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 490 0 1 {name=l_Q4_C lab=outp}
C {lab_pin.sym} 620 520 0 0 {name=l_Q4_B lab=outn}
C {lab_pin.sym} 660 550 0 1 {name=l_Q4_E lab=eh}
C {lab_pin.sym} 660 520 0 1 {name=l_Q4_S lab=vss}
T {cross-coupled pair} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R8
w=2e-6
l=1.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 490 0 0 {name=l_R8_P lab=eb}
C {lab_pin.sym} 900 550 0 0 {name=l_R8_M lab=es}
T {200 ohm keeps the sink's 100 fF off the emitters, which ride 0.3 V on the input's peaks at twice its rate} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 780 0 0 {name=M2
l=0.45u
w=200u
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 750 0 1 {name=l_M2_D lab=es}
C {lab_pin.sym} 100 780 0 0 {name=l_M2_G lab=nbiasf}
C {lab_pin.sym} 140 810 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 140 780 0 1 {name=l_M2_B lab=vss}
T {50 fingers of the 4 um nbiasf unit, 2 mA; thick oxide, the node reaches 1.7 V} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 780 0 0 {name=R9
w=1e-6
l=6.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 750 0 0 {name=l_R9_P lab=eh}
C {lab_pin.sym} 380 810 0 0 {name=l_R9_M lab=vss}
T {2.0 kohm tail, about 0.7 mA at typ: its current rises as Vbe falls, so the cross pair still latches at 125 C, where a 16-finger sink gave 0.48 mA and no latch; 1.8 kohm failed mismatch at typ, 2.2 kohm did not latch at slow} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R6
w=2e-6
l=0.88e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 750 0 0 {name=l_R6_P lab=vtest}
C {lab_pin.sym} 640 810 0 0 {name=l_R6_M lab=outp}
T {150 ohm, 0.3 V swing at 2 mA, a 6 ps pole} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R7
w=2e-6
l=0.88e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 750 0 0 {name=l_R7_P lab=vtest}
C {lab_pin.sym} 900 810 0 0 {name=l_R7_M lab=outn}
T {150 ohm} 860 830 0 0 0.2 0.2 {}
C {capa.sym} 120 1040 0 0 {name=Cw1
m=1
value=4f}
C {lab_pin.sym} 120 1010 0 0 {name=l_Cw1_p lab=outp}
C {lab_pin.sym} 120 1070 0 0 {name=l_Cw1_m lab=vss}
T {40 um of Metal3 to stage 1, 4 fF} 80 1090 0 0 0.2 0.2 {}
C {capa.sym} 380 1040 0 0 {name=Cw2
m=1
value=4f}
C {lab_pin.sym} 380 1010 0 0 {name=l_Cw2_p lab=outn}
C {lab_pin.sym} 380 1070 0 0 {name=l_Cw2_m lab=vss}
T {40 um of Metal3, 4 fF} 340 1090 0 0 0.2 0.2 {}
C {capa.sym} 640 1040 0 0 {name=Cw3
m=1
value=1f}
C {lab_pin.sym} 640 1010 0 0 {name=l_Cw3_p lab=eb}
C {lab_pin.sym} 640 1070 0 0 {name=l_Cw3_m lab=vss}
T {10 um of Metal1, 1 fF} 600 1090 0 0 0.2 0.2 {}
C {capa.sym} 900 1040 0 0 {name=Cw4
m=1
value=1f}
C {lab_pin.sym} 900 1010 0 0 {name=l_Cw4_p lab=eh}
C {lab_pin.sym} 900 1070 0 0 {name=l_Cw4_m lab=vss}
T {10 um of Metal1, 1 fF} 860 1090 0 0 0.2 0.2 {}
T {The input is AC-coupled, so a still input of any static offset reaches the pair as the 3 mV built-in offset alone, which picks the state} -40 1300 0 0 0.2 0.2 {}
T {in which the cross-coupled pair latches: 71 mV at rest at slow (release bench). Stage 1 then never sees the balanced clock on which a CML divider free-runs.} -40 1360 0 0 0.2 0.2 {}
T {A running input of 150 mV overdrives the latch: the input pair's 2 mA against the cross pair's 0.7 mA.} -40 1420 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the cell is drawn.} -40 1480 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_buffer.sch  four-port tap and p1-against-mean gain stage
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_buffer  four-port tap and p1-against-mean gain stage} -40 -220 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=p1}
C {iopin.sym} -200 30 0 0 {name=p2 lab=p2}
C {iopin.sym} -200 60 0 0 {name=p3 lab=p3}
C {iopin.sym} -200 90 0 0 {name=p4 lab=p4}
C {opin.sym} -200 120 0 0 {name=p5 lab=outp}
C {opin.sym} -200 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 180 0 0 {name=p7 lab=tst}
C {iopin.sym} -200 210 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vtest}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_C1_c0 lab=p1}
C {lab_pin.sym} 120 30 0 0 {name=l_C1_c1 lab=b1}
T {24 fF tap, port sees about 2 fF} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C2
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l_C2_c0 lab=p2}
C {lab_pin.sym} 380 30 0 0 {name=l_C2_c1 lab=b2}
T {24 fF tap, port sees about 2 fF} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C3
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l_C3_c0 lab=p3}
C {lab_pin.sym} 640 30 0 0 {name=l_C3_c1 lab=b3}
T {24 fF tap, port sees about 2 fF} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_C4_c0 lab=p4}
C {lab_pin.sym} 900 30 0 0 {name=l_C4_c1 lab=b4}
T {24 fF tap, port sees about 2 fF} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 260 0 0 {name=R1
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 230 0 0 {name=l_R1_P lab=vtest}
C {lab_pin.sym} 120 290 0 0 {name=l_R1_M lab=b1}
T {21 kohm base feed, 20 mV drop} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 260 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 230 0 0 {name=l_R2_P lab=vtest}
C {lab_pin.sym} 380 290 0 0 {name=l_R2_M lab=b2}
T {21 kohm base feed, 20 mV drop} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 230 0 0 {name=l_R3_P lab=vtest}
C {lab_pin.sym} 640 290 0 0 {name=l_R3_M lab=b3}
T {21 kohm base feed, 20 mV drop} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 230 0 0 {name=l_R4_P lab=vtest}
C {lab_pin.sym} 900 290 0 0 {name=l_R4_M lab=b4}
T {21 kohm base feed, 20 mV drop} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 520 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 490 0 1 {name=l_Q1_C lab=vtest}
C {lab_pin.sym} 100 520 0 0 {name=l_Q1_B lab=b1}
C {lab_pin.sym} 140 550 0 1 {name=l_Q1_E lab=e1}
C {lab_pin.sym} 140 520 0 1 {name=l_Q1_S lab=vss}
T {tap follower, same on every port} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 520 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 490 0 1 {name=l_Q2_C lab=vtest}
C {lab_pin.sym} 360 520 0 0 {name=l_Q2_B lab=b2}
C {lab_pin.sym} 400 550 0 1 {name=l_Q2_E lab=e2}
C {lab_pin.sym} 400 520 0 1 {name=l_Q2_S lab=vss}
T {tap follower, same on every port} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 490 0 1 {name=l_Q3_C lab=vtest}
C {lab_pin.sym} 620 520 0 0 {name=l_Q3_B lab=b3}
C {lab_pin.sym} 660 550 0 1 {name=l_Q3_E lab=e3}
C {lab_pin.sym} 660 520 0 1 {name=l_Q3_S lab=vss}
T {tap follower, same on every port} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 490 0 1 {name=l_Q4_C lab=vtest}
C {lab_pin.sym} 880 520 0 0 {name=l_Q4_B lab=b4}
C {lab_pin.sym} 920 550 0 1 {name=l_Q4_E lab=e4}
C {lab_pin.sym} 920 520 0 1 {name=l_Q4_S lab=vss}
T {tap follower, same on every port} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 780 0 0 {name=R8
w=0.5e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 750 0 0 {name=l_R8_P lab=e1}
C {lab_pin.sym} 120 810 0 0 {name=l_R8_M lab=f1}
T {1.6 kohm, 0.8 mA at slow; a sink would add 20 fF} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 780 0 0 {name=R9
w=0.5e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 750 0 0 {name=l_R9_P lab=e2}
C {lab_pin.sym} 380 810 0 0 {name=l_R9_M lab=f2}
T {1.6 kohm follower load} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R10
w=0.5e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 750 0 0 {name=l_R10_P lab=e3}
C {lab_pin.sym} 640 810 0 0 {name=l_R10_M lab=f3}
T {1.6 kohm follower load} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R11
w=0.5e-6
l=3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 750 0 0 {name=l_R11_P lab=e4}
C {lab_pin.sym} 900 810 0 0 {name=l_R11_M lab=f4}
T {1.6 kohm follower load} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1040 0 0 {name=M1
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 1010 0 1 {name=l_M1_D lab=f1}
C {lab_pin.sym} 100 1040 0 0 {name=l_M1_G lab=tst}
C {lab_pin.sym} 140 1070 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 140 1040 0 1 {name=l_M1_B lab=vss}
T {off with tst low, behind the resistor} 80 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1040 0 0 {name=M2
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l_M2_D lab=f2}
C {lab_pin.sym} 360 1040 0 0 {name=l_M2_G lab=tst}
C {lab_pin.sym} 400 1070 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 400 1040 0 1 {name=l_M2_B lab=vss}
T {follower switch} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M3
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l_M3_D lab=f3}
C {lab_pin.sym} 620 1040 0 0 {name=l_M3_G lab=tst}
C {lab_pin.sym} 660 1070 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 660 1040 0 1 {name=l_M3_B lab=vss}
T {follower switch} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M4
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l_M4_D lab=f4}
C {lab_pin.sym} 880 1040 0 0 {name=l_M4_G lab=tst}
C {lab_pin.sym} 920 1070 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l_M4_B lab=vss}
T {follower switch} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1300 0 0 {name=R12
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 1270 0 0 {name=l_R12_P lab=e1}
C {lab_pin.sym} 120 1330 0 0 {name=l_R12_M lab=m}
T {mean of the four taps, 0.5 kohm each} 80 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1300 0 0 {name=R13
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1270 0 0 {name=l_R13_P lab=e2}
C {lab_pin.sym} 380 1330 0 0 {name=l_R13_M lab=m}
T {0.5 kohm} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1300 0 0 {name=R14
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 1270 0 0 {name=l_R14_P lab=e3}
C {lab_pin.sym} 640 1330 0 0 {name=l_R14_M lab=m}
T {0.5 kohm} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R15
w=0.5e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l_R15_P lab=e4}
C {lab_pin.sym} 900 1330 0 0 {name=l_R15_M lab=m}
T {0.5 kohm} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 1560 0 0 {name=C5
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 1530 0 0 {name=l_C5_c0 lab=m}
C {lab_pin.sym} 120 1590 0 0 {name=l_C5_c1 lab=vss}
T {0.2 pF holds the mean still at RF} 80 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 1560 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 400 1530 0 1 {name=l_Q5_C lab=ca}
C {lab_pin.sym} 360 1560 0 0 {name=l_Q5_B lab=e1}
C {lab_pin.sym} 400 1590 0 1 {name=l_Q5_E lab=tail}
C {lab_pin.sym} 400 1560 0 1 {name=l_Q5_S lab=vss}
T {p1 side, Nx=4 keeps re and rc low at 2 mA} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1560 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 660 1530 0 1 {name=l_Q6_C lab=cb}
C {lab_pin.sym} 620 1560 0 0 {name=l_Q6_B lab=m}
C {lab_pin.sym} 660 1590 0 1 {name=l_Q6_E lab=tail}
C {lab_pin.sym} 660 1560 0 1 {name=l_Q6_S lab=vss}
T {mean side} 600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=M5
l=0.13u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l_M5_D lab=tail}
C {lab_pin.sym} 880 1560 0 0 {name=l_M5_G lab=nbias}
C {lab_pin.sym} 920 1590 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l_M5_B lab=vss}
T {pair tail 40x reference, 4 mA} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1820 0 0 {name=R16
w=1e-6
l=1.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 1790 0 0 {name=l_R16_P lab=vtest}
C {lab_pin.sym} 120 1850 0 0 {name=l_R16_M lab=ca}
T {0.55 kohm bleeds about 1.5 mA from each side, the cascode current left over pays for the clamp load} 80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1820 0 0 {name=R17
w=1e-6
l=1.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1790 0 0 {name=l_R17_P lab=vtest}
C {lab_pin.sym} 380 1850 0 0 {name=l_R17_M lab=cb}
T {same bleed, so the loads match} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1820 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 1790 0 1 {name=l_Q9_C lab=outn}
C {lab_pin.sym} 620 1820 0 0 {name=l_Q9_B lab=vtest}
C {lab_pin.sym} 660 1850 0 1 {name=l_Q9_E lab=ca}
C {lab_pin.sym} 660 1820 0 1 {name=l_Q9_S lab=vss}
T {cascode holds pair Vce near one Vbe at 2.75 V} 600 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1820 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 1790 0 1 {name=l_Q10_C lab=outp}
C {lab_pin.sym} 880 1820 0 0 {name=l_Q10_B lab=vtest}
C {lab_pin.sym} 920 1850 0 1 {name=l_Q10_E lab=cb}
C {lab_pin.sym} 920 1820 0 1 {name=l_Q10_S lab=vss}
T {cascode, Nx=1 for the least output capacitance} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 2080 0 0 {name=R5
w=0.45e-6
l=0.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 2050 0 0 {name=l_R5_P lab=vtest}
C {lab_pin.sym} 120 2110 0 0 {name=l_R5_M lab=outn}
T {load 0.29 kohm} 80 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 2080 0 0 {name=R6
w=0.45e-6
l=0.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 2050 0 0 {name=l_R6_P lab=vtest}
C {lab_pin.sym} 380 2110 0 0 {name=l_R6_M lab=outp}
T {load 0.29 kohm} 340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2080 0 0 {name=M7
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 2110 0 1 {name=l_M7_D lab=ibias}
C {lab_pin.sym} 620 2080 0 0 {name=l_M7_G lab=ibias}
C {lab_pin.sym} 660 2050 0 1 {name=l_M7_S lab=vtest}
C {lab_pin.sym} 660 2080 0 1 {name=l_M7_B lab=vtest}
T {reference diode} 600 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2080 0 0 {name=R7
w=0.5e-6
l=500e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 2050 0 0 {name=l_R7_P lab=ibias}
C {lab_pin.sym} 900 2110 0 0 {name=l_R7_M lab=vss}
T {1.4 Mohm keep-alive, 1 percent} 860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2340 0 0 {name=M8
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 2370 0 1 {name=l_M8_D lab=nbias}
C {lab_pin.sym} 100 2340 0 0 {name=l_M8_G lab=ibias}
C {lab_pin.sym} 140 2310 0 1 {name=l_M8_S lab=vtest}
C {lab_pin.sym} 140 2340 0 1 {name=l_M8_B lab=vtest}
T {copy for the tail line} 80 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2340 0 0 {name=M10
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 2310 0 1 {name=l_M10_D lab=nbias}
C {lab_pin.sym} 360 2340 0 0 {name=l_M10_G lab=nbias}
C {lab_pin.sym} 400 2370 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 400 2340 0 1 {name=l_M10_B lab=vss}
T {tail line diode} 340 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 2600 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 2570 0 1 {name=l_Q7_C lab=ca}
C {lab_pin.sym} 100 2600 0 0 {name=l_Q7_B lab=ka}
C {lab_pin.sym} 140 2630 0 1 {name=l_Q7_E lab=tail}
C {lab_pin.sym} 140 2600 0 1 {name=l_Q7_S lab=vss}
T {Vce clamp at 1.5 Vbe, takes the bleed while its side is off} 80 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 2600 0 0 {name=R18
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 2570 0 0 {name=l_R18_P lab=ca}
C {lab_pin.sym} 380 2630 0 0 {name=l_R18_M lab=ka}
T {26 kohm} 340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 2600 0 0 {name=R19
w=0.5e-6
l=16e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 2570 0 0 {name=l_R19_P lab=ka}
C {lab_pin.sym} 640 2630 0 0 {name=l_R19_M lab=tail}
T {52 kohm, 1.5 Vbe with R18} 600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=C6
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l_C6_c0 lab=ca}
C {lab_pin.sym} 900 2630 0 0 {name=l_C6_c1 lab=ka}
T {8 fF speed-up, the clamp must act within a half cycle} 860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 2860 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 2830 0 1 {name=l_Q8_C lab=cb}
C {lab_pin.sym} 100 2860 0 0 {name=l_Q8_B lab=kb}
C {lab_pin.sym} 140 2890 0 1 {name=l_Q8_E lab=tail}
C {lab_pin.sym} 140 2860 0 1 {name=l_Q8_S lab=vss}
T {same clamp on the mean side} 80 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 2860 0 0 {name=R20
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 2830 0 0 {name=l_R20_P lab=cb}
C {lab_pin.sym} 380 2890 0 0 {name=l_R20_M lab=kb}
C {sg13g2_pr/rhigh.sym} 640 2860 0 0 {name=R21
w=0.5e-6
l=16e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 2830 0 0 {name=l_R21_P lab=kb}
C {lab_pin.sym} 640 2890 0 0 {name=l_R21_M lab=tail}
C {sg13g2_pr/cap_cmim.sym} 900 2860 0 0 {name=C7
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 2830 0 0 {name=l_C7_c0 lab=cb}
C {lab_pin.sym} 900 2890 0 0 {name=l_C7_c1 lab=kb}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 120 780 0 0 {name=M1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 750 0 1 {name=l_M1_D lab=e1}
C {lab_pin.sym} 100 780 0 0 {name=l_M1_G lab=nbiasf}
C {lab_pin.sym} 140 810 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 140 780 0 1 {name=l_M1_B lab=vss}
T {follower sink 5x reference, 0.5 mA} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 780 0 0 {name=M2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l_M2_D lab=e2}
C {lab_pin.sym} 360 780 0 0 {name=l_M2_G lab=nbiasf}
C {lab_pin.sym} 400 810 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 400 780 0 1 {name=l_M2_B lab=vss}
T {follower sink 5x reference, 0.5 mA} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=M3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l_M3_D lab=e3}
C {lab_pin.sym} 620 780 0 0 {name=l_M3_G lab=nbiasf}
C {lab_pin.sym} 660 810 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 660 780 0 1 {name=l_M3_B lab=vss}
T {follower sink 5x reference, 0.5 mA} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l_M4_D lab=e4}
C {lab_pin.sym} 880 780 0 0 {name=l_M4_G lab=nbiasf}
C {lab_pin.sym} 920 810 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l_M4_B lab=vss}
T {follower sink 5x reference, 0.5 mA} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 1040 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 1010 0 1 {name=l_Q5_C lab=ca}
C {lab_pin.sym} 100 1040 0 0 {name=l_Q5_B lab=e1}
C {lab_pin.sym} 140 1070 0 1 {name=l_Q5_E lab=tail}
C {lab_pin.sym} 140 1040 0 1 {name=l_Q5_S lab=vss}
T {p1 quarter of the sensing quad} 80 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 1040 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 1010 0 1 {name=l_Q6_C lab=cb}
C {lab_pin.sym} 360 1040 0 0 {name=l_Q6_B lab=e2}
C {lab_pin.sym} 400 1070 0 1 {name=l_Q6_E lab=tail}
C {lab_pin.sym} 400 1040 0 1 {name=l_Q6_S lab=vss}
T {mean side of the quad} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1040 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 1010 0 1 {name=l_Q7_C lab=cb}
C {lab_pin.sym} 620 1040 0 0 {name=l_Q7_B lab=e3}
C {lab_pin.sym} 660 1070 0 1 {name=l_Q7_E lab=tail}
C {lab_pin.sym} 660 1040 0 1 {name=l_Q7_S lab=vss}
T {mean side of the quad} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1040 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 1010 0 1 {name=l_Q8_C lab=cb}
C {lab_pin.sym} 880 1040 0 0 {name=l_Q8_B lab=e4}
C {lab_pin.sym} 920 1070 0 1 {name=l_Q8_E lab=tail}
C {lab_pin.sym} 920 1040 0 1 {name=l_Q8_S lab=vss}
T {mean side of the quad} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1300 0 0 {name=M5
l=0.13u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 1270 0 1 {name=l_M5_D lab=tail}
C {lab_pin.sym} 100 1300 0 0 {name=l_M5_G lab=nbias}
C {lab_pin.sym} 140 1330 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 140 1300 0 1 {name=l_M5_B lab=vss}
T {quad tail 40x reference, 4 mA} 80 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 1300 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 1270 0 1 {name=l_Q9_C lab=outn}
C {lab_pin.sym} 360 1300 0 0 {name=l_Q9_B lab=vtest}
C {lab_pin.sym} 400 1330 0 1 {name=l_Q9_E lab=ca}
C {lab_pin.sym} 400 1300 0 1 {name=l_Q9_S lab=vss}
T {cascode keeps quad Vce near one Vbe} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1300 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 1270 0 1 {name=l_Q10_C lab=outp}
C {lab_pin.sym} 620 1300 0 0 {name=l_Q10_B lab=vtest}
C {lab_pin.sym} 660 1330 0 1 {name=l_Q10_E lab=cb}
C {lab_pin.sym} 660 1300 0 1 {name=l_Q10_S lab=vss}
T {cascode} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=M6
l=0.45u
w=220u
ng=22
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l_M6_D lab=cb}
C {lab_pin.sym} 880 1300 0 0 {name=l_M6_G lab=pbl}
C {lab_pin.sym} 920 1270 0 1 {name=l_M6_S lab=vtest}
C {lab_pin.sym} 920 1300 0 1 {name=l_M6_B lab=vtest}
T {bleeds half the tail so both loads carry I/4} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1560 0 0 {name=R5
w=1e-6
l=0.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 1530 0 0 {name=l_R5_P lab=vtest}
C {lab_pin.sym} 120 1590 0 0 {name=l_R5_M lab=outn}
T {load 160 ohm} 80 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1560 0 0 {name=R6
w=1e-6
l=0.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1530 0 0 {name=l_R6_P lab=vtest}
C {lab_pin.sym} 380 1590 0 0 {name=l_R6_M lab=outp}
T {load 160 ohm} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=M7
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l_M7_D lab=ibias}
C {lab_pin.sym} 620 1560 0 0 {name=l_M7_G lab=ibias}
C {lab_pin.sym} 660 1530 0 1 {name=l_M7_S lab=vtest}
C {lab_pin.sym} 660 1560 0 1 {name=l_M7_B lab=vtest}
T {reference diode} 600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 1560 0 0 {name=R7
w=0.5e-6
l=500e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1530 0 0 {name=l_R7_P lab=ibias}
C {lab_pin.sym} 900 1590 0 0 {name=l_R7_M lab=vss}
T {1.4 Mohm keep-alive, 1 percent} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1820 0 0 {name=M8
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1850 0 1 {name=l_M8_D lab=nbias}
C {lab_pin.sym} 100 1820 0 0 {name=l_M8_G lab=ibias}
C {lab_pin.sym} 140 1790 0 1 {name=l_M8_S lab=vtest}
C {lab_pin.sym} 140 1820 0 1 {name=l_M8_B lab=vtest}
T {copy for the tail line} 80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1820 0 0 {name=M9
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 1850 0 1 {name=l_M9_D lab=nbiasf}
C {lab_pin.sym} 360 1820 0 0 {name=l_M9_G lab=ibias}
C {lab_pin.sym} 400 1790 0 1 {name=l_M9_S lab=vtest}
C {lab_pin.sym} 400 1820 0 1 {name=l_M9_B lab=vtest}
T {copy for the follower line} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1820 0 0 {name=M10
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l_M10_D lab=nbias}
C {lab_pin.sym} 620 1820 0 0 {name=l_M10_G lab=nbias}
C {lab_pin.sym} 660 1850 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 660 1820 0 1 {name=l_M10_B lab=vss}
T {tail reference} 600 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1820 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l_M11_D lab=nbiasf}
C {lab_pin.sym} 880 1820 0 0 {name=l_M11_G lab=nbiasf}
C {lab_pin.sym} 920 1850 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l_M11_B lab=vss}
T {follower reference} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 2080 0 0 {name=M12
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 2050 0 1 {name=l_M12_D lab=pbl}
C {lab_pin.sym} 100 2080 0 0 {name=l_M12_G lab=nbiasf}
C {lab_pin.sym} 140 2110 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 140 2080 0 1 {name=l_M12_B lab=vss}
T {400 uA into the bleed diode} 80 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2080 0 0 {name=M13
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 2110 0 1 {name=l_M13_D lab=pbl}
C {lab_pin.sym} 360 2080 0 0 {name=l_M13_G lab=pbl}
C {lab_pin.sym} 400 2050 0 1 {name=l_M13_S lab=vtest}
C {lab_pin.sym} 400 2080 0 1 {name=l_M13_B lab=vtest}
T {own diode for the bleed gate, 0.5 pF settles in 1 ns} 340 2130 0 0 0.2 0.2 {}

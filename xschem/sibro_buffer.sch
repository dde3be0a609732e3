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
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_C1_c0 lab=p1}
C {lab_pin.sym} 120 30 0 0 {name=l_C1_c1 lab=b1}
T {54 fF tap passes about 0.8 of the port at 41 GHz} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C2
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l_C2_c0 lab=p2}
C {lab_pin.sym} 380 30 0 0 {name=l_C2_c1 lab=b2}
T {same tap on every port} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C3
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l_C3_c0 lab=p3}
C {lab_pin.sym} 640 30 0 0 {name=l_C3_c1 lab=b3}
T {same tap on every port} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_C4_c0 lab=p4}
C {lab_pin.sym} 900 30 0 0 {name=l_C4_c1 lab=b4}
T {same tap on every port} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 260 0 0 {name=R1
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 230 0 0 {name=l_R1_P lab=vtest}
C {lab_pin.sym} 120 290 0 0 {name=l_R1_M lab=b1}
T {5.3 kohm feed, charges the tap within a 1 ns supply ramp} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 260 0 0 {name=R2
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 230 0 0 {name=l_R2_P lab=vtest}
C {lab_pin.sym} 380 290 0 0 {name=l_R2_M lab=b2}
T {5.3 kohm feed} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 230 0 0 {name=l_R3_P lab=vtest}
C {lab_pin.sym} 640 290 0 0 {name=l_R3_M lab=b3}
T {5.3 kohm feed} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R4
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 230 0 0 {name=l_R4_P lab=vtest}
C {lab_pin.sym} 900 290 0 0 {name=l_R4_M lab=b4}
T {5.3 kohm feed} 860 310 0 0 0.2 0.2 {}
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
T {tap follower} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 490 0 1 {name=l_Q3_C lab=vtest}
C {lab_pin.sym} 620 520 0 0 {name=l_Q3_B lab=b3}
C {lab_pin.sym} 660 550 0 1 {name=l_Q3_E lab=e3}
C {lab_pin.sym} 660 520 0 1 {name=l_Q3_S lab=vss}
T {tap follower} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 490 0 1 {name=l_Q4_C lab=vtest}
C {lab_pin.sym} 880 520 0 0 {name=l_Q4_B lab=b4}
C {lab_pin.sym} 920 550 0 1 {name=l_Q4_E lab=e4}
C {lab_pin.sym} 920 520 0 1 {name=l_Q4_S lab=vss}
T {tap follower} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 780 0 0 {name=R8
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 750 0 0 {name=l_R8_P lab=e1}
C {lab_pin.sym} 120 810 0 0 {name=l_R8_M lab=f1}
T {1.8 kohm, about 0.7 mA at slow} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 780 0 0 {name=R9
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 750 0 0 {name=l_R9_P lab=e2}
C {lab_pin.sym} 380 810 0 0 {name=l_R9_M lab=f2}
T {1.8 kohm follower load} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R10
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 750 0 0 {name=l_R10_P lab=e3}
C {lab_pin.sym} 640 810 0 0 {name=l_R10_M lab=f3}
T {1.8 kohm follower load} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=R11
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 750 0 0 {name=l_R11_P lab=e4}
C {lab_pin.sym} 900 810 0 0 {name=l_R11_M lab=f4}
T {1.8 kohm follower load} 860 830 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 120 1300 0 0 {name=C11
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l_C11_c0 lab=e2}
C {lab_pin.sym} 120 1330 0 0 {name=l_C11_c1 lab=m}
T {54 fF, the three carry minus a third of p1 in every mode} 80 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 1300 0 0 {name=C12
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l_C12_c0 lab=e3}
C {lab_pin.sym} 380 1330 0 0 {name=l_C12_c1 lab=m}
T {54 fF} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1300 0 0 {name=C13
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l_C13_c0 lab=e4}
C {lab_pin.sym} 640 1330 0 0 {name=l_C13_c1 lab=m}
T {54 fF} 600 1350 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=Cwm
m=1
value=2f}
C {lab_pin.sym} 900 1270 0 0 {name=l_Cwm_p lab=m}
C {lab_pin.sym} 900 1330 0 0 {name=l_Cwm_m lab=vss}
T {20 um of Metal2 from the three caps, 2 fF} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1560 0 0 {name=R13
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 1530 0 0 {name=l_R13_P lab=e2}
C {lab_pin.sym} 120 1590 0 0 {name=l_R13_M lab=m}
T {2.2 kohm, sets the mean's DC level} 80 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1560 0 0 {name=R14
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1530 0 0 {name=l_R14_P lab=e3}
C {lab_pin.sym} 380 1590 0 0 {name=l_R14_M lab=m}
T {2.2 kohm} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=R15
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 1530 0 0 {name=l_R15_P lab=e4}
C {lab_pin.sym} 640 1590 0 0 {name=l_R15_M lab=m}
T {2.2 kohm} 600 1610 0 0 0.2 0.2 {}
C {capa.sym} 900 1560 0 0 {name=Cwtail
m=1
value=1f}
C {lab_pin.sym} 900 1530 0 0 {name=l_Cwtail_p lab=tail}
C {lab_pin.sym} 900 1590 0 0 {name=l_Cwtail_m lab=vss}
T {10 um of Metal2 between the emitters, 1 fF} 860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 1820 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 140 1790 0 1 {name=l_Q5_C lab=ca}
C {lab_pin.sym} 100 1820 0 0 {name=l_Q5_B lab=e1}
C {lab_pin.sym} 140 1850 0 1 {name=l_Q5_E lab=tail}
C {lab_pin.sym} 140 1820 0 1 {name=l_Q5_S lab=vss}
T {p1 side, Nx=4 keeps re low at 2 mA} 80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 1820 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 400 1790 0 1 {name=l_Q6_C lab=cb}
C {lab_pin.sym} 360 1820 0 0 {name=l_Q6_B lab=m}
C {lab_pin.sym} 400 1850 0 1 {name=l_Q6_E lab=tail}
C {lab_pin.sym} 400 1820 0 1 {name=l_Q6_S lab=vss}
T {mean side} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1820 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 660 1790 0 1 {name=l_Q11_C lab=tail}
C {lab_pin.sym} 620 1820 0 0 {name=l_Q11_B lab=tb}
C {lab_pin.sym} 660 1850 0 1 {name=l_Q11_E lab=te}
C {lab_pin.sym} 660 1820 0 1 {name=l_Q11_S lab=vss}
T {tail cascode, 1 mA an emitter, hides the nMOS capacitance from the pair} 600 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=M5
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l_M5_D lab=te}
C {lab_pin.sym} 880 1820 0 0 {name=l_M5_G lab=nbias}
C {lab_pin.sym} 920 1850 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l_M5_B lab=vss}
T {tail 45x the line reference, about 4 mA} 860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 2080 0 0 {name=R26
w=0.5e-6
l=15e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 2050 0 0 {name=l_R26_P lab=tail}
C {lab_pin.sym} 120 2110 0 0 {name=l_R26_M lab=vss}
T {50 kohm keeps the tail defined with tst low} 80 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2080 0 0 {name=M11
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 2110 0 1 {name=l_M11_D lab=tb}
C {lab_pin.sym} 360 2080 0 0 {name=l_M11_G lab=ibias}
C {lab_pin.sym} 400 2050 0 1 {name=l_M11_S lab=vtest}
C {lab_pin.sym} 400 2080 0 1 {name=l_M11_B lab=vtest}
T {cascode line reference} 340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 2080 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 2050 0 1 {name=l_Q12_C lab=tb}
C {lab_pin.sym} 620 2080 0 0 {name=l_Q12_B lab=tb}
C {lab_pin.sym} 660 2110 0 1 {name=l_Q12_E lab=tre}
C {lab_pin.sym} 660 2080 0 1 {name=l_Q12_S lab=vss}
T {cascode line diode} 600 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=R23
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 2050 0 0 {name=l_R23_P lab=tre}
C {lab_pin.sym} 900 2110 0 0 {name=l_R23_M lab=vss}
T {5.3 kohm, holds the tail nMOS drain near 0.35 V} 860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 2340 0 0 {name=C10
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 2310 0 0 {name=l_C10_c0 lab=tb}
C {lab_pin.sym} 120 2370 0 0 {name=l_C10_c1 lab=vss}
T {38 fF holds the cascode base still} 80 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2600 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 2570 0 1 {name=l_M12_D lab=tstn}
C {lab_pin.sym} 100 2600 0 0 {name=l_M12_G lab=tst}
C {lab_pin.sym} 140 2630 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 140 2600 0 1 {name=l_M12_B lab=vss}
T {tst inverter on vdd} 80 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2600 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 2630 0 1 {name=l_M13_D lab=tstn}
C {lab_pin.sym} 360 2600 0 0 {name=l_M13_G lab=tst}
C {lab_pin.sym} 400 2570 0 1 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 400 2600 0 1 {name=l_M13_B lab=vdd}
T {tst inverter} 340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l_M15_D lab=nbias}
C {lab_pin.sym} 620 2600 0 0 {name=l_M15_G lab=tstn}
C {lab_pin.sym} 660 2630 0 1 {name=l_M15_S lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l_M15_B lab=vss}
T {empties the tail line with tst low} 600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l_M14_D lab=vdd}
C {lab_pin.sym} 880 2600 0 0 {name=l_M14_G lab=tstn}
C {lab_pin.sym} 920 2630 0 1 {name=l_M14_S lab=te}
C {lab_pin.sym} 920 2600 0 1 {name=l_M14_B lab=vss}
T {lifts te with tst low, so the tail cascode stays below 1.5 V while the taps peak-detect} 860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2860 0 0 {name=M7
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 2890 0 1 {name=l_M7_D lab=ibias}
C {lab_pin.sym} 100 2860 0 0 {name=l_M7_G lab=ibias}
C {lab_pin.sym} 140 2830 0 1 {name=l_M7_S lab=vtest}
C {lab_pin.sym} 140 2860 0 1 {name=l_M7_B lab=vtest}
T {reference diode} 80 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 2860 0 0 {name=R7
w=0.5e-6
l=500e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 2830 0 0 {name=l_R7_P lab=ibias}
C {lab_pin.sym} 380 2890 0 0 {name=l_R7_M lab=vss}
T {1.4 Mohm keep-alive, 1 percent} 340 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2860 0 0 {name=M8
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 2890 0 1 {name=l_M8_D lab=nbias}
C {lab_pin.sym} 620 2860 0 0 {name=l_M8_G lab=ibias}
C {lab_pin.sym} 660 2830 0 1 {name=l_M8_S lab=vtest}
C {lab_pin.sym} 660 2860 0 1 {name=l_M8_B lab=vtest}
T {copy for the tail line} 600 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=M10
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l_M10_D lab=nbias}
C {lab_pin.sym} 880 2860 0 0 {name=l_M10_G lab=nbias}
C {lab_pin.sym} 920 2890 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 920 2860 0 1 {name=l_M10_B lab=vss}
T {tail line diode} 860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 3120 0 0 {name=R16
w=1e-6
l=2.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 3090 0 0 {name=l_R16_P lab=vtest}
C {lab_pin.sym} 120 3150 0 0 {name=l_R16_M lab=ca}
T {0.79 kohm bleeds about half of each side of the pair} 80 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 3120 0 0 {name=R17
w=1e-6
l=2.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 3090 0 0 {name=l_R17_P lab=vtest}
C {lab_pin.sym} 380 3150 0 0 {name=l_R17_M lab=cb}
T {same bleed, so the loads match} 340 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 3120 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 660 3090 0 1 {name=l_Q9_C lab=outn}
C {lab_pin.sym} 620 3120 0 0 {name=l_Q9_B lab=vtest}
C {lab_pin.sym} 660 3150 0 1 {name=l_Q9_E lab=ca}
C {lab_pin.sym} 660 3120 0 1 {name=l_Q9_S lab=vss}
T {cascode, Nx=1 for the least output capacitance} 600 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 3120 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 920 3090 0 1 {name=l_Q10_C lab=outp}
C {lab_pin.sym} 880 3120 0 0 {name=l_Q10_B lab=vtest}
C {lab_pin.sym} 920 3150 0 1 {name=l_Q10_E lab=cb}
C {lab_pin.sym} 920 3120 0 1 {name=l_Q10_S lab=vss}
T {cascode} 860 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 3380 0 0 {name=R5
w=1e-6
l=0.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 3350 0 0 {name=l_R5_P lab=vtest}
C {lab_pin.sym} 120 3410 0 0 {name=l_R5_M lab=outn}
T {load 0.19 kohm} 80 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 3380 0 0 {name=R6
w=1e-6
l=0.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 3350 0 0 {name=l_R6_P lab=vtest}
C {lab_pin.sym} 380 3410 0 0 {name=l_R6_M lab=outp}
T {load 0.19 kohm} 340 3430 0 0 0.2 0.2 {}
C {capa.sym} 640 3380 0 0 {name=Cwca
m=1
value=1f}
C {lab_pin.sym} 640 3350 0 0 {name=l_Cwca_p lab=ca}
C {lab_pin.sym} 640 3410 0 0 {name=l_Cwca_m lab=vss}
T {10 um of Metal2, 1 fF} 600 3430 0 0 0.2 0.2 {}
C {capa.sym} 900 3380 0 0 {name=Cwcb
m=1
value=1f}
C {lab_pin.sym} 900 3350 0 0 {name=l_Cwcb_p lab=cb}
C {lab_pin.sym} 900 3410 0 0 {name=l_Cwcb_m lab=vss}
T {10 um of Metal2, 1 fF} 860 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 3640 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 3610 0 1 {name=l_Q7_C lab=ca}
C {lab_pin.sym} 100 3640 0 0 {name=l_Q7_B lab=ka}
C {lab_pin.sym} 140 3670 0 1 {name=l_Q7_E lab=tail}
C {lab_pin.sym} 140 3640 0 1 {name=l_Q7_S lab=vss}
T {Vce clamp at 1.5 Vbe, takes the bleed while its side is off} 80 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 3640 0 0 {name=R18
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 3610 0 0 {name=l_R18_P lab=ca}
C {lab_pin.sym} 380 3670 0 0 {name=l_R18_M lab=ka}
T {26 kohm} 340 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 3640 0 0 {name=R19
w=0.5e-6
l=16e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 3610 0 0 {name=l_R19_P lab=ka}
C {lab_pin.sym} 640 3670 0 0 {name=l_R19_M lab=tail}
T {52 kohm, 1.5 Vbe with the upper resistor} 600 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3640 0 0 {name=C6
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 3610 0 0 {name=l_C6_c0 lab=ca}
C {lab_pin.sym} 900 3670 0 0 {name=l_C6_c1 lab=ka}
T {8 fF speed-up, the clamp must act within a half cycle} 860 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 3900 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 3870 0 1 {name=l_Q8_C lab=cb}
C {lab_pin.sym} 100 3900 0 0 {name=l_Q8_B lab=kb}
C {lab_pin.sym} 140 3930 0 1 {name=l_Q8_E lab=tail}
C {lab_pin.sym} 140 3900 0 1 {name=l_Q8_S lab=vss}
T {same clamp on the mean side} 80 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 3900 0 0 {name=R20
w=0.5e-6
l=8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 3870 0 0 {name=l_R20_P lab=cb}
C {lab_pin.sym} 380 3930 0 0 {name=l_R20_M lab=kb}
T {26 kohm} 340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 3900 0 0 {name=R21
w=0.5e-6
l=16e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 3870 0 0 {name=l_R21_P lab=kb}
C {lab_pin.sym} 640 3930 0 0 {name=l_R21_M lab=tail}
T {52 kohm, 1.5 Vbe with the upper resistor} 600 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3900 0 0 {name=C7
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 3870 0 0 {name=l_C7_c0 lab=cb}
C {lab_pin.sym} 900 3930 0 0 {name=l_C7_c1 lab=kb}
T {8 fF speed-up, the clamp must act within a half cycle} 860 3950 0 0 0.2 0.2 {}
C {capa.sym} 120 4420 0 0 {name=Cwb1
m=1
value=1f}
C {lab_pin.sym} 120 4390 0 0 {name=l_Cwb1_p lab=b1}
C {lab_pin.sym} 120 4450 0 0 {name=l_Cwb1_m lab=vss}
T {10 um of Metal2 tap to base, 1 fF} 80 4470 0 0 0.2 0.2 {}
C {capa.sym} 380 4420 0 0 {name=Cwb2
m=1
value=1f}
C {lab_pin.sym} 380 4390 0 0 {name=l_Cwb2_p lab=b2}
C {lab_pin.sym} 380 4450 0 0 {name=l_Cwb2_m lab=vss}
T {10 um of Metal2, 1 fF} 340 4470 0 0 0.2 0.2 {}
C {capa.sym} 640 4420 0 0 {name=Cwb3
m=1
value=1f}
C {lab_pin.sym} 640 4390 0 0 {name=l_Cwb3_p lab=b3}
C {lab_pin.sym} 640 4450 0 0 {name=l_Cwb3_m lab=vss}
T {10 um of Metal2, 1 fF} 600 4470 0 0 0.2 0.2 {}
C {capa.sym} 900 4420 0 0 {name=Cwb4
m=1
value=1f}
C {lab_pin.sym} 900 4390 0 0 {name=l_Cwb4_p lab=b4}
C {lab_pin.sym} 900 4450 0 0 {name=l_Cwb4_m lab=vss}
T {10 um of Metal2, 1 fF} 860 4470 0 0 0.2 0.2 {}
C {capa.sym} 120 4680 0 0 {name=Cwe1
m=1
value=1.5f}
C {lab_pin.sym} 120 4650 0 0 {name=l_Cwe1_p lab=e1}
C {lab_pin.sym} 120 4710 0 0 {name=l_Cwe1_m lab=vss}
T {15 um of Metal2 to the pair or the mean caps, 1.5 fF} 80 4730 0 0 0.2 0.2 {}
C {capa.sym} 380 4680 0 0 {name=Cwe2
m=1
value=1.5f}
C {lab_pin.sym} 380 4650 0 0 {name=l_Cwe2_p lab=e2}
C {lab_pin.sym} 380 4710 0 0 {name=l_Cwe2_m lab=vss}
T {15 um of Metal2, 1.5 fF} 340 4730 0 0 0.2 0.2 {}
C {capa.sym} 640 4680 0 0 {name=Cwe3
m=1
value=1.5f}
C {lab_pin.sym} 640 4650 0 0 {name=l_Cwe3_p lab=e3}
C {lab_pin.sym} 640 4710 0 0 {name=l_Cwe3_m lab=vss}
T {15 um of Metal2, 1.5 fF} 600 4730 0 0 0.2 0.2 {}
C {capa.sym} 900 4680 0 0 {name=Cwe4
m=1
value=1.5f}
C {lab_pin.sym} 900 4650 0 0 {name=l_Cwe4_p lab=e4}
C {lab_pin.sym} 900 4710 0 0 {name=l_Cwe4_m lab=vss}
T {15 um of Metal2, 1.5 fF} 860 4730 0 0 0.2 0.2 {}
C {capa.sym} 120 4940 0 0 {name=Cwoutp
m=1
value=4f}
C {lab_pin.sym} 120 4910 0 0 {name=l_Cwoutp_p lab=outp}
C {lab_pin.sym} 120 4970 0 0 {name=l_Cwoutp_m lab=vss}
T {40 um of Metal3 to the divider at about 0.1 fF/um, 4 fF} 80 4990 0 0 0.2 0.2 {}
C {capa.sym} 380 4940 0 0 {name=Cwoutn
m=1
value=4f}
C {lab_pin.sym} 380 4910 0 0 {name=l_Cwoutn_p lab=outn}
C {lab_pin.sym} 380 4970 0 0 {name=l_Cwoutn_m lab=vss}
T {40 um of Metal3, 4 fF} 340 4990 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the buffer is drawn. The route from the tank ports to the taps carries none here: it belongs to the tank, and its estimate is an open item of the tank budget.} -40 5240 0 0 0.2 0.2 {}

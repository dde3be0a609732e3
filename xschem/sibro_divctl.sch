v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_divctl.sch  divider reset, arm timer and hold lines
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_divctl  divider reset, arm timer and hold lines} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=rst}
C {ipin.sym} -200 30 0 0 {name=p2 lab=tst}
C {ipin.sym} -200 60 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 90 0 0 {name=p4 lab=nbiasf}
C {opin.sym} -200 120 0 0 {name=p5 lab=hold}
C {opin.sym} -200 150 0 0 {name=p6 lab=hold1}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vtest}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l_M1_D lab=tstn}
C {lab_pin.sym} 100 0 0 0 {name=l_M1_G lab=tst}
C {lab_pin.sym} 140 30 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l_M1_B lab=vss}
T {tst inverter} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l_M2_D lab=tstn}
C {lab_pin.sym} 360 0 0 0 {name=l_M2_G lab=tst}
C {lab_pin.sym} 400 -30 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l_M2_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_M3_D lab=no1}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_G lab=rst}
C {lab_pin.sym} 660 -30 0 1 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l_M3_B lab=vdd}
T {NOR3 pull-up, three in series} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l_M4_D lab=no2}
C {lab_pin.sym} 880 0 0 0 {name=l_M4_G lab=tstn}
C {lab_pin.sym} 920 -30 0 1 {name=l_M4_S lab=no1}
C {lab_pin.sym} 920 0 0 1 {name=l_M4_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l_M5_D lab=run0}
C {lab_pin.sym} 1140 0 0 0 {name=l_M5_G lab=armb}
C {lab_pin.sym} 1180 -30 0 1 {name=l_M5_S lab=no2}
C {lab_pin.sym} 1180 0 0 1 {name=l_M5_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l_M6_D lab=run0}
C {lab_pin.sym} 1400 0 0 0 {name=l_M6_G lab=rst}
C {lab_pin.sym} 1440 30 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l_M6_B lab=vss}
T {NOR3 pull-down} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l_M7_D lab=run0}
C {lab_pin.sym} 100 260 0 0 {name=l_M7_G lab=tstn}
C {lab_pin.sym} 140 290 0 1 {name=l_M7_S lab=vss}
C {lab_pin.sym} 140 260 0 1 {name=l_M7_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l_M8_D lab=run0}
C {lab_pin.sym} 360 260 0 0 {name=l_M8_G lab=armb}
C {lab_pin.sym} 400 290 0 1 {name=l_M8_S lab=vss}
C {lab_pin.sym} 400 260 0 1 {name=l_M8_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_M9_D lab=runb}
C {lab_pin.sym} 620 260 0 0 {name=l_M9_G lab=run0}
C {lab_pin.sym} 660 290 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l_M9_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l_M10_D lab=runb}
C {lab_pin.sym} 880 260 0 0 {name=l_M10_G lab=run0}
C {lab_pin.sym} 920 230 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l_M10_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l_M11_D lab=run}
C {lab_pin.sym} 1140 260 0 0 {name=l_M11_G lab=runb}
C {lab_pin.sym} 1180 290 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l_M11_B lab=vss}
T {drives the hold switch and the delay} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 260 0 0 {name=M12
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1440 290 0 1 {name=l_M12_D lab=run}
C {lab_pin.sym} 1400 260 0 0 {name=l_M12_G lab=runb}
C {lab_pin.sym} 1440 230 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 1440 260 0 1 {name=l_M12_B lab=vdd}
C {sg13g2_pr/rppd.sym} 120 520 0 0 {name=R1
w=0.5e-6
l=38.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 490 0 0 {name=l_R1_P lab=run}
C {lab_pin.sym} 120 550 0 0 {name=l_R1_M lab=rund}
T {20 kohm, stage 1 follows 0.6 ns later} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 520 0 0 {name=C1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l_C1_c0 lab=rund}
C {lab_pin.sym} 380 550 0 0 {name=l_C1_c1 lab=vss}
T {37 fF} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l_M13_D lab=run1b}
C {lab_pin.sym} 620 520 0 0 {name=l_M13_G lab=rund}
C {lab_pin.sym} 660 550 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l_M13_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l_M14_D lab=run1b}
C {lab_pin.sym} 880 520 0 0 {name=l_M14_G lab=rund}
C {lab_pin.sym} 920 490 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l_M14_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l_M15_D lab=run1}
C {lab_pin.sym} 1140 520 0 0 {name=l_M15_G lab=run1b}
C {lab_pin.sym} 1180 550 0 1 {name=l_M15_S lab=vss}
C {lab_pin.sym} 1180 520 0 1 {name=l_M15_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 520 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1440 550 0 1 {name=l_M16_D lab=run1}
C {lab_pin.sym} 1400 520 0 0 {name=l_M16_G lab=run1b}
C {lab_pin.sym} 1440 490 0 1 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 1440 520 0 1 {name=l_M16_B lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 780 0 0 {name=M17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 810 0 1 {name=l_M17_D lab=tstl}
C {lab_pin.sym} 100 780 0 0 {name=l_M17_G lab=ibias}
C {lab_pin.sym} 140 750 0 1 {name=l_M17_S lab=vtest}
C {lab_pin.sym} 140 780 0 1 {name=l_M17_B lab=vtest}
T {10 uA, a tenth of the ibias diode} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 780 0 0 {name=M18
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l_M18_D lab=tstl}
C {lab_pin.sym} 360 780 0 0 {name=l_M18_G lab=tst}
C {lab_pin.sym} 400 810 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 400 780 0 1 {name=l_M18_B lab=vss}
T {tstl is tst low, made on vtest} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=M19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l_M19_D lab=arm}
C {lab_pin.sym} 620 780 0 0 {name=l_M19_G lab=ibias}
C {lab_pin.sym} 660 750 0 1 {name=l_M19_S lab=vtest}
C {lab_pin.sym} 660 780 0 1 {name=l_M19_B lab=vtest}
T {10 uA charges the timer} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l_M20_D lab=arm}
C {lab_pin.sym} 880 780 0 0 {name=l_M20_G lab=tstl}
C {lab_pin.sym} 920 810 0 1 {name=l_M20_S lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l_M20_B lab=vss}
T {empties the timer while tst is low} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 780 0 0 {name=C2
model=cap_cmim
w=3.2e-6
l=3.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 750 0 0 {name=l_C2_c0 lab=arm}
C {lab_pin.sym} 1160 810 0 0 {name=l_C2_c1 lab=vss}
T {15 fF, trips 3 to 5 ns after the bias, once nbias has settled} 1120 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 780 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l_M21_D lab=armb}
C {lab_pin.sym} 1400 780 0 0 {name=l_M21_G lab=arm}
C {lab_pin.sym} 1440 810 0 1 {name=l_M21_S lab=vss}
C {lab_pin.sym} 1440 780 0 1 {name=l_M21_B lab=vss}
T {thick oxide, arm reaches vtest} 1380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1040 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=l_M22_D lab=armb}
C {lab_pin.sym} 100 1040 0 0 {name=l_M22_G lab=arm}
C {lab_pin.sym} 140 1010 0 1 {name=l_M22_S lab=vdd}
C {lab_pin.sym} 140 1040 0 1 {name=l_M22_B lab=vdd}
C {sg13g2_pr/rppd.sym} 380 1040 0 0 {name=R2
w=0.5e-6
l=9.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1010 0 0 {name=l_R2_P lab=vtest}
C {lab_pin.sym} 380 1070 0 0 {name=l_R2_M lab=hb}
T {5 kohm, a 0.2 ns edge at the follower base} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M23
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l_M23_D lab=hb}
C {lab_pin.sym} 620 1040 0 0 {name=l_M23_G lab=vdd}
C {lab_pin.sym} 660 1070 0 1 {name=l_M23_S lab=hs}
C {lab_pin.sym} 660 1040 0 1 {name=l_M23_B lab=vss}
T {cascode, keeps the switch below vdd} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M24
l=0.45u
w=24u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l_M24_D lab=hs}
C {lab_pin.sym} 880 1040 0 0 {name=l_M24_G lab=nbiasf}
C {lab_pin.sym} 920 1070 0 1 {name=l_M24_S lab=hs2}
C {lab_pin.sym} 920 1040 0 1 {name=l_M24_B lab=vss}
T {0.2 mA drops hb 1 V when released} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1040 0 0 {name=M25
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 1010 0 1 {name=l_M25_D lab=hs2}
C {lab_pin.sym} 1140 1040 0 0 {name=l_M25_G lab=run}
C {lab_pin.sym} 1180 1070 0 1 {name=l_M25_S lab=vss}
C {lab_pin.sym} 1180 1040 0 1 {name=l_M25_B lab=vss}
T {switch below the sink} 1120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1420 1040 0 0 {name=Q1
model=npn13G2v
spiceprefix=X
Nx=8
El=1.0}
C {lab_pin.sym} 1440 1010 0 1 {name=l_Q1_C lab=vtest}
C {lab_pin.sym} 1400 1040 0 0 {name=l_Q1_B lab=hb}
C {lab_pin.sym} 1440 1070 0 1 {name=l_Q1_E lab=hold}
C {lab_pin.sym} 1440 1040 0 1 {name=l_Q1_S lab=vss}
T {line follower at a low density, so held it stands about 0.1 V above every clock high; v type, its Vce reaches 2 V released} 1380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1300 0 0 {name=M26
l=0.45u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 1270 0 1 {name=l_M26_D lab=hold}
C {lab_pin.sym} 100 1300 0 0 {name=l_M26_G lab=nbiasf}
C {lab_pin.sym} 140 1330 0 1 {name=l_M26_S lab=vss}
C {lab_pin.sym} 140 1300 0 1 {name=l_M26_B lab=vss}
T {0.3 mA, pulls the line down in 0.3 ns on release} 80 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1300 0 0 {name=R3
w=0.5e-6
l=4.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 1270 0 0 {name=l_R3_P lab=vtest}
C {lab_pin.sym} 380 1330 0 0 {name=l_R3_M lab=hb1}
T {2.5 kohm, so stage 1 leaves its reset within 0.15 ns at 125 C} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=M27
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l_M27_D lab=hb1}
C {lab_pin.sym} 620 1300 0 0 {name=l_M27_G lab=vdd}
C {lab_pin.sym} 660 1330 0 1 {name=l_M27_S lab=hs1}
C {lab_pin.sym} 660 1300 0 1 {name=l_M27_B lab=vss}
T {cascode} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M28
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l_M28_D lab=hs1}
C {lab_pin.sym} 880 1300 0 0 {name=l_M28_G lab=nbiasf}
C {lab_pin.sym} 920 1330 0 1 {name=l_M28_S lab=hs3}
C {lab_pin.sym} 920 1300 0 1 {name=l_M28_B lab=vss}
T {0.4 mA} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1300 0 0 {name=M29
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 1270 0 1 {name=l_M29_D lab=hs3}
C {lab_pin.sym} 1140 1300 0 0 {name=l_M29_G lab=run1}
C {lab_pin.sym} 1180 1330 0 1 {name=l_M29_S lab=vss}
C {lab_pin.sym} 1180 1300 0 1 {name=l_M29_B lab=vss}
T {switch} 1120 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1420 1300 0 0 {name=Q2
model=npn13G2v
spiceprefix=X
Nx=4
El=1.0}
C {lab_pin.sym} 1440 1270 0 1 {name=l_Q2_C lab=vtest}
C {lab_pin.sym} 1400 1300 0 0 {name=l_Q2_B lab=hb1}
C {lab_pin.sym} 1440 1330 0 1 {name=l_Q2_E lab=hold1}
C {lab_pin.sym} 1440 1300 0 1 {name=l_Q2_S lab=vss}
T {line follower, half the size for a faster base} 1380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1560 0 0 {name=M30
l=0.45u
w=32u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 1530 0 1 {name=l_M30_D lab=hold1}
C {lab_pin.sym} 100 1560 0 0 {name=l_M30_G lab=nbiasf}
C {lab_pin.sym} 140 1590 0 1 {name=l_M30_S lab=vss}
C {lab_pin.sym} 140 1560 0 1 {name=l_M30_B lab=vss}
T {0.3 mA} 80 1610 0 0 0.2 0.2 {}
C {capa.sym} 380 1560 0 0 {name=Cw1
m=1
value=30f}
C {lab_pin.sym} 380 1530 0 0 {name=l_Cw1_p lab=hold}
C {lab_pin.sym} 380 1590 0 0 {name=l_Cw1_m lab=vss}
T {300 um of Metal2 along stages 2 to 8, 30 fF} 340 1610 0 0 0.2 0.2 {}
C {capa.sym} 640 1560 0 0 {name=Cw2
m=1
value=4f}
C {lab_pin.sym} 640 1530 0 0 {name=l_Cw2_p lab=hold1}
C {lab_pin.sym} 640 1590 0 0 {name=l_Cw2_m lab=vss}
T {40 um of Metal2 to stage 1, 4 fF} 600 1610 0 0 0.2 0.2 {}
C {capa.sym} 900 1560 0 0 {name=Cw3
m=1
value=3f}
C {lab_pin.sym} 900 1530 0 0 {name=l_Cw3_p lab=run}
C {lab_pin.sym} 900 1590 0 0 {name=l_Cw3_m lab=vss}
T {30 um of Metal1, 3 fF} 860 1610 0 0 0.2 0.2 {}
C {capa.sym} 1160 1560 0 0 {name=Cw4
m=1
value=3f}
C {lab_pin.sym} 1160 1530 0 0 {name=l_Cw4_p lab=run1}
C {lab_pin.sym} 1160 1590 0 0 {name=l_Cw4_m lab=vss}
T {30 um of Metal1, 3 fF} 1120 1610 0 0 0.2 0.2 {}
C {capa.sym} 1420 1560 0 0 {name=Cw5
m=1
value=1f}
C {lab_pin.sym} 1420 1530 0 0 {name=l_Cw5_p lab=arm}
C {lab_pin.sym} 1420 1590 0 0 {name=l_Cw5_m lab=vss}
T {10 um of Metal1, 1 fF} 1380 1610 0 0 0.2 0.2 {}
T {run = not rst and tst and armed. The whole chain waits for the arm timer, because a latch let go while its tail current is still rising settles in either state.} -40 1820 0 0 0.2 0.2 {}
T {Stage 1 is released after the other stages, so that its first toggles meet a stage 2 that is already free.} -40 1880 0 0 0.2 0.2 {}
T {Each hold line is a follower one low-density Vbe below its base: held, the base is at vtest and the line about 0.1 V above every clock high, so a latch tail hardly moves on release; released, the base drops 1 V and the line stands well under every clock. Sinks on nbiasf use the 4 um fingers of its reference, about 40 uA each.} -40 1940 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the cell is drawn.} -40 2000 0 0 0.2 0.2 {}

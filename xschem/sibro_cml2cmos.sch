v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_cml2cmos.sch  AC-coupled CML to 1.2 V CMOS converter
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_cml2cmos  AC-coupled CML to 1.2 V CMOS converter} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {opin.sym} -200 60 0 0 {name=p3 lab=out}
C {ipin.sym} -200 90 0 0 {name=p4 lab=tst}
C {iopin.sym} -200 120 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l_M1_D lab=ibias}
C {lab_pin.sym} 100 0 0 0 {name=l_M1_G lab=ibias}
C {lab_pin.sym} 140 -30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l_M1_B lab=vdd}
T {reference diode, 0.7 V at 100 uA} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=M2
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l_M2_D lab=e}
C {lab_pin.sym} 360 0 0 0 {name=l_M2_G lab=ibias}
C {lab_pin.sym} 400 -30 0 1 {name=l_M2_S lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l_M2_B lab=vdd}
T {comparator tail 100 uA} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=R3
w=0.5e-6
l=60e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_R3_P lab=e}
C {lab_pin.sym} 640 30 0 0 {name=l_R3_M lab=vss}
T {195 kohm, keeps the well at vss without vdd} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_C1_c0 lab=inp}
C {lab_pin.sym} 900 30 0 0 {name=l_C1_c1 lab=a}
T {290 fF coupling} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l_C2_c0 lab=inn}
C {lab_pin.sym} 1160 30 0 0 {name=l_C2_c1 lab=b}
T {290 fF coupling} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 0 0 0 {name=R1
w=0.5e-6
l=60e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l_R1_P lab=a}
C {lab_pin.sym} 1420 30 0 0 {name=l_R1_M lab=vss}
T {160 kohm, 47 ns with the coupling cap} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 260 0 0 {name=R2
w=0.5e-6
l=60e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 230 0 0 {name=l_R2_P lab=b}
C {lab_pin.sym} 120 290 0 0 {name=l_R2_M lab=vss}
T {160 kohm} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 260 0 0 {name=M3
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l_M3_D lab=a}
C {lab_pin.sym} 360 260 0 0 {name=l_M3_G lab=dis}
C {lab_pin.sym} 400 290 0 1 {name=l_M3_S lab=vss}
C {lab_pin.sym} 400 260 0 1 {name=l_M3_B lab=vss}
T {input clamp, on at once when tst falls} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=M4
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l_M4_D lab=b}
C {lab_pin.sym} 620 260 0 0 {name=l_M4_G lab=dis}
C {lab_pin.sym} 660 290 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l_M4_B lab=vss}
T {input clamp} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M5
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l_M5_D lab=z1}
C {lab_pin.sym} 880 260 0 0 {name=l_M5_G lab=a}
C {lab_pin.sym} 920 230 0 1 {name=l_M5_S lab=e}
C {lab_pin.sym} 920 260 0 1 {name=l_M5_B lab=e}
T {thick-oxide input, inputs rest at 0 V} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 260 0 0 {name=M6
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 290 0 1 {name=l_M6_D lab=z}
C {lab_pin.sym} 1140 260 0 0 {name=l_M6_G lab=b}
C {lab_pin.sym} 1180 230 0 1 {name=l_M6_S lab=e}
C {lab_pin.sym} 1180 260 0 1 {name=l_M6_B lab=e}
T {thick-oxide input} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 0 {name=M7
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 230 0 1 {name=l_M7_D lab=z1}
C {lab_pin.sym} 1400 260 0 0 {name=l_M7_G lab=z1}
C {lab_pin.sym} 1440 290 0 1 {name=l_M7_S lab=vss}
C {lab_pin.sym} 1440 260 0 1 {name=l_M7_B lab=vss}
T {mirror diode} 1380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 520 0 0 {name=M8
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l_M8_D lab=z}
C {lab_pin.sym} 100 520 0 0 {name=l_M8_G lab=z1}
C {lab_pin.sym} 140 550 0 1 {name=l_M8_S lab=vss}
C {lab_pin.sym} 140 520 0 1 {name=l_M8_B lab=vss}
T {2x mirror, built-in offset keeps z low} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 520 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 490 0 1 {name=l_M9_D lab=z}
C {lab_pin.sym} 360 520 0 0 {name=l_M9_G lab=dis}
C {lab_pin.sym} 400 550 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 400 520 0 1 {name=l_M9_B lab=vss}
T {holds z at vss while the inputs are clamped} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l_M10_D lab=tstb}
C {lab_pin.sym} 620 520 0 0 {name=l_M10_G lab=tst}
C {lab_pin.sym} 660 550 0 1 {name=l_M10_S lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l_M10_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l_M11_D lab=tstb}
C {lab_pin.sym} 880 520 0 0 {name=l_M11_G lab=tst}
C {lab_pin.sym} 920 490 0 1 {name=l_M11_S lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l_M11_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=M12
l=0.5u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 550 0 1 {name=l_M12_D lab=td}
C {lab_pin.sym} 1140 520 0 0 {name=l_M12_G lab=ibias}
C {lab_pin.sym} 1180 490 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 1180 520 0 1 {name=l_M12_B lab=vdd}
T {about 15 uA, a copy of the own tail bias} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 520 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 490 0 1 {name=l_M13_D lab=td}
C {lab_pin.sym} 1400 520 0 0 {name=l_M13_G lab=tstb}
C {lab_pin.sym} 1440 550 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 1440 520 0 1 {name=l_M13_B lab=vss}
T {empties the delay while tst is low} 1380 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 780 0 0 {name=C3
model=cap_cmim
w=4.5e-6
l=4.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l_C3_c0 lab=td}
C {lab_pin.sym} 120 810 0 0 {name=l_C3_c1 lab=vss}
T {30 fF, 2 to 4 ns from tst, counted from the bias} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 780 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l_M14_D lab=tdn}
C {lab_pin.sym} 360 780 0 0 {name=l_M14_G lab=td}
C {lab_pin.sym} 400 810 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 400 780 0 1 {name=l_M14_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l_M15_D lab=tdn}
C {lab_pin.sym} 620 780 0 0 {name=l_M15_G lab=td}
C {lab_pin.sym} 660 750 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 660 780 0 1 {name=l_M15_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l_M16_D lab=en}
C {lab_pin.sym} 880 780 0 0 {name=l_M16_G lab=tstb}
C {lab_pin.sym} 920 810 0 1 {name=l_M16_S lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l_M16_B lab=vss}
T {en = tst and delay done} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 780 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l_M17_D lab=en}
C {lab_pin.sym} 1140 780 0 0 {name=l_M17_G lab=tdn}
C {lab_pin.sym} 1180 810 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 1180 780 0 1 {name=l_M17_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 780 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1440 810 0 1 {name=l_M18_D lab=s2}
C {lab_pin.sym} 1400 780 0 0 {name=l_M18_G lab=tstb}
C {lab_pin.sym} 1440 750 0 1 {name=l_M18_S lab=vdd}
C {lab_pin.sym} 1440 780 0 1 {name=l_M18_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1040 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=l_M19_D lab=en}
C {lab_pin.sym} 100 1040 0 0 {name=l_M19_G lab=tdn}
C {lab_pin.sym} 140 1010 0 1 {name=l_M19_S lab=s2}
C {lab_pin.sym} 140 1040 0 1 {name=l_M19_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1040 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l_M20_D lab=dis}
C {lab_pin.sym} 360 1040 0 0 {name=l_M20_G lab=en}
C {lab_pin.sym} 400 1070 0 1 {name=l_M20_S lab=vss}
C {lab_pin.sym} 400 1040 0 1 {name=l_M20_B lab=vss}
T {drives the clamp gates} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l_M21_D lab=dis}
C {lab_pin.sym} 620 1040 0 0 {name=l_M21_G lab=en}
C {lab_pin.sym} 660 1010 0 1 {name=l_M21_S lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l_M21_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l_M22_D lab=zn}
C {lab_pin.sym} 880 1040 0 0 {name=l_M22_G lab=z}
C {lab_pin.sym} 920 1070 0 1 {name=l_M22_S lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l_M22_B lab=vss}
T {squaring} 860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1040 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=l_M23_D lab=zn}
C {lab_pin.sym} 1140 1040 0 0 {name=l_M23_G lab=z}
C {lab_pin.sym} 1180 1010 0 1 {name=l_M23_S lab=vdd}
C {lab_pin.sym} 1180 1040 0 1 {name=l_M23_B lab=vdd}
T {squaring} 1120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1040 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 1 {name=l_M24_D lab=zp}
C {lab_pin.sym} 1400 1040 0 0 {name=l_M24_G lab=zn}
C {lab_pin.sym} 1440 1070 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 1440 1040 0 1 {name=l_M24_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1300 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1330 0 1 {name=l_M25_D lab=zp}
C {lab_pin.sym} 100 1300 0 0 {name=l_M25_G lab=zn}
C {lab_pin.sym} 140 1270 0 1 {name=l_M25_S lab=vdd}
C {lab_pin.sym} 140 1300 0 1 {name=l_M25_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1300 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l_M26_D lab=y}
C {lab_pin.sym} 360 1300 0 0 {name=l_M26_G lab=zp}
C {lab_pin.sym} 400 1330 0 1 {name=l_M26_S lab=s1}
C {lab_pin.sym} 400 1300 0 1 {name=l_M26_B lab=vss}
T {gate with the enable} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l_M27_D lab=s1}
C {lab_pin.sym} 620 1300 0 0 {name=l_M27_G lab=en}
C {lab_pin.sym} 660 1330 0 1 {name=l_M27_S lab=vss}
C {lab_pin.sym} 660 1300 0 1 {name=l_M27_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l_M28_D lab=y}
C {lab_pin.sym} 880 1300 0 0 {name=l_M28_G lab=zp}
C {lab_pin.sym} 920 1270 0 1 {name=l_M28_S lab=vdd}
C {lab_pin.sym} 920 1300 0 1 {name=l_M28_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1300 0 0 {name=M29
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 1330 0 1 {name=l_M29_D lab=y}
C {lab_pin.sym} 1140 1300 0 0 {name=l_M29_G lab=en}
C {lab_pin.sym} 1180 1270 0 1 {name=l_M29_S lab=vdd}
C {lab_pin.sym} 1180 1300 0 1 {name=l_M29_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1300 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 1 {name=l_M30_D lab=out}
C {lab_pin.sym} 1400 1300 0 0 {name=l_M30_G lab=y}
C {lab_pin.sym} 1440 1330 0 1 {name=l_M30_S lab=vss}
C {lab_pin.sym} 1440 1300 0 1 {name=l_M30_B lab=vss}
T {output driver} 1380 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1560 0 0 {name=M31
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1590 0 1 {name=l_M31_D lab=out}
C {lab_pin.sym} 100 1560 0 0 {name=l_M31_G lab=y}
C {lab_pin.sym} 140 1530 0 1 {name=l_M31_S lab=vdd}
C {lab_pin.sym} 140 1560 0 1 {name=l_M31_B lab=vdd}
T {output driver} 80 1610 0 0 0.2 0.2 {}
C {capa.sym} 120 1760 0 0 {name=Cw1
m=1
value=3f}
C {lab_pin.sym} 120 1730 0 0 {name=l_Cw1_p lab=inp}
C {lab_pin.sym} 120 1790 0 0 {name=l_Cw1_m lab=vss}
T {30 um of Metal2 from stage 8, 3 fF} 80 1810 0 0 0.2 0.2 {}
C {capa.sym} 380 1760 0 0 {name=Cw2
m=1
value=3f}
C {lab_pin.sym} 380 1730 0 0 {name=l_Cw2_p lab=inn}
C {lab_pin.sym} 380 1790 0 0 {name=l_Cw2_m lab=vss}
T {30 um of Metal2 from stage 8, 3 fF} 340 1810 0 0 0.2 0.2 {}
C {capa.sym} 640 1760 0 0 {name=Cw3
m=1
value=1f}
C {lab_pin.sym} 640 1730 0 0 {name=l_Cw3_p lab=a}
C {lab_pin.sym} 640 1790 0 0 {name=l_Cw3_m lab=vss}
T {10 um of Metal1, 1 fF} 600 1810 0 0 0.2 0.2 {}
C {capa.sym} 900 1760 0 0 {name=Cw4
m=1
value=1f}
C {lab_pin.sym} 900 1730 0 0 {name=l_Cw4_p lab=b}
C {lab_pin.sym} 900 1790 0 0 {name=l_Cw4_m lab=vss}
T {10 um of Metal1, 1 fF} 860 1810 0 0 0.2 0.2 {}
C {capa.sym} 120 1960 0 0 {name=Cw5
m=1
value=2f}
C {lab_pin.sym} 120 1930 0 0 {name=l_Cw5_p lab=z}
C {lab_pin.sym} 120 1990 0 0 {name=l_Cw5_m lab=vss}
T {20 um of Metal1, 2 fF} 80 2010 0 0 0.2 0.2 {}
C {capa.sym} 380 1960 0 0 {name=Cw6
m=1
value=1f}
C {lab_pin.sym} 380 1930 0 0 {name=l_Cw6_p lab=zp}
C {lab_pin.sym} 380 1990 0 0 {name=l_Cw6_m lab=vss}
T {10 um of Metal1, 1 fF} 340 2010 0 0 0.2 0.2 {}
C {capa.sym} 640 1960 0 0 {name=Cw7
m=1
value=1f}
C {lab_pin.sym} 640 1930 0 0 {name=l_Cw7_p lab=y}
C {lab_pin.sym} 640 1990 0 0 {name=l_Cw7_m lab=vss}
T {10 um of Metal1, 1 fF} 600 2010 0 0 0.2 0.2 {}
C {capa.sym} 900 1960 0 0 {name=Cw8
m=1
value=5f}
C {lab_pin.sym} 900 1930 0 0 {name=l_Cw8_p lab=out}
C {lab_pin.sym} 900 1990 0 0 {name=l_Cw8_m lab=vss}
T {50 um of Metal2 to the pin, 5 fF} 860 2010 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the converter is drawn.} -40 2160 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_divbias.sch  divider tail and follower bias lines
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_divbias  divider tail and follower bias lines} -40 -220 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 30 0 0 {name=p2 lab=nbias}
C {opin.sym} -200 60 0 0 {name=p3 lab=nbiasf}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vtest}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=M1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l_M1_D lab=ibias}
C {lab_pin.sym} 100 0 0 0 {name=l_M1_G lab=ibias}
C {lab_pin.sym} 140 -30 0 1 {name=l_M1_S lab=vtest}
C {lab_pin.sym} 140 0 0 1 {name=l_M1_B lab=vtest}
T {reference diode for the 100 uA idiv sink} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 0 0 0 {name=R1
w=0.5e-6
l=500e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 -30 0 0 {name=l_R1_P lab=ibias}
C {lab_pin.sym} 380 30 0 0 {name=l_R1_M lab=vss}
T {1.4 Mohm keeps 1 uA with tst low} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M2
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l_M2_D lab=dt}
C {lab_pin.sym} 620 0 0 0 {name=l_M2_G lab=ibias}
C {lab_pin.sym} 660 -30 0 1 {name=l_M2_S lab=vtest}
C {lab_pin.sym} 660 0 0 1 {name=l_M2_B lab=vtest}
T {36 uA, the unit current the tails are sized at} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_M3_D lab=dt}
C {lab_pin.sym} 880 0 0 0 {name=l_M3_G lab=gc}
C {lab_pin.sym} 920 30 0 1 {name=l_M3_S lab=dtc}
C {lab_pin.sym} 920 0 0 1 {name=l_M3_B lab=vss}
T {cascode, holds dtc below vdd} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l_M4_D lab=dtc}
C {lab_pin.sym} 1140 0 0 0 {name=l_M4_G lab=nbias}
C {lab_pin.sym} 1180 30 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l_M4_B lab=vss}
T {tail unit replica} 1120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 260 0 0 {name=M5
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l_M5_D lab=vtest}
C {lab_pin.sym} 100 260 0 0 {name=l_M5_G lab=dt}
C {lab_pin.sym} 140 290 0 1 {name=l_M5_S lab=nbias}
C {lab_pin.sym} 140 260 0 1 {name=l_M5_B lab=vss}
T {follower, drives more than 1 pF of tail gates} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 260 0 0 {name=C1
model=cap_cmim
w=4.5e-6
l=4.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l_C1_c0 lab=dt}
C {lab_pin.sym} 380 290 0 0 {name=l_C1_c1 lab=vss}
T {30 fF damps the replica loop: nbias overshot 12% on tst without it, and the tails twice that} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C2
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l_C2_c0 lab=nbias}
C {lab_pin.sym} 640 290 0 0 {name=l_C2_c1 lab=vss}
T {0.5 pF holds nbias when the tail nodes step on release, through the tails' gate-drain capacitance} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M6
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l_M6_D lab=nbias}
C {lab_pin.sym} 880 260 0 0 {name=l_M6_G lab=nbias}
C {lab_pin.sym} 920 290 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l_M6_B lab=vss}
T {200 uA follower load, 1 ns settling} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 260 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 290 0 1 {name=l_M7_D lab=gc}
C {lab_pin.sym} 1140 260 0 0 {name=l_M7_G lab=ibias}
C {lab_pin.sym} 1180 230 0 1 {name=l_M7_S lab=vtest}
C {lab_pin.sym} 1180 260 0 1 {name=l_M7_B lab=vtest}
T {10 uA} 1120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 520 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l_M8_D lab=gc}
C {lab_pin.sym} 100 520 0 0 {name=l_M8_G lab=gc}
C {lab_pin.sym} 140 550 0 1 {name=l_M8_S lab=gm}
C {lab_pin.sym} 140 520 0 1 {name=l_M8_B lab=vss}
T {two thick-oxide Vgs set the cascode gate} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 520 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 490 0 1 {name=l_M9_D lab=gm}
C {lab_pin.sym} 360 520 0 0 {name=l_M9_G lab=gm}
C {lab_pin.sym} 400 550 0 1 {name=l_M9_S lab=vss}
C {lab_pin.sym} 400 520 0 1 {name=l_M9_B lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=M10
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l_M10_D lab=df}
C {lab_pin.sym} 620 520 0 0 {name=l_M10_G lab=ibias}
C {lab_pin.sym} 660 490 0 1 {name=l_M10_S lab=vtest}
C {lab_pin.sym} 660 520 0 1 {name=l_M10_B lab=vtest}
T {50 uA follower-sink reference} 600 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l_M11_D lab=df}
C {lab_pin.sym} 880 520 0 0 {name=l_M11_G lab=nbiasf}
C {lab_pin.sym} 920 550 0 1 {name=l_M11_S lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l_M11_B lab=vss}
T {the 4 um unit of every sink on nbiasf} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=M12
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l_M12_D lab=vtest}
C {lab_pin.sym} 1140 520 0 0 {name=l_M12_G lab=df}
C {lab_pin.sym} 1180 550 0 1 {name=l_M12_S lab=nbiasf}
C {lab_pin.sym} 1180 520 0 1 {name=l_M12_B lab=vss}
T {follower} 1120 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 780 0 0 {name=M13
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 750 0 1 {name=l_M13_D lab=nbiasf}
C {lab_pin.sym} 100 780 0 0 {name=l_M13_G lab=nbiasf}
C {lab_pin.sym} 140 810 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 140 780 0 1 {name=l_M13_B lab=vss}
T {follower load} 80 830 0 0 0.2 0.2 {}
C {capa.sym} 380 780 0 0 {name=Cw1
m=1
value=15f}
C {lab_pin.sym} 380 750 0 0 {name=l_Cw1_p lab=nbias}
C {lab_pin.sym} 380 810 0 0 {name=l_Cw1_m lab=vss}
T {150 um of Metal2 along the chain, 15 fF} 340 830 0 0 0.2 0.2 {}
C {capa.sym} 640 780 0 0 {name=Cw2
m=1
value=15f}
C {lab_pin.sym} 640 750 0 0 {name=l_Cw2_p lab=nbiasf}
C {lab_pin.sym} 640 810 0 0 {name=l_Cw2_m lab=vss}
T {150 um of Metal2, 15 fF} 600 830 0 0 0.2 0.2 {}
C {capa.sym} 900 780 0 0 {name=Cw3
m=1
value=5f}
C {lab_pin.sym} 900 750 0 0 {name=l_Cw3_p lab=ibias}
C {lab_pin.sym} 900 810 0 0 {name=l_Cw3_m lab=vss}
T {50 um of Metal2 from the bias block, 5 fF} 860 830 0 0 0.2 0.2 {}
T {Each gate line is driven by a source follower, because the tails load nbias with more than 1 pF and a plain diode would take tens of ns to charge it.} -40 1040 0 0 0.2 0.2 {}
T {The cascode gate sits two thick-oxide Vgs above ground, so the replica's thin-oxide drain stays near 0.8 V while nbias is still low.} -40 1100 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the cell is drawn.} -40 1160 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sibro_tail.sch  switched tail mirror output, one unit
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=tail}
C {ipin.sym} -200 40 0 0 {name=p2 lab=gate}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sel}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=0.25u
w=76u
ng=38
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 -30 120 -50 {lab=tail}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=tail}
N 80 0 60 0 {lab=gate_int}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=gate_int}
N 120 30 120 50 {lab=vss}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=vss}
N 120 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {38/30 of the gate diode, near 0.95 mA: moderate inversion keeps Vdsat near 0.12 V, short L keeps the gate small} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -30 420 -50 {lab=gate}
C {lab_pin.sym} 420 -50 0 0 {name=l5 sig_type=std_logic lab=gate}
N 380 0 360 0 {lab=sel}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=sel}
N 420 30 420 50 {lab=gate_int}
C {lab_pin.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=gate_int}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 30 720 50 {lab=gate_int}
C {lab_pin.sym} 720 50 0 0 {name=l9 sig_type=std_logic lab=gate_int}
N 680 0 660 0 {lab=sel_n}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=sel_n}
N 720 -30 720 -50 {lab=gate}
C {lab_pin.sym} 720 -50 0 0 {name=l11 sig_type=std_logic lab=gate}
N 720 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide switch: low gate impedance against drain coupling. Both halves are near threshold at slow_cold, and 4 um each left the gate charging until 7 ns} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1020 -30 1020 -50 {lab=gate_int}
C {lab_pin.sym} 1020 -50 0 0 {name=l13 sig_type=std_logic lab=gate_int}
N 980 0 960 0 {lab=sel_n}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=sel_n}
N 1020 30 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 220 120 200 {lab=sel_n}
C {lab_pin.sym} 120 200 0 0 {name=l17 sig_type=std_logic lab=sel_n}
N 80 250 60 250 {lab=sel}
C {lab_pin.sym} 60 250 0 0 {name=l18 sig_type=std_logic lab=sel}
N 120 280 120 300 {lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l19 sig_type=std_logic lab=vss}
N 120 250 140 250 {lab=vss}
C {lab_pin.sym} 140 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 280 420 300 {lab=sel_n}
C {lab_pin.sym} 420 300 0 0 {name=l21 sig_type=std_logic lab=sel_n}
N 380 250 360 250 {lab=sel}
C {lab_pin.sym} 360 250 0 0 {name=l22 sig_type=std_logic lab=sel}
N 420 220 420 200 {lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 420 250 440 250 {lab=vdd}
C {lab_pin.sym} 440 250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 280 720 300 {lab=tail}
C {lab_pin.sym} 720 300 0 0 {name=l25 sig_type=std_logic lab=tail}
N 680 250 660 250 {lab=sel}
C {lab_pin.sym} 660 250 0 0 {name=l26 sig_type=std_logic lab=sel}
N 720 220 720 200 {lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 720 250 740 250 {lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {off core: emitters held at vdd, so start-up does not wait for them to float up} 750 230 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sibro_core.sch  cross-coupled npn13G2 core, AC-coupled bases
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ca1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ca2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cb1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=cb2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=bias}
C {iopin.sym} -200 200 0 0 {name=p6 lab=tail}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2}
N 120 -30 120 -50 {lab=ca1}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=ca1}
N 80 0 60 0 {lab=base_a}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=base_a}
N 120 30 120 50 {lab=tail}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=tail}
N 120 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=2: 0.36 to 0.72 mA per emitter over the three bands} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2}
N 420 -30 420 -50 {lab=ca2}
C {lab_pin.sym} 420 -50 0 0 {name=l5 sig_type=std_logic lab=ca2}
N 380 0 360 0 {lab=base_a}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=base_a}
N 420 30 420 50 {lab=tail}
C {lab_pin.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=tail}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2}
N 720 -30 720 -50 {lab=cb1}
C {lab_pin.sym} 720 -50 0 0 {name=l9 sig_type=std_logic lab=cb1}
N 680 0 660 0 {lab=base_b}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=base_b}
N 720 30 720 50 {lab=tail}
C {lab_pin.sym} 720 50 0 0 {name=l11 sig_type=std_logic lab=tail}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=2}
N 1020 -30 1020 -50 {lab=cb2}
C {lab_pin.sym} 1020 -50 0 0 {name=l13 sig_type=std_logic lab=cb2}
N 980 0 960 0 {lab=base_b}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=base_b}
N 1020 30 1020 50 {lab=tail}
C {lab_pin.sym} 1020 50 0 0 {name=l15 sig_type=std_logic lab=tail}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=C1
model=cap_cmim
w=3.9u
l=3.9u
m=1
spiceprefix=X}
N 100 220 100 200 {lab=cb1}
C {lab_pin.sym} 100 200 0 0 {name=l17 sig_type=std_logic lab=cb1}
N 100 280 100 300 {lab=base_a}
C {lab_pin.sym} 100 300 0 0 {name=l18 sig_type=std_logic lab=base_a}
T {22.8 fF: the bases swing about half as far as the opposite group, against Cpi and the Miller Cmu} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C2
model=cap_cmim
w=3.9u
l=3.9u
m=1
spiceprefix=X}
N 400 220 400 200 {lab=cb2}
C {lab_pin.sym} 400 200 0 0 {name=l19 sig_type=std_logic lab=cb2}
N 400 280 400 300 {lab=base_a}
C {lab_pin.sym} 400 300 0 0 {name=l20 sig_type=std_logic lab=base_a}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=C3
model=cap_cmim
w=3.9u
l=3.9u
m=1
spiceprefix=X}
N 700 220 700 200 {lab=ca1}
C {lab_pin.sym} 700 200 0 0 {name=l21 sig_type=std_logic lab=ca1}
N 700 280 700 300 {lab=base_b}
C {lab_pin.sym} 700 300 0 0 {name=l22 sig_type=std_logic lab=base_b}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=C4
model=cap_cmim
w=3.9u
l=3.9u
m=1
spiceprefix=X}
N 1000 220 1000 200 {lab=ca2}
C {lab_pin.sym} 1000 200 0 0 {name=l23 sig_type=std_logic lab=ca2}
N 1000 280 1000 300 {lab=base_b}
C {lab_pin.sym} 1000 300 0 0 {name=l24 sig_type=std_logic lab=base_b}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R1
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 100 470 100 450 {lab=bias}
C {lab_pin.sym} 100 450 0 0 {name=l25 sig_type=std_logic lab=bias}
N 100 530 100 550 {lab=base_a}
C {lab_pin.sym} 100 550 0 0 {name=l26 sig_type=std_logic lab=base_a}
T {2 kohm: far above the base node reactance, under 25 mV at the base current of a running core} 150 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 400 470 400 450 {lab=bias}
C {lab_pin.sym} 400 450 0 0 {name=l27 sig_type=std_logic lab=bias}
N 400 530 400 550 {lab=base_b}
C {lab_pin.sym} 400 550 0 0 {name=l28 sig_type=std_logic lab=base_b}

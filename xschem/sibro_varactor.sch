v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sibro_varactor.sch  coarse and fine MOS varactors of one core
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=p1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=p2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=p3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=p4}
C {ipin.sym} -200 160 0 0 {name=p5 lab=coarse}
C {ipin.sym} -200 200 0 0 {name=p6 lab=fine}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 0 0 0 {name=MC1
l=0.13u
w=1u
ng=1
m=24
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 120 -30 120 -50 {lab=coarse}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=coarse}
N 80 0 60 0 {lab=p1}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=p1}
N 120 30 120 50 {lab=coarse}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=coarse}
N 120 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {w=1u l=0.13u: best Q of the rfmode model, 10 at 35 GHz. 24 fingers hold a tuning ratio near 1.08 against the drawn wiring} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=MC2
l=0.13u
w=1u
ng=1
m=24
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 420 -30 420 -50 {lab=coarse}
C {lab_pin.sym} 420 -50 0 0 {name=l5 sig_type=std_logic lab=coarse}
N 380 0 360 0 {lab=p2}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=p2}
N 420 30 420 50 {lab=coarse}
C {lab_pin.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=coarse}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 0 0 0 {name=MC3
l=0.13u
w=1u
ng=1
m=24
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 720 -30 720 -50 {lab=coarse}
C {lab_pin.sym} 720 -50 0 0 {name=l9 sig_type=std_logic lab=coarse}
N 680 0 660 0 {lab=p3}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=p3}
N 720 30 720 50 {lab=coarse}
C {lab_pin.sym} 720 50 0 0 {name=l11 sig_type=std_logic lab=coarse}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=MC4
l=0.13u
w=1u
ng=1
m=24
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 1020 -30 1020 -50 {lab=coarse}
C {lab_pin.sym} 1020 -50 0 0 {name=l13 sig_type=std_logic lab=coarse}
N 980 0 960 0 {lab=p4}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=p4}
N 1020 30 1020 50 {lab=coarse}
C {lab_pin.sym} 1020 50 0 0 {name=l15 sig_type=std_logic lab=coarse}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 250 0 0 {name=MF1
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 120 220 120 200 {lab=fine}
C {lab_pin.sym} 120 200 0 0 {name=l17 sig_type=std_logic lab=fine}
N 80 250 60 250 {lab=p1}
C {lab_pin.sym} 60 250 0 0 {name=l18 sig_type=std_logic lab=p1}
N 120 280 120 300 {lab=fine}
C {lab_pin.sym} 120 300 0 0 {name=l19 sig_type=std_logic lab=fine}
N 120 250 140 250 {lab=vss}
C {lab_pin.sym} 140 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one finger: the two off networks move f by about a twelfth of the coarse range} 150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 250 0 0 {name=MF2
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 420 220 420 200 {lab=fine}
C {lab_pin.sym} 420 200 0 0 {name=l21 sig_type=std_logic lab=fine}
N 380 250 360 250 {lab=p2}
C {lab_pin.sym} 360 250 0 0 {name=l22 sig_type=std_logic lab=p2}
N 420 280 420 300 {lab=fine}
C {lab_pin.sym} 420 300 0 0 {name=l23 sig_type=std_logic lab=fine}
N 420 250 440 250 {lab=vss}
C {lab_pin.sym} 440 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 250 0 0 {name=MF3
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 720 220 720 200 {lab=fine}
C {lab_pin.sym} 720 200 0 0 {name=l25 sig_type=std_logic lab=fine}
N 680 250 660 250 {lab=p3}
C {lab_pin.sym} 660 250 0 0 {name=l26 sig_type=std_logic lab=p3}
N 720 280 720 300 {lab=fine}
C {lab_pin.sym} 720 300 0 0 {name=l27 sig_type=std_logic lab=fine}
N 720 250 740 250 {lab=vss}
C {lab_pin.sym} 740 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 250 0 0 {name=MF4
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X}
N 1020 220 1020 200 {lab=fine}
C {lab_pin.sym} 1020 200 0 0 {name=l29 sig_type=std_logic lab=fine}
N 980 250 960 250 {lab=p4}
C {lab_pin.sym} 960 250 0 0 {name=l30 sig_type=std_logic lab=p4}
N 1020 280 1020 300 {lab=fine}
C {lab_pin.sym} 1020 300 0 0 {name=l31 sig_type=std_logic lab=fine}
N 1020 250 1040 250 {lab=vss}
C {lab_pin.sym} 1040 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 100 470 100 450 {lab=coarse}
C {lab_pin.sym} 100 450 0 0 {name=l33 sig_type=std_logic lab=coarse}
N 100 530 100 550 {lab=vss}
C {lab_pin.sym} 100 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {control decoupling against the second harmonic} 150 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 400 470 400 450 {lab=fine}
C {lab_pin.sym} 400 450 0 0 {name=l35 sig_type=std_logic lab=fine}
N 400 530 400 550 {lab=vss}
C {lab_pin.sym} 400 550 0 0 {name=l36 sig_type=std_logic lab=vss}

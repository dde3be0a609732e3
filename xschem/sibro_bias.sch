v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sibro_bias.sch  reference mirrors, base line, steering, test sinks
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vtune}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vfine}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sel0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=sel1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=tst}
C {opin.sym} -200 280 0 0 {name=p8 lab=tgate}
C {opin.sym} -200 320 0 0 {name=p9 lab=line}
C {opin.sym} -200 360 0 0 {name=p10 lab=coarse0}
C {opin.sym} -200 400 0 0 {name=p11 lab=coarse1}
C {opin.sym} -200 440 0 0 {name=p12 lab=coarse2}
C {opin.sym} -200 480 0 0 {name=p13 lab=fine0}
C {opin.sym} -200 520 0 0 {name=p14 lab=fine1}
C {opin.sym} -200 560 0 0 {name=p15 lab=fine2}
C {iopin.sym} -200 600 0 0 {name=p16 lab=ibuf}
C {iopin.sym} -200 640 0 0 {name=p17 lab=idiv}
C {iopin.sym} -200 680 0 0 {name=p18 lab=iconv}
C {iopin.sym} -200 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -200 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=0.35u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 -30 120 -50 {lab=iref}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=iref}
N 80 0 60 0 {lab=iref}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=iref}
N 120 30 120 50 {lab=s1}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=s1}
N 120 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 100 uA from the bench. L = 0.35 um: behind its resistor a larger gate settled late at power-up} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.35u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -30 420 -50 {lab=ref_p}
C {lab_pin.sym} 420 -50 0 0 {name=l5 sig_type=std_logic lab=ref_p}
N 380 0 360 0 {lab=iref}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=iref}
N 420 30 420 50 {lab=s2}
C {lab_pin.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=s2}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:4, 400 uA, for the pMOS diode, whose flicker noise on the tails falls with its current} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3
l=0.3u
w=56u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 30 720 50 {lab=ref_p}
C {lab_pin.sym} 720 50 0 0 {name=l9 sig_type=std_logic lab=ref_p}
N 680 0 660 0 {lab=ref_p}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=ref_p}
N 720 -30 720 -50 {lab=s3}
C {lab_pin.sym} 720 -50 0 0 {name=l11 sig_type=std_logic lab=s3}
N 720 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M4
l=0.3u
w=224u
ng=56
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 30 1020 50 {lab=tgate}
C {lab_pin.sym} 1020 50 0 0 {name=l13 sig_type=std_logic lab=tgate}
N 980 0 960 0 {lab=ref_p}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=ref_p}
N 1020 -30 1020 -50 {lab=s4}
C {lab_pin.sym} 1020 -50 0 0 {name=l15 sig_type=std_logic lab=s4}
N 1020 0 1040 0 {lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1:4, 1.6 mA into the tail gate diode. L = 0.3 um: longer gates followed vdd on a 1 ns ramp and the tail gate settled 3.5 ns late} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5
l=0.25u
w=112u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1320 -30 1320 -50 {lab=tgate}
C {lab_pin.sym} 1320 -50 0 0 {name=l17 sig_type=std_logic lab=tgate}
N 1280 0 1260 0 {lab=tgate}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=tgate}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 0 {name=l19 sig_type=std_logic lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail gate diode at the tail units' L and density. At 1.6 mA its flicker noise on the tails is 0.7 times that at 0.8 mA} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M6
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 120 330 120 350 {lab=line}
C {lab_pin.sym} 120 350 0 0 {name=l21 sig_type=std_logic lab=line}
N 80 300 60 300 {lab=vss}
C {lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=vss}
N 120 270 120 250 {lab=vdd}
C {lab_pin.sym} 120 250 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 120 300 140 300 {lab=vdd}
C {lab_pin.sym} 140 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {wide pass device: a few mV for the base current of a running core, 30 mV allowed} 150 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 400 270 400 250 {lab=line}
C {lab_pin.sym} 400 250 0 0 {name=l25 sig_type=std_logic lab=line}
N 400 330 400 350 {lab=vss}
C {lab_pin.sym} 400 350 0 0 {name=l26 sig_type=std_logic lab=vss}
T {0.6 pF line decoupling} 450 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 720 270 720 250 {lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 680 300 660 300 {lab=line}
C {lab_pin.sym} 660 300 0 0 {name=l28 sig_type=std_logic lab=line}
N 720 330 720 350 {lab=replica}
C {lab_pin.sym} 720 350 0 0 {name=l29 sig_type=std_logic lab=replica}
N 720 300 740 300 {lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {replica of one core emitter at the mid-band density} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7
l=0.25u
w=38u
ng=19
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1020 270 1020 250 {lab=replica}
C {lab_pin.sym} 1020 250 0 0 {name=l31 sig_type=std_logic lab=replica}
N 980 300 960 300 {lab=tgate}
C {lab_pin.sym} 960 300 0 0 {name=l32 sig_type=std_logic lab=tgate}
N 1020 330 1020 350 {lab=vss}
C {lab_pin.sym} 1020 350 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1020 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {half a tail unit, near 0.47 mA} 1050 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 570 120 550 {lab=sel0_n}
C {lab_pin.sym} 120 550 0 0 {name=l35 sig_type=std_logic lab=sel0_n}
N 80 600 60 600 {lab=sel0}
C {lab_pin.sym} 60 600 0 0 {name=l36 sig_type=std_logic lab=sel0}
N 120 630 120 650 {lab=vss}
C {lab_pin.sym} 120 650 0 0 {name=l37 sig_type=std_logic lab=vss}
N 120 600 140 600 {lab=vss}
C {lab_pin.sym} 140 600 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 630 420 650 {lab=sel0_n}
C {lab_pin.sym} 420 650 0 0 {name=l39 sig_type=std_logic lab=sel0_n}
N 380 600 360 600 {lab=sel0}
C {lab_pin.sym} 360 600 0 0 {name=l40 sig_type=std_logic lab=sel0}
N 420 570 420 550 {lab=vdd}
C {lab_pin.sym} 420 550 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 420 600 440 600 {lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 570 720 550 {lab=vtune}
C {lab_pin.sym} 720 550 0 0 {name=l43 sig_type=std_logic lab=vtune}
N 680 600 660 600 {lab=sel0}
C {lab_pin.sym} 660 600 0 0 {name=l44 sig_type=std_logic lab=sel0}
N 720 630 720 650 {lab=coarse0}
C {lab_pin.sym} 720 650 0 0 {name=l45 sig_type=std_logic lab=coarse0}
N 720 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {selected core: vtune to the coarse section} 750 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 630 1020 650 {lab=coarse0}
C {lab_pin.sym} 1020 650 0 0 {name=l47 sig_type=std_logic lab=coarse0}
N 980 600 960 600 {lab=sel0_n}
C {lab_pin.sym} 960 600 0 0 {name=l48 sig_type=std_logic lab=sel0_n}
N 1020 570 1020 550 {lab=vtune}
C {lab_pin.sym} 1020 550 0 0 {name=l49 sig_type=std_logic lab=vtune}
N 1020 600 1040 600 {lab=vdd}
C {lab_pin.sym} 1040 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1320 630 1320 650 {lab=coarse0}
C {lab_pin.sym} 1320 650 0 0 {name=l51 sig_type=std_logic lab=coarse0}
N 1280 600 1260 600 {lab=sel0}
C {lab_pin.sym} 1260 600 0 0 {name=l52 sig_type=std_logic lab=sel0}
N 1320 570 1320 550 {lab=vdd}
C {lab_pin.sym} 1320 550 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 1320 600 1340 600 {lab=vdd}
C {lab_pin.sym} 1340 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {off core: coarse section parked at vdd, least capacitance} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 570 1620 550 {lab=vfine}
C {lab_pin.sym} 1620 550 0 0 {name=l55 sig_type=std_logic lab=vfine}
N 1580 600 1560 600 {lab=sel0_n}
C {lab_pin.sym} 1560 600 0 0 {name=l56 sig_type=std_logic lab=sel0_n}
N 1620 630 1620 650 {lab=fine0}
C {lab_pin.sym} 1620 650 0 0 {name=l57 sig_type=std_logic lab=fine0}
N 1620 600 1640 600 {lab=vss}
C {lab_pin.sym} 1640 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {off core: vfine to the fine section} 1650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1920 630 1920 650 {lab=fine0}
C {lab_pin.sym} 1920 650 0 0 {name=l59 sig_type=std_logic lab=fine0}
N 1880 600 1860 600 {lab=sel0}
C {lab_pin.sym} 1860 600 0 0 {name=l60 sig_type=std_logic lab=sel0}
N 1920 570 1920 550 {lab=vfine}
C {lab_pin.sym} 1920 550 0 0 {name=l61 sig_type=std_logic lab=vfine}
N 1920 600 1940 600 {lab=vdd}
C {lab_pin.sym} 1940 600 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2220 630 2220 650 {lab=fine0}
C {lab_pin.sym} 2220 650 0 0 {name=l63 sig_type=std_logic lab=fine0}
N 2180 600 2160 600 {lab=sel0_n}
C {lab_pin.sym} 2160 600 0 0 {name=l64 sig_type=std_logic lab=sel0_n}
N 2220 570 2220 550 {lab=vdd}
C {lab_pin.sym} 2220 550 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 2220 600 2240 600 {lab=vdd}
C {lab_pin.sym} 2240 600 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {selected core: fine section parked at vdd} 2250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 870 120 850 {lab=sel1_n}
C {lab_pin.sym} 120 850 0 0 {name=l67 sig_type=std_logic lab=sel1_n}
N 80 900 60 900 {lab=sel1}
C {lab_pin.sym} 60 900 0 0 {name=l68 sig_type=std_logic lab=sel1}
N 120 930 120 950 {lab=vss}
C {lab_pin.sym} 120 950 0 0 {name=l69 sig_type=std_logic lab=vss}
N 120 900 140 900 {lab=vss}
C {lab_pin.sym} 140 900 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 930 420 950 {lab=sel1_n}
C {lab_pin.sym} 420 950 0 0 {name=l71 sig_type=std_logic lab=sel1_n}
N 380 900 360 900 {lab=sel1}
C {lab_pin.sym} 360 900 0 0 {name=l72 sig_type=std_logic lab=sel1}
N 420 870 420 850 {lab=vdd}
C {lab_pin.sym} 420 850 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 420 900 440 900 {lab=vdd}
C {lab_pin.sym} 440 900 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 870 720 850 {lab=vtune}
C {lab_pin.sym} 720 850 0 0 {name=l75 sig_type=std_logic lab=vtune}
N 680 900 660 900 {lab=sel1}
C {lab_pin.sym} 660 900 0 0 {name=l76 sig_type=std_logic lab=sel1}
N 720 930 720 950 {lab=coarse1}
C {lab_pin.sym} 720 950 0 0 {name=l77 sig_type=std_logic lab=coarse1}
N 720 900 740 900 {lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 930 1020 950 {lab=coarse1}
C {lab_pin.sym} 1020 950 0 0 {name=l79 sig_type=std_logic lab=coarse1}
N 980 900 960 900 {lab=sel1_n}
C {lab_pin.sym} 960 900 0 0 {name=l80 sig_type=std_logic lab=sel1_n}
N 1020 870 1020 850 {lab=vtune}
C {lab_pin.sym} 1020 850 0 0 {name=l81 sig_type=std_logic lab=vtune}
N 1020 900 1040 900 {lab=vdd}
C {lab_pin.sym} 1040 900 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1320 930 1320 950 {lab=coarse1}
C {lab_pin.sym} 1320 950 0 0 {name=l83 sig_type=std_logic lab=coarse1}
N 1280 900 1260 900 {lab=sel1}
C {lab_pin.sym} 1260 900 0 0 {name=l84 sig_type=std_logic lab=sel1}
N 1320 870 1320 850 {lab=vdd}
C {lab_pin.sym} 1320 850 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 1320 900 1340 900 {lab=vdd}
C {lab_pin.sym} 1340 900 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M25
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 870 1620 850 {lab=vfine}
C {lab_pin.sym} 1620 850 0 0 {name=l87 sig_type=std_logic lab=vfine}
N 1580 900 1560 900 {lab=sel1_n}
C {lab_pin.sym} 1560 900 0 0 {name=l88 sig_type=std_logic lab=sel1_n}
N 1620 930 1620 950 {lab=fine1}
C {lab_pin.sym} 1620 950 0 0 {name=l89 sig_type=std_logic lab=fine1}
N 1620 900 1640 900 {lab=vss}
C {lab_pin.sym} 1640 900 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1920 930 1920 950 {lab=fine1}
C {lab_pin.sym} 1920 950 0 0 {name=l91 sig_type=std_logic lab=fine1}
N 1880 900 1860 900 {lab=sel1}
C {lab_pin.sym} 1860 900 0 0 {name=l92 sig_type=std_logic lab=sel1}
N 1920 870 1920 850 {lab=vfine}
C {lab_pin.sym} 1920 850 0 0 {name=l93 sig_type=std_logic lab=vfine}
N 1920 900 1940 900 {lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2220 930 2220 950 {lab=fine1}
C {lab_pin.sym} 2220 950 0 0 {name=l95 sig_type=std_logic lab=fine1}
N 2180 900 2160 900 {lab=sel1_n}
C {lab_pin.sym} 2160 900 0 0 {name=l96 sig_type=std_logic lab=sel1_n}
N 2220 870 2220 850 {lab=vdd}
C {lab_pin.sym} 2220 850 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 2220 900 2240 900 {lab=vdd}
C {lab_pin.sym} 2240 900 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=M30
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 1170 120 1150 {lab=sel2_n}
C {lab_pin.sym} 120 1150 0 0 {name=l99 sig_type=std_logic lab=sel2_n}
N 80 1200 60 1200 {lab=sel2}
C {lab_pin.sym} 60 1200 0 0 {name=l100 sig_type=std_logic lab=sel2}
N 120 1230 120 1250 {lab=vss}
C {lab_pin.sym} 120 1250 0 0 {name=l101 sig_type=std_logic lab=vss}
N 120 1200 140 1200 {lab=vss}
C {lab_pin.sym} 140 1200 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 1230 420 1250 {lab=sel2_n}
C {lab_pin.sym} 420 1250 0 0 {name=l103 sig_type=std_logic lab=sel2_n}
N 380 1200 360 1200 {lab=sel2}
C {lab_pin.sym} 360 1200 0 0 {name=l104 sig_type=std_logic lab=sel2}
N 420 1170 420 1150 {lab=vdd}
C {lab_pin.sym} 420 1150 0 0 {name=l105 sig_type=std_logic lab=vdd}
N 420 1200 440 1200 {lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 1170 720 1150 {lab=vtune}
C {lab_pin.sym} 720 1150 0 0 {name=l107 sig_type=std_logic lab=vtune}
N 680 1200 660 1200 {lab=sel2}
C {lab_pin.sym} 660 1200 0 0 {name=l108 sig_type=std_logic lab=sel2}
N 720 1230 720 1250 {lab=coarse2}
C {lab_pin.sym} 720 1250 0 0 {name=l109 sig_type=std_logic lab=coarse2}
N 720 1200 740 1200 {lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M33
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 1230 1020 1250 {lab=coarse2}
C {lab_pin.sym} 1020 1250 0 0 {name=l111 sig_type=std_logic lab=coarse2}
N 980 1200 960 1200 {lab=sel2_n}
C {lab_pin.sym} 960 1200 0 0 {name=l112 sig_type=std_logic lab=sel2_n}
N 1020 1170 1020 1150 {lab=vtune}
C {lab_pin.sym} 1020 1150 0 0 {name=l113 sig_type=std_logic lab=vtune}
N 1020 1200 1040 1200 {lab=vdd}
C {lab_pin.sym} 1040 1200 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1320 1230 1320 1250 {lab=coarse2}
C {lab_pin.sym} 1320 1250 0 0 {name=l115 sig_type=std_logic lab=coarse2}
N 1280 1200 1260 1200 {lab=sel2}
C {lab_pin.sym} 1260 1200 0 0 {name=l116 sig_type=std_logic lab=sel2}
N 1320 1170 1320 1150 {lab=vdd}
C {lab_pin.sym} 1320 1150 0 0 {name=l117 sig_type=std_logic lab=vdd}
N 1320 1200 1340 1200 {lab=vdd}
C {lab_pin.sym} 1340 1200 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1620 1170 1620 1150 {lab=vfine}
C {lab_pin.sym} 1620 1150 0 0 {name=l119 sig_type=std_logic lab=vfine}
N 1580 1200 1560 1200 {lab=sel2_n}
C {lab_pin.sym} 1560 1200 0 0 {name=l120 sig_type=std_logic lab=sel2_n}
N 1620 1230 1620 1250 {lab=fine2}
C {lab_pin.sym} 1620 1250 0 0 {name=l121 sig_type=std_logic lab=fine2}
N 1620 1200 1640 1200 {lab=vss}
C {lab_pin.sym} 1640 1200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=M36
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1920 1230 1920 1250 {lab=fine2}
C {lab_pin.sym} 1920 1250 0 0 {name=l123 sig_type=std_logic lab=fine2}
N 1880 1200 1860 1200 {lab=sel2}
C {lab_pin.sym} 1860 1200 0 0 {name=l124 sig_type=std_logic lab=sel2}
N 1920 1170 1920 1150 {lab=vfine}
C {lab_pin.sym} 1920 1150 0 0 {name=l125 sig_type=std_logic lab=vfine}
N 1920 1200 1940 1200 {lab=vdd}
C {lab_pin.sym} 1940 1200 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2220 1230 2220 1250 {lab=fine2}
C {lab_pin.sym} 2220 1250 0 0 {name=l127 sig_type=std_logic lab=fine2}
N 2180 1200 2160 1200 {lab=sel2_n}
C {lab_pin.sym} 2160 1200 0 0 {name=l128 sig_type=std_logic lab=sel2_n}
N 2220 1170 2220 1150 {lab=vdd}
C {lab_pin.sym} 2220 1150 0 0 {name=l129 sig_type=std_logic lab=vdd}
N 2220 1200 2240 1200 {lab=vdd}
C {lab_pin.sym} 2240 1200 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M50
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 1570 120 1550 {lab=tst_n}
C {lab_pin.sym} 120 1550 0 0 {name=l131 sig_type=std_logic lab=tst_n}
N 80 1600 60 1600 {lab=tst}
C {lab_pin.sym} 60 1600 0 0 {name=l132 sig_type=std_logic lab=tst}
N 120 1630 120 1650 {lab=vss}
C {lab_pin.sym} 120 1650 0 0 {name=l133 sig_type=std_logic lab=vss}
N 120 1600 140 1600 {lab=vss}
C {lab_pin.sym} 140 1600 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M51
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 1630 420 1650 {lab=tst_n}
C {lab_pin.sym} 420 1650 0 0 {name=l135 sig_type=std_logic lab=tst_n}
N 380 1600 360 1600 {lab=tst}
C {lab_pin.sym} 360 1600 0 0 {name=l136 sig_type=std_logic lab=tst}
N 420 1570 420 1550 {lab=vdd}
C {lab_pin.sym} 420 1550 0 0 {name=l137 sig_type=std_logic lab=vdd}
N 420 1600 440 1600 {lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=M52
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 1570 720 1550 {lab=test_ref}
C {lab_pin.sym} 720 1550 0 0 {name=l139 sig_type=std_logic lab=test_ref}
N 680 1600 660 1600 {lab=tst}
C {lab_pin.sym} 660 1600 0 0 {name=l140 sig_type=std_logic lab=tst}
N 720 1630 720 1650 {lab=test_gate}
C {lab_pin.sym} 720 1650 0 0 {name=l141 sig_type=std_logic lab=test_gate}
N 720 1600 740 1600 {lab=vss}
C {lab_pin.sym} 740 1600 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M53
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 1630 1020 1650 {lab=test_gate}
C {lab_pin.sym} 1020 1650 0 0 {name=l143 sig_type=std_logic lab=test_gate}
N 980 1600 960 1600 {lab=tst_n}
C {lab_pin.sym} 960 1600 0 0 {name=l144 sig_type=std_logic lab=tst_n}
N 1020 1570 1020 1550 {lab=test_ref}
C {lab_pin.sym} 1020 1550 0 0 {name=l145 sig_type=std_logic lab=test_ref}
N 1020 1600 1040 1600 {lab=vdd}
C {lab_pin.sym} 1040 1600 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=M54
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1320 1570 1320 1550 {lab=test_gate}
C {lab_pin.sym} 1320 1550 0 0 {name=l147 sig_type=std_logic lab=test_gate}
N 1280 1600 1260 1600 {lab=tst_n}
C {lab_pin.sym} 1260 1600 0 0 {name=l148 sig_type=std_logic lab=tst_n}
N 1320 1630 1320 1650 {lab=vss}
C {lab_pin.sym} 1320 1650 0 0 {name=l149 sig_type=std_logic lab=vss}
N 1320 1600 1340 1600 {lab=vss}
C {lab_pin.sym} 1340 1600 0 1 {name=l150 sig_type=std_logic lab=vss}
T {tst low: every sink off} 1350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1900 0 0 {name=M60
l=0.5u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 1870 120 1850 {lab=ibuf_low}
C {lab_pin.sym} 120 1850 0 0 {name=l151 sig_type=std_logic lab=ibuf_low}
N 80 1900 60 1900 {lab=test_gate}
C {lab_pin.sym} 60 1900 0 0 {name=l152 sig_type=std_logic lab=test_gate}
N 120 1930 120 1950 {lab=vss}
C {lab_pin.sym} 120 1950 0 0 {name=l153 sig_type=std_logic lab=vss}
N 120 1900 140 1900 {lab=vss}
C {lab_pin.sym} 140 1900 0 1 {name=l154 sig_type=std_logic lab=vss}
T {9/8 of the test reference diode, for the lower drain voltage under the cascode: 89 uA at slow_cold, 96 uA at slow, 106 uA at typ, 123 uA at fast} 150 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=M61
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 420 1870 420 1850 {lab=ibuf}
C {lab_pin.sym} 420 1850 0 0 {name=l155 sig_type=std_logic lab=ibuf}
N 380 1900 360 1900 {lab=tst}
C {lab_pin.sym} 360 1900 0 0 {name=l156 sig_type=std_logic lab=tst}
N 420 1930 420 1950 {lab=ibuf_low}
C {lab_pin.sym} 420 1950 0 0 {name=l157 sig_type=std_logic lab=ibuf_low}
N 420 1900 440 1900 {lab=vss}
C {lab_pin.sym} 440 1900 0 1 {name=l158 sig_type=std_logic lab=vss}
T {sg13_hv cascode: its drain is in the vtest domain, up to 2.75 V. Wide, so that at slow its lower Vgs leaves the mirror out of triode (78 uA at 5 um, 104 uA at 20 um)} 450 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=M62
l=0.5u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 1870 720 1850 {lab=idiv_low}
C {lab_pin.sym} 720 1850 0 0 {name=l159 sig_type=std_logic lab=idiv_low}
N 680 1900 660 1900 {lab=test_gate}
C {lab_pin.sym} 660 1900 0 0 {name=l160 sig_type=std_logic lab=test_gate}
N 720 1930 720 1950 {lab=vss}
C {lab_pin.sym} 720 1950 0 0 {name=l161 sig_type=std_logic lab=vss}
N 720 1900 740 1900 {lab=vss}
C {lab_pin.sym} 740 1900 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1900 0 0 {name=M63
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1020 1870 1020 1850 {lab=idiv}
C {lab_pin.sym} 1020 1850 0 0 {name=l163 sig_type=std_logic lab=idiv}
N 980 1900 960 1900 {lab=tst}
C {lab_pin.sym} 960 1900 0 0 {name=l164 sig_type=std_logic lab=tst}
N 1020 1930 1020 1950 {lab=idiv_low}
C {lab_pin.sym} 1020 1950 0 0 {name=l165 sig_type=std_logic lab=idiv_low}
N 1020 1900 1040 1900 {lab=vss}
C {lab_pin.sym} 1040 1900 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1900 0 0 {name=M64
l=0.5u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1320 1870 1320 1850 {lab=iconv_low}
C {lab_pin.sym} 1320 1850 0 0 {name=l167 sig_type=std_logic lab=iconv_low}
N 1280 1900 1260 1900 {lab=test_gate}
C {lab_pin.sym} 1260 1900 0 0 {name=l168 sig_type=std_logic lab=test_gate}
N 1320 1930 1320 1950 {lab=vss}
C {lab_pin.sym} 1320 1950 0 0 {name=l169 sig_type=std_logic lab=vss}
N 1320 1900 1340 1900 {lab=vss}
C {lab_pin.sym} 1340 1900 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1900 0 0 {name=M65
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 1870 1620 1850 {lab=iconv}
C {lab_pin.sym} 1620 1850 0 0 {name=l171 sig_type=std_logic lab=iconv}
N 1580 1900 1560 1900 {lab=tst}
C {lab_pin.sym} 1560 1900 0 0 {name=l172 sig_type=std_logic lab=tst}
N 1620 1930 1620 1950 {lab=iconv_low}
C {lab_pin.sym} 1620 1950 0 0 {name=l173 sig_type=std_logic lab=iconv_low}
N 1620 1900 1640 1900 {lab=vss}
C {lab_pin.sym} 1640 1900 0 1 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 120 2150 0 0 {name=Cw1
m=1
value=10f}
C {lab_pin.sym} 120 2120 0 0 {name=l_Cw1_p lab=ibuf}
C {lab_pin.sym} 120 2180 0 0 {name=l_Cw1_m lab=vss}
T {100 um of Metal2 to the buffer, 10 fF} 80 2200 0 0 0.2 0.2 {}
C {capa.sym} 380 2150 0 0 {name=Cw2
m=1
value=10f}
C {lab_pin.sym} 380 2120 0 0 {name=l_Cw2_p lab=idiv}
C {lab_pin.sym} 380 2180 0 0 {name=l_Cw2_m lab=vss}
T {100 um of Metal2 to the divider, 10 fF} 340 2200 0 0 0.2 0.2 {}
C {capa.sym} 640 2150 0 0 {name=Cw3
m=1
value=10f}
C {lab_pin.sym} 640 2120 0 0 {name=l_Cw3_p lab=iconv}
C {lab_pin.sym} 640 2180 0 0 {name=l_Cw3_m lab=vss}
T {100 um of Metal2 to the converter, 10 fF} 600 2200 0 0 0.2 0.2 {}
C {capa.sym} 900 2150 0 0 {name=Cw4
m=1
value=5f}
C {lab_pin.sym} 900 2120 0 0 {name=l_Cw4_p lab=tgate}
C {lab_pin.sym} 900 2180 0 0 {name=l_Cw4_m lab=vss}
T {50 um of Metal2 along the tail mirrors, 5 fF} 860 2200 0 0 0.2 0.2 {}
C {capa.sym} 120 2350 0 0 {name=Cw5
m=1
value=5f}
C {lab_pin.sym} 120 2320 0 0 {name=l_Cw5_p lab=coarse0}
C {lab_pin.sym} 120 2380 0 0 {name=l_Cw5_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 80 2400 0 0 0.2 0.2 {}
C {capa.sym} 380 2350 0 0 {name=Cw6
m=1
value=5f}
C {lab_pin.sym} 380 2320 0 0 {name=l_Cw6_p lab=coarse1}
C {lab_pin.sym} 380 2380 0 0 {name=l_Cw6_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 340 2400 0 0 0.2 0.2 {}
C {capa.sym} 640 2350 0 0 {name=Cw7
m=1
value=5f}
C {lab_pin.sym} 640 2320 0 0 {name=l_Cw7_p lab=coarse2}
C {lab_pin.sym} 640 2380 0 0 {name=l_Cw7_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 600 2400 0 0 0.2 0.2 {}
C {capa.sym} 900 2350 0 0 {name=Cw8
m=1
value=5f}
C {lab_pin.sym} 900 2320 0 0 {name=l_Cw8_p lab=fine0}
C {lab_pin.sym} 900 2380 0 0 {name=l_Cw8_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 860 2400 0 0 0.2 0.2 {}
C {capa.sym} 120 2550 0 0 {name=Cw9
m=1
value=5f}
C {lab_pin.sym} 120 2520 0 0 {name=l_Cw9_p lab=fine1}
C {lab_pin.sym} 120 2580 0 0 {name=l_Cw9_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 80 2600 0 0 0.2 0.2 {}
C {capa.sym} 380 2550 0 0 {name=Cw10
m=1
value=5f}
C {lab_pin.sym} 380 2520 0 0 {name=l_Cw10_p lab=fine2}
C {lab_pin.sym} 380 2580 0 0 {name=l_Cw10_m lab=vss}
T {50 um of Metal2 to the core, 5 fF} 340 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 150 0 0 {name=R1
w=1e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1700 120 1700 100 {lab=s1}
C {lab_pin.sym} 1700 100 0 0 {name=l_R1_a sig_type=std_logic lab=s1}
N 1700 180 1700 200 {lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l_R1_b sig_type=std_logic lab=vss}
T {1.5 kohm, 0.15 V: the mirror then copies its resistors, whose thermal noise lies well below the MOS flicker noise at 1 MHz} 1750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 150 0 0 {name=R2
w=4e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2000 120 2000 100 {lab=s2}
C {lab_pin.sym} 2000 100 0 0 {name=l_R2_a sig_type=std_logic lab=s2}
N 2000 180 2000 200 {lab=vss}
C {lab_pin.sym} 2000 200 0 0 {name=l_R2_b sig_type=std_logic lab=vss}
T {R1 / 4, four times as wide} 2050 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 150 0 0 {name=R3
w=4e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2300 120 2300 100 {lab=vdd}
C {lab_pin.sym} 2300 100 0 0 {name=l_R3_a sig_type=std_logic lab=vdd}
N 2300 180 2300 200 {lab=s3}
C {lab_pin.sym} 2300 200 0 0 {name=l_R3_b sig_type=std_logic lab=s3}
T {375 ohm, 0.15 V at 400 uA} 2350 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 150 0 0 {name=R4
w=16e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2600 120 2600 100 {lab=vdd}
C {lab_pin.sym} 2600 100 0 0 {name=l_R4_a sig_type=std_logic lab=vdd}
N 2600 180 2600 200 {lab=s4}
C {lab_pin.sym} 2600 200 0 0 {name=l_R4_b sig_type=std_logic lab=s4}
T {R3 / 4} 2650 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=M8
l=0.3u
w=13.75u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 1720 1620 1700 {lab=s8}
C {lab_pin.sym} 1620 1700 0 0 {name=l_M8_t sig_type=std_logic lab=s8}
N 1580 1750 1560 1750 {lab=ref_p}
C {lab_pin.sym} 1560 1750 0 0 {name=l_M8_g sig_type=std_logic lab=ref_p}
N 1620 1780 1620 1800 {lab=test_ref}
C {lab_pin.sym} 1620 1800 0 0 {name=l_M8_b sig_type=std_logic lab=test_ref}
N 1620 1750 1640 1750 {lab=vdd}
C {lab_pin.sym} 1640 1750 0 1 {name=l_M8_w sig_type=std_logic lab=vdd}
T {test copy near 100 uA, about 4% below a quarter of M3 (2% narrower, R8 2% longer), which holds the test current at fast where the former reference held it} 1650 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1750 0 0 {name=R8
w=1e-6
l=5.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2300 1720 2300 1700 {lab=vdd}
C {lab_pin.sym} 2300 1700 0 0 {name=l_R8_a sig_type=std_logic lab=vdd}
N 2300 1780 2300 1800 {lab=s8}
C {lab_pin.sym} 2300 1800 0 0 {name=l_R8_b sig_type=std_logic lab=s8}
T {4 R3, 2% longer} 2350 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1750 0 0 {name=M9
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2620 1720 2620 1700 {lab=test_ref}
C {lab_pin.sym} 2620 1700 0 0 {name=l_M9_t sig_type=std_logic lab=test_ref}
N 2580 1750 2560 1750 {lab=test_ref}
C {lab_pin.sym} 2560 1750 0 0 {name=l_M9_g sig_type=std_logic lab=test_ref}
N 2620 1780 2620 1800 {lab=vss}
C {lab_pin.sym} 2620 1800 0 0 {name=l_M9_b sig_type=std_logic lab=vss}
N 2620 1750 2640 1750 {lab=vss}
C {lab_pin.sym} 2640 1750 0 1 {name=l_M9_w sig_type=std_logic lab=vss}
T {test reference diode, the former reference diode: the sinks copy it, and a tst edge no longer reaches the tail gate} 2650 1730 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the bias block is drawn.} -40 2770 0 0 0.2 0.2 {}

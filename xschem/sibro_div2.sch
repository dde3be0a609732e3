v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_div2.sch  master-slave CML divide-by-2
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sibro_div2  master-slave CML divide-by-2} -40 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 60 0 0 {name=p3 lab=rst}
C {opin.sym} -200 90 0 0 {name=p4 lab=outp}
C {opin.sym} -200 120 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 150 0 0 {name=p6 lab=nbias}
C {ipin.sym} -200 180 0 0 {name=p7 lab=nbiasf}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vtest}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -30 0 1 {name=l_Q1_C lab=cf}
C {lab_pin.sym} 100 0 0 0 {name=l_Q1_B lab=inp}
C {lab_pin.sym} 140 30 0 1 {name=l_Q1_E lab=ck}
C {lab_pin.sym} 140 0 0 1 {name=l_Q1_S lab=vss}
T {clock follower, one Vbe level shift} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 400 -30 0 1 {name=l_Q2_C lab=cf}
C {lab_pin.sym} 360 0 0 0 {name=l_Q2_B lab=inn}
C {lab_pin.sym} 400 30 0 1 {name=l_Q2_E lab=ckb}
C {lab_pin.sym} 400 0 0 1 {name=l_Q2_S lab=vss}
T {clock follower} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1
w=2e-6
l=\{rcol\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_R1_P lab=vtest}
C {lab_pin.sym} 640 30 0 0 {name=l_R1_M lab=cf}
T {drops the followers' collectors by about 0.2 V, so a follower stays below 1.6 V while the stage before swings deep on entering test mode} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1
l=0.45u
w=\{sinkw\}
ng=\{sinkng\}
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l_M1_D lab=ck}
C {lab_pin.sym} 880 0 0 0 {name=l_M1_G lab=nbiasf}
C {lab_pin.sym} 920 30 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l_M1_B lab=vss}
T {follower sink in 4 um fingers of the nbiasf unit, about 40 uA each} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M2
l=0.45u
w=\{sinkw\}
ng=\{sinkng\}
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l_M2_D lab=ckb}
C {lab_pin.sym} 1140 0 0 0 {name=l_M2_G lab=nbiasf}
C {lab_pin.sym} 1180 30 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l_M2_B lab=vss}
T {follower sink} 1120 50 0 0 0.2 0.2 {}
C {capa.sym} 1420 0 0 0 {name=Cw1
m=1
value=3f}
C {lab_pin.sym} 1420 -30 0 0 {name=l_Cw1_p lab=ck}
C {lab_pin.sym} 1420 30 0 0 {name=l_Cw1_m lab=vss}
T {30 um of Metal2 to both latches, 3 fF} 1380 50 0 0 0.2 0.2 {}
C {capa.sym} 120 260 0 0 {name=Cw2
m=1
value=3f}
C {lab_pin.sym} 120 230 0 0 {name=l_Cw2_p lab=ckb}
C {lab_pin.sym} 120 290 0 0 {name=l_Cw2_m lab=vss}
T {30 um of Metal2, 3 fF} 80 310 0 0 0.2 0.2 {}
C {capa.sym} 380 260 0 0 {name=Cw3
m=1
value=2f}
C {lab_pin.sym} 380 230 0 0 {name=l_Cw3_p lab=mp}
C {lab_pin.sym} 380 290 0 0 {name=l_Cw3_m lab=vss}
T {20 um of Metal2 master to slave, 2 fF} 340 310 0 0 0.2 0.2 {}
C {capa.sym} 640 260 0 0 {name=Cw4
m=1
value=2f}
C {lab_pin.sym} 640 230 0 0 {name=l_Cw4_p lab=mn}
C {lab_pin.sym} 640 290 0 0 {name=l_Cw4_m lab=vss}
T {20 um of Metal2, 2 fF} 600 310 0 0 0.2 0.2 {}
C {capa.sym} 900 260 0 0 {name=Cw5
m=1
value=4f}
C {lab_pin.sym} 900 230 0 0 {name=l_Cw5_p lab=outp}
C {lab_pin.sym} 900 290 0 0 {name=l_Cw5_m lab=vss}
T {40 um of Metal3 to the next stage, 4 fF} 860 310 0 0 0.2 0.2 {}
C {capa.sym} 1160 260 0 0 {name=Cw6
m=1
value=4f}
C {lab_pin.sym} 1160 230 0 0 {name=l_Cw6_p lab=outn}
C {lab_pin.sym} 1160 290 0 0 {name=l_Cw6_m lab=vss}
T {40 um of Metal3, 4 fF} 1120 310 0 0 0.2 0.2 {}
T {Sizes are instance parameters: tailw and tailng set both latch tails, rload the latch loads, sinkw and sinkng} -40 520 0 0 0.2 0.2 {}
T {the follower sinks, rcol the collector resistor.} -40 580 0 0 0.2 0.2 {}
T {Wire loads are ideal capacitors to vss at about 0.1 fF/um, and are dropped once the stage is drawn.} -40 640 0 0 0.2 0.2 {}
C {sibro_latch.sym} 640 800 0 0 {name=x1 tailw=\{tailw\} tailng=\{tailng\} rload=\{rload\}}
C {lab_pin.sym} 540 800 0 0 {name=l_x1_dp lab=outn}
C {lab_pin.sym} 540 820 0 0 {name=l_x1_dn lab=outp}
C {lab_pin.sym} 540 840 0 0 {name=l_x1_ck lab=ckb}
C {lab_pin.sym} 540 860 0 0 {name=l_x1_ckb lab=ck}
C {lab_pin.sym} 540 880 0 0 {name=l_x1_rst lab=rst}
C {lab_pin.sym} 540 900 0 0 {name=l_x1_nbias lab=nbias}
C {lab_pin.sym} 740 800 0 1 {name=l_x1_qp lab=mp}
C {lab_pin.sym} 740 820 0 1 {name=l_x1_qn lab=mn}
C {lab_pin.sym} 740 840 0 1 {name=l_x1_vtest lab=vtest}
C {lab_pin.sym} 740 860 0 1 {name=l_x1_vss lab=vss}
T {master, transparent with the clock low} 580 910 0 0 0.2 0.2 {}
C {sibro_latch.sym} 900 800 0 0 {name=x2 tailw=\{tailw\} tailng=\{tailng\} rload=\{rload\}}
C {lab_pin.sym} 800 800 0 0 {name=l_x2_dp lab=mp}
C {lab_pin.sym} 800 820 0 0 {name=l_x2_dn lab=mn}
C {lab_pin.sym} 800 840 0 0 {name=l_x2_ck lab=ck}
C {lab_pin.sym} 800 860 0 0 {name=l_x2_ckb lab=ckb}
C {lab_pin.sym} 800 880 0 0 {name=l_x2_rst lab=rst}
C {lab_pin.sym} 800 900 0 0 {name=l_x2_nbias lab=nbias}
C {lab_pin.sym} 1000 800 0 1 {name=l_x2_qp lab=outp}
C {lab_pin.sym} 1000 820 0 1 {name=l_x2_qn lab=outn}
C {lab_pin.sym} 1000 840 0 1 {name=l_x2_vtest lab=vtest}
C {lab_pin.sym} 1000 860 0 1 {name=l_x2_vss lab=vss}
T {slave, transparent with the clock high} 840 910 0 0 0.2 0.2 {}

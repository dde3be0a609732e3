varactor_layout: port C and Q of the extracted core against its schematic
* ---------------------------------------------------------------------------
* varactor_layout.sp  extracted and schematic core side by side, AC
* ---------------------------------------------------------------------------
*
* Run by sibro.post.varactor_layout in the run folder, which holds the
* corner's header, the extracted core and a renamed copy of its schematic.

.include header.spice
.include cells.spice
.include schematic.spice

* ---------------------------------------------------------------------------
* Bias: every core off, coarse sections at 0.1 V, fine sections at vdd
* ---------------------------------------------------------------------------

vvdd        vdd         0  {vdd}
vcoarse     coarse_src  0  0.1
vfine       fine_src    0  {vdd}

* ---------------------------------------------------------------------------
* Both cores, ports at vdd and driven in the even mode so that the control
* lines are virtual grounds as in the tank
* ---------------------------------------------------------------------------

.subckt drive p1 p2 p3 p4 coarse_src fine_src vdd
+ coarse0 coarse1 coarse2 fine0 fine1 fine2 line tgate sel0 sel1 sel2
xrc0   coarse_src coarse0 0 rppd w=1e-6 l=3.6e-6
xrc1   coarse_src coarse1 0 rppd w=1e-6 l=3.6e-6
xrc2   coarse_src coarse2 0 rppd w=1e-6 l=3.6e-6
xrf0   fine_src   fine0   0 rppd w=1e-6 l=3.6e-6
xrf1   fine_src   fine1   0 rppd w=1e-6 l=3.6e-6
xrf2   fine_src   fine2   0 rppd w=1e-6 l=3.6e-6
xrline vdd        line    0 rppd w=1e-6 l=3.6e-6
xrgate 0          tgate   0 rppd w=1e-6 l=3.6e-6
xrsel0 0          sel0    0 rppd w=1e-6 l=3.6e-6
xrsel1 0          sel1    0 rppd w=1e-6 l=3.6e-6
xrsel2 0          sel2    0 rppd w=1e-6 l=3.6e-6
.ends drive

vpe1  pe1  0  dc {vdd} ac 1
vpe2  pe2  0  dc {vdd} ac 1
vpe3  pe3  0  dc {vdd} ac 1 180
vpe4  pe4  0  dc {vdd} ac 1 180
xdrive_ext  pe1 pe2 pe3 pe4 coarse_src fine_src vdd
+ ce0 ce1 ce2 fe0 fe1 fe2 linee tgatee sele0 sele1 sele2  drive
xext  pe1 pe2 pe3 pe4 linee tgatee sele0 sele1 sele2
+ ce0 ce1 ce2 fe0 fe1 fe2 vdd 0  sibro_cores

vps1  ps1  0  dc {vdd} ac 1
vps2  ps2  0  dc {vdd} ac 1
vps3  ps3  0  dc {vdd} ac 1 180
vps4  ps4  0  dc {vdd} ac 1 180
xdrive_sch  ps1 ps2 ps3 ps4 coarse_src fine_src vdd
+ cs0 cs1 cs2 fs0 fs1 fs2 lines tgates sels0 sels1 sels2  drive
xsch  ps1 ps2 ps3 ps4 lines tgates sels0 sels1 sels2
+ cs0 cs1 cs2 fs0 fs1 fs2 vdd 0  sibro_cores_schematic

.control
set num_threads=1
ac lin 3 23.9e9 34.75e9
write varactor_layout.raw i(vpe1) i(vps1)
.endc

.end

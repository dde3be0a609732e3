* ---------------------------------------------------------------------------
* sibro_vco.spice  coil, drawn cores and bias of the VCO
* ---------------------------------------------------------------------------

.include sibro_coil.spice
.include sibro_cores.spice

.subckt sibro_vco p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst
+ ibuf idiv iconv vdd vss

xcoil   p1 p2 p3 p4 vdd  sibro_coil

xcores  p1 p2 p3 p4 line tgate sel0 sel1 sel2
+       coarse0 coarse1 coarse2 fine0 fine1 fine2 vdd vss  sibro_cores

xbias   iref vtune vfine sel0 sel1 sel2 tst tgate line
+       coarse0 coarse1 coarse2 fine0 fine1 fine2
+       ibuf idiv iconv vdd vss  sibro_bias

.ends sibro_vco

* ---------------------------------------------------------------------------
* sibro_cores.spice  three cores, varactor networks and tails
* ---------------------------------------------------------------------------

.subckt sibro_cores p1 p2 p3 p4 line tgate sel0 sel1 sel2
+ coarse0 coarse1 coarse2 fine0 fine1 fine2 vdd vss

* cores, wired for their modes
xcore_even  p1 p2 p3 p4  line tail0 vss  sibro_core
xcore_exp   p1 p4 p2 p3  line tail1 vss  sibro_core
xcore_odd   p1 p3 p2 p4  line tail2 vss  sibro_core

* varactor networks
xvar_even   p1 p2 p3 p4  coarse0 fine0 vss  sibro_varactor
xvar_exp    p1 p2 p3 p4  coarse1 fine1 vss  sibro_varactor
xvar_odd    p1 p2 p3 p4  coarse2 fine2 vss  sibro_varactor

* tails: 3, 4 and 7 units for 2.85, 3.8 and 6.65 mA
xtail_even1  tail0 tgate sel0 vdd vss  sibro_tail
xtail_even2  tail0 tgate sel0 vdd vss  sibro_tail
xtail_even3  tail0 tgate sel0 vdd vss  sibro_tail
xtail_exp1   tail1 tgate sel1 vdd vss  sibro_tail
xtail_exp2   tail1 tgate sel1 vdd vss  sibro_tail
xtail_exp3   tail1 tgate sel1 vdd vss  sibro_tail
xtail_exp4   tail1 tgate sel1 vdd vss  sibro_tail
xtail_odd1   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd2   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd3   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd4   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd5   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd6   tail2 tgate sel2 vdd vss  sibro_tail
xtail_odd7   tail2 tgate sel2 vdd vss  sibro_tail

.ends sibro_cores

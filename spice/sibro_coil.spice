* ---------------------------------------------------------------------------
* sibro_coil.spice  lumped three-winding multimode coil model
* ---------------------------------------------------------------------------
*
* Outer winding p1-p4 and inner winding p2-p3 are split at their centre taps
* (co, ci), and the centre winding joins co to ci through the supply point ct.
* Each winding is 400 pH differential with an outer-inner coupling of 0.569,
* which is above the 0.51 of the tri-band reference's coils and is a property
* of this model. Written by `python3 -m sibro.coil spice/sibro_coil.spice`,
* which solves the mode inductances from each band's tank capacitance and a
* Q of 12 at each band centre; coil_ac checks them.

.subckt sibro_coil p1 p2 p3 p4 ct

* half windings
lo1   p1   no1   166.494p
lo4   co   no4   166.494p
li2   p2   ni2   166.494p
li3   ci   ni3   166.494p
lc1   co   nc1    26.603p
lc2   ct   nc2    26.603p

* series loss
ro1   no1  co     1.0318
ro4   no4  p4     1.0318
ri2   ni2  ci     1.0318
ri3   ni3  p3     1.0318
rc1   nc1  ct     0.0584
rc2   nc2  ci     0.0584

* halves of one winding
kouter  lo1 lo4  0.2
kinner  li2 li3  0.2

* outer to inner, equal for every pair of halves
k12   lo1 li2  0.341437
k13   lo1 li3  0.341437
k42   lo4 li2  0.341437
k43   lo4 li3  0.341437

* shunt loss at each port
rp1   p1   ct   662.86
rp2   p2   ct   662.86
rp3   p3   ct   662.86
rp4   p4   ct   662.86

.ends sibro_coil

* ---------------------------------------------------------------------------
* sibro_coil.spice  lumped three-winding multimode coil model
* ---------------------------------------------------------------------------
*
* Outer winding p1-p4 and inner winding p2-p3 are split at their centre taps
* (co, ci), and the centre winding joins co to ci through the supply point ct.
* Each winding is 380 pH differential with an outer-inner coupling of 0.558,
* which is above the 0.51 of the tri-band reference's coils and is a property
* of this model. Values come from `python3 -m sibro.coil`, which solves the mode
* inductances and a Q of 12 at each band centre; coil_ac checks them.

.subckt sibro_coil p1 p2 p3 p4 ct

* half windings
lo1   p1   no1   158.128p
lo4   co   no4   158.128p
li2   p2   ni2   158.128p
li3   ci   ni3   158.128p
lc1   co   nc1    25.098p
lc2   ct   nc2    25.098p

* series loss
ro1   no1  co     0.9932
ro4   no4  p4     0.9932
ri2   ni2  ci     0.9932
ri3   ni3  p3     0.9932
rc1   nc1  ct     0.0510
rc2   nc2  ci     0.0510

* halves of one winding
kouter  lo1 lo4  0.2
kinner  li2 li3  0.2

* outer to inner, equal for every pair of halves
k12   lo1 li2  0.335173
k13   lo1 li3  0.335173
k42   lo4 li2  0.335173
k43   lo4 li3  0.335173

* shunt loss at each port
rp1   p1   ct   631.98
rp2   p2   ct   631.98
rp3   p3   ct   631.98
rp4   p4   ct   631.98

.ends sibro_coil

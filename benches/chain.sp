chain: high-band tank held to 300 mV, buffer, divider and converter behind it
* ---------------------------------------------------------------------------
* chain.sp  divide ratio behind a 300 mV tank
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice
.include spice/sibro_divider.spice

* The high band is run because the buffer has its least gain there and
* the divider its fastest input. trel is past the end of every search run,
* so the chain stays in reset until the last run.
.param iref_set=100u trel=1

* ---------------------------------------------------------------------------
* Supplies, reference and tuning
* ---------------------------------------------------------------------------

vsup_vdd   vdd   0 pwl(0 0 100p {vdd})
vsup_vtest vtest 0 pwl(0 0 100p {vtest})
iiref      0 iref pwl(0 0 100p {iref_set})

vvtune     vtune_src 0 pwl(0 0 100p {vdd / 2})
vvfine     vfine_src 0 pwl(0 0 100p {vdd / 2})
xr_vtune   vtune_src vtune 0 rsil w=1u l=6u
xr_vfine   vfine_src vfine 0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Control outputs through minimum inverters on vdd
* ---------------------------------------------------------------------------

vsel0i  sel0i 0 pwl(0 0 100p {vdd})
vsel1i  sel1i 0 pwl(0 0 100p {vdd})
xs0n    sel0 sel0i 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xs0p    sel0 sel0i vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xs1n    sel1 sel1i 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xs1p    sel1 sel1i vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xs2n    sel2 0 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xs2p    sel2 0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xtn     tst 0 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xtp     tst 0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vrsti   rsti 0 pwl(0 0 {trel} 0 {trel + 20p} {vdd})
xrn     rst rsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xrp     rst rsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------

xvco  p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst ibuf idiv iconv vdd 0  sibro_vco

* Lowering iref lowers the test path's bias too, so the test path takes
* its own 100 uA mirror and the VCO's bias outputs go to 2 kohm loads.
* Only the tank is weakened.
xrbuf   vtest  ibuf   0 rppd w=1e-6 l=7.5e-6
xrdiv   vtest  idiv   0 rppd w=1e-6 l=7.5e-6
xrconv  vdd    iconv  0 rppd w=1e-6 l=7.5e-6

* start-up kick, as in the oscillator benches
ikick   0 p1 pwl(0 0 3n 0 3.001n 10u 3.011n 10u 3.012n 0)

* ---------------------------------------------------------------------------
* Test path
* ---------------------------------------------------------------------------

itest   0 nref pwl(0 0 100p 0 200p 100u)
xmref   nref nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmbuf   ibias_buf nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmdiv   ibias_div nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmcnv   ibias_cnv nref 0 0 sg13_hv_nmos w=10u l=1u ng=1

xbuf    p1 p2 p3 p4 inp inn tst ibias_buf vtest vdd 0 sibro_buffer
xdiv    inp inn rst dp dn ibias_div tst vtest vdd 0 sibro_divider
xconv   dp dn div_clk tst ibias_cnv vdd 0 sibro_cml2cmos
xln     lo div_clk 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xlp     lo div_clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Search and final run
* ---------------------------------------------------------------------------

* Each search run holds the chain in reset and reads the tank between 9 and
* 11 ns. The first step scales iref by the amplitude, the later ones are
* secant steps, each kept within 40% of the last iref. The final run
* releases the chain at 12 ns and ends about 600 tank cycles later: stage 1
* starts up to 1.8 ns after the release, the second div_clk rise comes 384
* cycles after that, and the converter adds up to 1.1 ns. Gear at
* a reltol of 1e-3, as in the oscillator benches, because at 1e-4 three
* search runs and the final run did not finish in 30 minutes.
.control
set num_threads=1
option method=gear reltol=1e-3
save v(p1) v(p2) v(p3) v(p4) v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

let target   = 0.3
let iref_now = 100e-6
let iref_old = 0
let amp_old  = 0
let step     = 0
while step < 4
  alterparam iref_set = $&iref_now
  reset
  tran 1p 11n 0 1p
  let tank   = (v(p1) + v(p3) - v(p2) - v(p4)) / 2
  let inside = (time ge 9n) * (time le 11n)
  let high   = vecmax(tank * inside - 10 * (1 - inside))
  let low    = vecmin(tank * inside + 10 * (1 - inside))
  let amp    = (high - low) / 2
  echo "search: iref $&iref_now A gives a tank of $&amp V"
  if step = 0
    let iref_next = iref_now * target / amp
  else
    let iref_next = iref_now + (target - amp) * (iref_now - iref_old) / (amp - amp_old)
  end
  if iref_next > 1.4 * iref_now
    let iref_next = 1.4 * iref_now
  end
  if iref_next < 0.6 * iref_now
    let iref_next = 0.6 * iref_now
  end
  let iref_old = iref_now
  let amp_old  = amp
  let iref_now = iref_next
  let step     = step + 1
end

alterparam iref_set = $&iref_now
alterparam trel = 12n
reset
tran 1p 29.5n 0 1p
write chain.raw
let iref_ua = iref_now * 1e6
print iref_ua
.endc

.end

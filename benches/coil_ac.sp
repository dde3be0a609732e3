* coil_ac  mode inductance and Q of the coil model
* ---------------------------------------------------------------------------
* coil_ac.sp  mode inductance and Q at each band centre
* ---------------------------------------------------------------------------
*
* Each copy of the coil has its ports joined by polarity group, and a 1 A AC
* current is driven from group A to group B. The parallel equivalent of the
* group-to-group admittance gives L and Q.

.include spice/sibro_coil.spice

* even mode, low band
xeven  aeven aeven beven beven 0  sibro_coil
ieven  beven aeven  dc 0 ac 1

* expansion mode, mid band
xexp   aexp  bexp  bexp  aexp  0  sibro_coil
iexp   bexp  aexp   dc 0 ac 1

* odd mode, high band
xodd   aodd  bodd  aodd  bodd  0  sibro_coil
iodd   bodd  aodd   dc 0 ac 1

.control
set num_threads=1

ac lin 1 18.5e9 18.5e9
let y = 1/(v(aeven)-v(beven))
let l_low_ph = -1e12/(2*pi*18.5e9*imag(y))
let q_low = -imag(y)/real(y)
print l_low_ph q_low

ac lin 1 23.9e9 23.9e9
let y = 1/(v(aexp)-v(bexp))
let l_mid_ph = -1e12/(2*pi*23.9e9*imag(y))
let q_mid = -imag(y)/real(y)
print l_mid_ph q_mid

ac lin 1 34.75e9 34.75e9
let y = 1/(v(aodd)-v(bodd))
let l_high_ph = -1e12/(2*pi*34.75e9*imag(y))
let q_high = -imag(y)/real(y)
print l_high_ph q_high
.endc
.end

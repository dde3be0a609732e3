* ----------------------------------------------------------------------------
* tank_amplitude.spice  the corner's largest tank amplitude, for port sources
* ----------------------------------------------------------------------------
*
* tank() is the largest peak-to-peak tank amplitude, in V, that osc_low,
* osc_mid and osc_high reach at the corner, rounded up: 0.87 V at 1.32 V
* (fast), 0.70 V at 1.20 V (typ), 0.60 V at 125 C and 0.53 V at -40 C on
* 1.14 V (slow and slow_cold). It reads vdd and temper, so it is evaluated
* in the behavioural sources that drive the tank ports.
.func tank() {vdd > 1.3 ? 0.87 : (vdd > 1.17 ? 0.70 : (temper > 50 ? 0.60 : 0.53))}

AMU full-scale updates into the output load, rising and falling
* Three shortened frames sample codes 0, 1023 and 0. The first EOC leaves the output at code 0,
* the second steps it up to code 1023 and the third steps it back down. Each update is read
* 5 us after its EOC against the output 30 us after it, before the next sample.
* The output keeps drifting after it settles, by the droop that the hold bench judges, and at
* hot corners that drift alone approaches 0.5 LSB over those 25 us. The error against the line
* through the output at 15 and 30 us, taken back to 5 us, leaves the drift out and is printed
* beside the error for each direction.

.param tclk = 78.125n
.param vrl = 0.337
.param vlow = {vrl + 10e3 * 17 * tclk}
.param vhigh = {vrl + 10e3 * (17 + 1023) * tclk}
.param lsb = {0.8 / 1023}
.param tclamp = 1u
.param tframe = 40u
.param teoc1 = 5u
.param teoc2 = {teoc1 + tframe}
.param teoc3 = {teoc2 + tframe}
.param tbefore = 1u
.param tread = 5u
.param tline = 15u
.param tsettled = 30u
.param tedge = 1n
.param tbus = 1u

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75

* drawn bias sinks, one leg a channel, the spare legs on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias vdda vdda bias_sinks

* ideal bus at the level of each frame's code, moved after each EOC
vbus bus 0 pwl(0 {vlow} {teoc1 + tbefore} {vlow} {teoc1 + tbefore + tbus} {vhigh}
+ {teoc2 + tbefore} {vhigh} {teoc2 + tbefore + tbus} {vlow})

* phases: A samples in frames 1 and 3, B in frame 2
vclamp clamp 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp + tedge} 0)
vholda holda 0 pwl(0 0 {teoc1} 0 {teoc1 + tedge} {vdd} {teoc2} {vdd} {teoc2 + tedge} 0
+ {teoc3} 0 {teoc3 + tedge} {vdd})
vtracka tracka 0 pwl(0 {vdd} {teoc1 - tbefore} {vdd} {teoc1 - tbefore + tedge} 0
+ {teoc2} 0 {teoc2 + tedge} {vdd} {teoc3 - tbefore} {vdd} {teoc3 - tbefore + tedge} 0)
vtrackb trackb 0 pwl(0 0 {teoc1} 0 {teoc1 + tedge} {vdd} {teoc2 - tbefore} {vdd}
+ {teoc2 - tbefore + tedge} 0 {teoc3} 0 {teoc3 + tedge} {vdd})

* channel 0 of the array, channels 1 and 2 parked on VREF
xcaps cat cab cbt cbb vref vref vref vref vref vref vref vref 0 holdcaps
xamu vdda 0 vref bus bias tracka trackb holda clamp cat cab cbt cbb out amu
cload out 0 10p

* The default gmin of 1e-12 S puts about 1 pA across every junction of the hold node, as much as
* its real leakage, so it is lowered to keep the drift physical. rshunt (5e13 ohm from every node
* to ground) lets the operating point converge at the cold corners without gmin, and adds about
* 0.01 LSB of drift between the readings.
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9 gmin = 1e-15 rshunt = 5e13 klu
* A 200 ns step limit gave every figure within 0.003 LSB and 0.001 mV of the earlier 50 ns one at
* all eight corners. meas keeps seven digits of OUT, which is about 0.0013 LSB, so the LSB figures move
* in steps of that size.
.tran 10n {teoc3 + tsettled + 100n} 0 200n
.csparam teoc1 = {teoc1}
.csparam teoc2 = {teoc2}
.csparam teoc3 = {teoc3}
.csparam tread = {tread}
.csparam tline = {tline}
.csparam tsettled = {tsettled}
.csparam lsb = {lsb}

.control
run

* read each update at 5, 15 and 30 us
let moment = teoc2 + tread
meas tran rise_read find v(out) at = $&moment
let moment = teoc2 + tline
meas tran rise_line find v(out) at = $&moment
let moment = teoc2 + tsettled
meas tran rise_settled find v(out) at = $&moment
let moment = teoc3 + tread
meas tran fall_read find v(out) at = $&moment
let moment = teoc3 + tline
meas tran fall_line find v(out) at = $&moment
let moment = teoc3 + tsettled
meas tran fall_settled find v(out) at = $&moment

* errors against the settled output
let rise_error_lsb = abs(rise_read - rise_settled) / lsb
let fall_error_lsb = abs(fall_read - fall_settled) / lsb
let error_lsb = (rise_error_lsb + fall_error_lsb + abs(rise_error_lsb - fall_error_lsb)) / 2
print rise_error_lsb fall_error_lsb error_lsb

* errors against the drift line
let back = (tsettled - tread) / (tsettled - tline)
let rise_drift_free_lsb = abs(rise_read - rise_settled + back * (rise_settled - rise_line)) / lsb
let fall_drift_free_lsb = abs(fall_read - fall_settled + back * (fall_settled - fall_line)) / lsb
print rise_drift_free_lsb fall_drift_free_lsb

* code 0 after the falling update against code 0 from reset, both 5 us after their EOC
let moment = teoc1 + tread
meas tran first_low find v(out) at = $&moment
let low_repeat_mv = 1000 * (fall_read - first_low)
print low_repeat_mv
.endc
.end

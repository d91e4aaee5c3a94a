AMU output droop over 100 us of hold at both ends of the output range
* Channel 0 holds 0.35 V and channel 1 holds 1.25 V, the top of the low-capacitance ramp. Each
* samples at 2 us and swaps at 3 us, and its droop is read from 5 us after the swap.

.param vlow = 0.35
.param vhigh = 1.25
.param lsb = {0.8 / 1023}
.param tclamp = 1u
.param tsample = 2u
.param teoc = 3u
.param tstart = {teoc + 5u}
.param thold = 100u
.param tedge = 1n

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75

* drawn bias sinks, one leg a channel, the spare leg on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias0 bias1 vdda bias_sinks

* ideal bus of each channel
vbus0 bus0 0 {vlow}
vbus1 bus1 0 {vhigh}

* phases as in reset, then one sample and one swap
vclamp clamp 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp + tedge} 0)
vtracka tracka 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vtrackb trackb 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})
vholda holda 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})

* channels 0 and 1 of one array, channel 2 parked on VREF
xcaps ca0t ca0b cb0t cb0b ca1t ca1b cb1t cb1b vref vref vref vref 0 holdcaps
xamu0 vdda 0 vref bus0 bias0 tracka trackb holda clamp ca0t ca0b cb0t cb0b out0 amu
xamu1 vdda 0 vref bus1 bias1 tracka trackb holda clamp ca1t ca1b cb1t cb1b out1 amu
cload0 out0 0 10p
cload1 out1 0 10p

* Tolerances well below the defaults keep the integration error under 0.01 LSB over the hold.
* The default gmin of 1e-12 S puts about 1 pA across every junction of the hold node, as much as
* its real leakage at 125 C, so it is lowered to 1e-15 S. With the default, the ff corners read
* 1.4 to 2 LSB low, and tt and the cold corners show about -2 LSB of droop that is gmin alone.
* Without gmin the operating point at the cold corners needs ngspice's transient fallback, so
* rshunt puts 5e13 ohm from every node to ground instead. That adds about 0.04 LSB to the droop.
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9 gmin = 1e-15 rshunt = 5e13 klu
.tran 10n {tstart + thold + 1u} 0 200n
.csparam tstart = {tstart}
.csparam tend = {tstart + thold}
.csparam lsb = {lsb}

.control
run
meas tran low_start find v(out0) at = $&tstart
meas tran low_end find v(out0) at = $&tend
meas tran high_start find v(out1) at = $&tstart
meas tran high_end find v(out1) at = $&tend
let droop_low_lsb = (low_end - low_start) / lsb
let droop_high_lsb = (high_end - high_start) / lsb
if abs(droop_low_lsb) > abs(droop_high_lsb)
  let droop_lsb = droop_low_lsb
else
  let droop_lsb = droop_high_lsb
end
print droop_low_lsb droop_high_lsb droop_lsb
.endc
.end

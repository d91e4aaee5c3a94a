channel offset of two AMUs that sample the same bus level
* Code 512 (0.750 V) is mid-scale. The op-amp's inputs sit at VREF at every code, so the offset
* moves little with the code, and at mid-scale the output barely steps at the swap, which keeps
* each of the 40 mismatch runs short.

.param tclamp = 1u
.param tsample = 2u
.param teoc = 3u
.param tmeasure = 8u
.param tedge = 1n
.param tclk = 78.125n
.param vbus = {0.337 + 10e3 * (17 + 512) * tclk}

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75

* drawn bias sinks, one leg a channel, the spare leg on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias0 bias1 vdda bias_sinks

* ideal bus at the code's level
vbus bus 0 {vbus}

* phases as in reset: clamp on, B in feedback, A tracking
vclamp clamp 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp + tedge} 0)
vtracka tracka 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vtrackb trackb 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})
vholda holda 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})

* channels 0 and 1 of one array, channel 2 parked on VREF
xcaps ca0t ca0b cb0t cb0b ca1t ca1b cb1t cb1b vref vref vref vref 0 holdcaps
xamu0 vdda 0 vref bus bias0 tracka trackb holda clamp ca0t ca0b cb0t cb0b out0 amu
xamu1 vdda 0 vref bus bias1 tracka trackb holda clamp ca1t ca1b cb1t cb1b out1 amu
cload0 out0 0 10p
cload1 out1 0 10p

* On the extracted slices, a reltol of 1e-4 gave the same offset to 1 uV as 1e-5 in half the time.
* A 200 ns step limit gave each of the 40 samples within 0.003 mV of the earlier 20 ns one, and the
* 3-sigma figure within 0.001 mV.
.options reltol = 1e-4 abstol = 1e-14 vntol = 1e-8 klu
.tran 1n {tmeasure + 100n} 0 200n
.csparam tmeasure = {tmeasure}

.control
run
meas tran out0_v find v(out0) at = $&tmeasure
meas tran out1_v find v(out1) at = $&tmeasure
let channel_offset_mv = 1000 * (out0_v - out1_v)
print channel_offset_mv
.endc
.end

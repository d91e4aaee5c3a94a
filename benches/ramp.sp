ramp generator transient into the bus load, sampled at every code
* The post line of this bench repeats trelease and tclk and the first sample cycle (17): change
* them there too. The run stops exactly at the code 1023 sample, so a grid that is one cycle late
* finds no waveform for its last code and fails.

.param tclk = 78.125n
.param trelease = 1u
.param tstop = {trelease + 1040 * tclk}

* supplies and references
vdda vdda 0 {vdd}
iibias vdda ibias 1u
vvrl vrl 0 0.337
vvref vref 0 0.75

* reset from the operating point until cycle 0
vrst rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)

xramp vdda 0 ibias vrl rst ramp bias ramp

* The AMU row's PMOS bias diodes, which the sink legs pull their current through, stand as a
* source 0.6 V below the supply.
vbias vdda bias 0.6

* bus load: every A capacitor tracks, every B capacitor is off the bus. panramp compile writes
* this deck to build/benches/ramp.sp with the xcaps line for its channel count, and signoff runs
* that copy.
xcaps ramp vref vref vref ramp vref vref vref ramp vref vref vref 0 holdcaps
cbus ramp 0 1p

* Tolerances far below the defaults keep integration error under 1e-4 LSB of the figure that the
* post line reads. A 50 ns step limit gives the same figure as 5 ns on the extracted cell, and
* KLU solves the extracted netlist about four times faster than the default sparse solver.
* chgtol stays at its default: at 1e-17 C the step collapsed at the reset release of the
* extracted cell at fs, -55 C.
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu
.tran 10n {tstop} 0 50n

.control
set wr_singlescale
run
wrdata ramp.txt v(ramp)
.endc
.end

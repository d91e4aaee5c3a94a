AMU supply current over one conversion frame
* The channel samples code 1023, so the update at EOC is the largest step up from the reset
* level. The bias current that BIAS sinks flows from VDDA through the AMU's bias diode, so the
* average of i(vdda) includes it. The sinks' reference current and spare legs are fed from vsinks,
* a supply of their own at the same level, to keep them out of that average.

.param tclk = 78.125n
.param vrl = 0.337
.param code = 1023
.param tframe = 2u
.param tclamp = {tframe - 1u}
.param tsample = {tframe + (17 + code) * tclk}
.param teoc = {tframe + 1042 * tclk}
.param tend = {tframe + 1280 * tclk}
.param tedge = 1n
.param tbusfall = 1u

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75
vsinks vsinks 0 {vdd}

* drawn bias sinks, one leg a channel, the spare legs on vsinks
iibias vsinks ibias 1u
xsinks 0 ibias bias vsinks vsinks bias_sinks

* ideal ramp bus: 10 mV/us from cycle 0 to EOC, then back to VRL
vbus bus 0 pwl(0 {vrl} {tframe} {vrl} {teoc} {vrl + 10e3 * (teoc - tframe)}
+ {teoc + tbusfall} {vrl})

* phases from reset: clamp released 1 us before the frame, A samples the code, swap at EOC
vclamp clamp 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp + tedge} 0)
vtracka tracka 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vtrackb trackb 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})
vholda holda 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})

* channel 0 of the array, channels 1 and 2 parked on VREF
xcaps cat cab cbt cbb vref vref vref vref vref vref vref vref 0 holdcaps
xamu vdda 0 vref bus bias tracka trackb holda clamp cat cab cbt cbb out amu
cload out 0 10p

* A 200 ns step limit gave the same current to 0.001 uA as the earlier 50 ns one at all eight corners.
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu
.tran 10n {tend + 100n} 0 200n
.csparam tframe = {tframe}
.csparam tend = {tend}

.control
run
meas tran vdda_average avg i(vdda) from = $&tframe to = $&tend
let amu_current_ua = -1e6 * vdda_average
print amu_current_ua
.endc
.end

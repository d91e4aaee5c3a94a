AMU driver timing on the drawn slice: bottom-to-top delay at the sample and the swap's gap
* The sizer measures the same edges on the schematic with an estimate of the wiring. A samples at
* 2 us and goes into feedback at 3 us, and each time is taken where the gate crosses half the
* supply. The delay must exceed 1 ns of channel skew, 3 sigma of two channels' mismatch of the
* bottom path (3% of its delay for one sigma) and 0.5 ns of margin, and must leave the ramp buffer
* four of its 15 ns time constants before the next count's sample, 78.125 ns later.

.param tclamp = 1u
.param tsample = 2u
.param teoc = 3u
.param tedge = 50p

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75
vbus bus 0 0.75

* drawn bias sinks, one leg a channel, the spare legs on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias vdda vdda bias_sinks

* phases as in reset: clamp on, B in feedback, A tracking
vclamp clamp 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp + tedge} 0)
vtracka tracka 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vtrackb trackb 0 0
vholda holda 0 pwl(0 0 {teoc} 0 {teoc + tedge} {vdd})

* channel 0 of an array, the others parked on VREF
xcaps ca0t ca0b cb0t cb0b vref vref vref vref vref vref vref vref 0 holdcaps
xdut vdda 0 vref bus bias tracka trackb holda clamp ca0t ca0b cb0t cb0b out amu
cload out 0 10p

* A 10 ns step limit gave every printed time to the last digit of the earlier 1 ns one at all
* eight corners, because the steps at each edge stay far below either limit.
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu
.tran 5p 3.05u 0 10n
.csparam tsample = {tsample}
.csparam teoc = {teoc}
.csparam half = {vdd / 2}

.control
run
let sample = tsample - 10n
let swap = teoc - 10n
meas tran t_track when v(tracka) = $&half td = $&sample fall = 1
meas tran t_bottom when v(xdut.bot_a) = $&half td = $&sample fall = 1
meas tran t_top when v(xdut.top_a) = $&half td = $&sample fall = 1
meas tran t_release when v(xdut.fb_b) = $&half td = $&swap fall = 1
meas tran t_feedback when v(xdut.fb_a) = $&half td = $&swap rise = 1
let bottom_delay_ns = (t_bottom - t_track) * 1e9
let bottom_to_top_ns = (t_top - t_bottom) * 1e9
let delay_need_ns = 1 + 3 * sqrt(2) * 0.03 * bottom_delay_ns + 0.5
let delay_over_need_ns = bottom_to_top_ns - delay_need_ns
let swap_gap_ns = (t_feedback - t_release) * 1e9
print bottom_delay_ns bottom_to_top_ns delay_need_ns delay_over_need_ns swap_gap_ns
.endc
.end

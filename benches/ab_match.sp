AMU capacitors A and B in steady state, and the first frame against later ones
* Three channels of one hold-capacitor array sample codes 0, 512 and 1023 from a still bus, four
* frames from a reset each. The first capacitor (A, or B with b_first = 1) samples in frames 1 and
* 3 and the second in frames 2 and 4, so frames 3 and 4 repeat the level that OUT already holds,
* and frame 1 follows the reset, where OUT sits at VREF.

.param b_first = 0
.param tclk = 78.125n
.param lsb = {0.8 / 1023}
.param edge = 100p
.param settle = 5u
.param treset = 5u
.param frame = {1280 * tclk}
.param code0 = 0
.param code1 = 512
.param code2 = 1023

* frame timing
.param soc1 = {treset}
.param soc2 = {soc1 + frame}
.param soc3 = {soc2 + frame}
.param soc4 = {soc3 + frame}
.param eoc1 = {soc1 + 1042 * tclk}
.param eoc2 = {soc2 + 1042 * tclk}
.param eoc3 = {soc3 + 1042 * tclk}
.param eoc4 = {soc4 + 1042 * tclk}
.param tstop = {eoc4 + settle + 100n}

* supplies and reference
vdda vdda 0 {vdd}
vvref vref 0 0.75

* drawn bias sinks, one leg a channel
iibias vdda ibias 1u
xsinks 0 ibias bias0 bias1 bias2 bias_sinks

* still bus of each channel at its code's level
vbus0 bus0 0 {0.35 + code0 * lsb}
vbus1 bus1 0 {0.35 + code1 * lsb}
vbus2 bus2 0 {0.35 + code2 * lsb}

* A takes the first capacitor's phases, or the second's with b_first = 1
.param hold_low = {b_first * vdd}
.param hold_high = {(1 - b_first) * vdd}
.param first_level = {(1 - b_first) * vdd}
.param second_level = {b_first * vdd}

* clamp, and the first capacitor in feedback after frames 1 and 3
vclamp clamp 0 pwl(0 {vdd} {soc1} {vdd} {soc1 + edge} 0)
vhold_a hold_a 0 pwl(0 {hold_low} {eoc1} {hold_low} {eoc1 + edge} {hold_high} {eoc2} {hold_high} {eoc2 + edge} {hold_low}
+ {eoc3} {hold_low} {eoc3 + edge} {hold_high} {eoc4} {hold_high} {eoc4 + edge} {hold_low})

* each channel's track phases: the first capacitor samples in frames 1 and 3 and the second in
* 2 and 4; between the instants s1, eoc1, s2, eoc2, s3, eoc3, s4 and eoc4 the first one tracks
* in the 1st, 5th and 9th interval and the second one in the 3rd and 7th
.subckt phases track_a track_b code=0
.param s1 = {soc1 + (17 + code) * tclk}
.param s2 = {soc2 + (17 + code) * tclk}
.param s3 = {soc3 + (17 + code) * tclk}
.param s4 = {soc4 + (17 + code) * tclk}
va track_a 0 pwl(0 {first_level} {s1} {first_level} {s1 + edge} 0 {eoc1} 0 {eoc1 + edge} {second_level}
+ {s2} {second_level} {s2 + edge} 0 {eoc2} 0 {eoc2 + edge} {first_level} {s3} {first_level} {s3 + edge} 0
+ {eoc3} 0 {eoc3 + edge} {second_level} {s4} {second_level} {s4 + edge} 0 {eoc4} 0 {eoc4 + edge} {first_level})
vb track_b 0 pwl(0 {second_level} {s1} {second_level} {s1 + edge} 0 {eoc1} 0 {eoc1 + edge} {first_level}
+ {s2} {first_level} {s2 + edge} 0 {eoc2} 0 {eoc2 + edge} {second_level} {s3} {second_level} {s3 + edge} 0
+ {eoc3} 0 {eoc3 + edge} {first_level} {s4} {first_level} {s4 + edge} 0 {eoc4} 0 {eoc4 + edge} {second_level})
.ends
xph0 track_a0 track_b0 phases code = {code0}
xph1 track_a1 track_b1 phases code = {code1}
xph2 track_a2 track_b2 phases code = {code2}

* three channels of one array
xcaps ca0t ca0b cb0t cb0b ca1t ca1b cb1t cb1b ca2t ca2b cb2t cb2b 0 holdcaps
xamu0 vdda 0 vref bus0 bias0 track_a0 track_b0 hold_a clamp ca0t ca0b cb0t cb0b out0 amu
xamu1 vdda 0 vref bus1 bias1 track_a1 track_b1 hold_a clamp ca1t ca1b cb1t cb1b out1 amu
xamu2 vdda 0 vref bus2 bias2 track_a2 track_b2 hold_a clamp ca2t ca2b cb2t cb2b out2 amu
cload0 out0 0 10p
cload1 out1 0 10p
cload2 out2 0 10p

* A largest step of 500 ns gave every figure within 0.001 LSB of 50 ns at tt, in half the time.
* At ff_cold_hv a 250 ns step moved the first-frame figures by up to 0.009 LSB and ab_steady_lsb
* by less than 0.003 LSB, so the figures carry about 0.01 LSB of integration error there.
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu
.tran 1n {tstop} 0 500n

.csparam lsb = {lsb}
.csparam level0 = {0.35 + code0 * lsb}
.csparam level1 = {0.35 + code1 * lsb}
.csparam level2 = {0.35 + code2 * lsb}
.csparam read1 = {eoc1 + settle}
.csparam read2 = {eoc2 + settle}
.csparam read3 = {eoc3 + settle}
.csparam read4 = {eoc4 + settle}

.control
run
set worst_steady = 0
set worst_first = 0
foreach channel 0 1 2
  * OUT's distance from the bus level in LSB, 5 us after each EOC
  let deviation = (v(out{$channel}) - level{$channel}) / lsb
  meas tran frame1_{$channel}_lsb find deviation at = $&read1
  meas tran frame2_{$channel}_lsb find deviation at = $&read2
  meas tran frame3_{$channel}_lsb find deviation at = $&read3
  meas tran frame4_{$channel}_lsb find deviation at = $&read4

  * the first capacitor against the second in steady state, and the first frame against frame 3
  let steady = frame3_{$channel}_lsb - frame4_{$channel}_lsb
  let first = frame1_{$channel}_lsb - frame3_{$channel}_lsb
  let steady_{$channel}_lsb = steady
  let first_later_{$channel}_lsb = first
  print steady_{$channel}_lsb first_later_{$channel}_lsb
  let steady_size = abs(steady)
  let first_size = abs(first)
  if steady_size > $worst_steady
    set worst_steady = $&steady_size
  end
  if first_size > $worst_first
    set worst_first = $&first_size
  end
end

let ab_steady_lsb = $worst_steady
let first_later_lsb = $worst_first
print ab_steady_lsb first_later_lsb
.endc
.end

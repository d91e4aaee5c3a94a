AMU first frame after a reset from the fully drifted state
* Both AMUs start with OUT at a rail and capacitor B in feedback charged to the full supply, the
* largest charge that drift in a long reset can leave. The one whose OUT drifted to VSS samples
* code 1023 and the other code 0, so that both ends of the span are covered.

.param tclk = 78.125n
.param lsb = {0.8 / 1023}
.param edge = 100p
.param settle = 5u
.param code_vss = 1023
.param code_vdda = 0
.param level_vss = {0.35 + code_vss * lsb}
.param level_vdda = {0.35 + code_vdda * lsb}

* The specification names no shortest reset. The clamp is held for 5 us (64 counter clocks), the
* shortest reset that this bench holds the AMU to.
.param treset = 5u

* frame timing
.param soc1 = {treset}
.param eoc1 = {soc1 + 1042 * tclk}
.param soc2 = {soc1 + 1280 * tclk}
.param eoc2 = {soc2 + 1042 * tclk}
.param sample1_vss = {soc1 + (17 + code_vss) * tclk}
.param sample2_vss = {soc2 + (17 + code_vss) * tclk}
.param sample1_vdda = {soc1 + (17 + code_vdda) * tclk}
.param sample2_vdda = {soc2 + (17 + code_vdda) * tclk}
.param tstop = {eoc2 + settle + 100n}

* supplies and references
vdda vdda 0 {vdd}
vvref vref 0 0.75
vbus_vss bus_vss 0 {level_vss}
vbus_vdda bus_vdda 0 {level_vdda}

* drawn bias sinks, one leg a channel, the spare leg on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias_vss bias_vdda vdda bias_sinks

* phases shared by both AMUs
vclamp clamp 0 pwl(0 {vdd} {soc1} {vdd} {soc1 + edge} 0)
vhold_a hold_a 0 pwl(0 0 {eoc1} 0 {eoc1 + edge} {vdd} {eoc2} {vdd} {eoc2 + edge} 0)

* phases of each AMU's own sampling instants
vtrack_a_vss track_a_vss 0 pwl(0 {vdd} {sample1_vss} {vdd} {sample1_vss + edge} 0 {eoc2} 0 {eoc2 + edge} {vdd})
vtrack_b_vss track_b_vss 0 pwl(0 0 {eoc1} 0 {eoc1 + edge} {vdd} {sample2_vss} {vdd} {sample2_vss + edge} 0)
vtrack_a_vdda track_a_vdda 0 pwl(0 {vdd} {sample1_vdda} {vdd} {sample1_vdda + edge} 0 {eoc2} 0 {eoc2 + edge} {vdd})
vtrack_b_vdda track_b_vdda 0 pwl(0 0 {eoc1} 0 {eoc1 + edge} {vdd} {sample2_vdda} {vdd} {sample2_vdda + edge} 0)

* OUT drifted to VSS
xamu_vss vdda 0 vref bus_vss bias_vss track_a_vss track_b_vss hold_a clamp
+ ca_top_vss ca_bot_vss cb_top_vss cb_bot_vss out_vss amu
xcaps_vss ca_top_vss ca_bot_vss cb_top_vss cb_bot_vss 0 0 0 0 0 0 0 0 0 holdcaps
cload_vss out_vss 0 10p
.ic v(out_vss) = 0 v(cb_top_vss) = 0 v(cb_bot_vss) = {vdd} v(xamu_vss.inn) = {vdd}

* OUT drifted to VDDA
xamu_vdda vdda 0 vref bus_vdda bias_vdda track_a_vdda track_b_vdda hold_a clamp
+ ca_top_vdda ca_bot_vdda cb_top_vdda cb_bot_vdda out_vdda amu
xcaps_vdda ca_top_vdda ca_bot_vdda cb_top_vdda cb_bot_vdda 0 0 0 0 0 0 0 0 0 holdcaps
cload_vdda out_vdda 0 10p
.ic v(out_vdda) = {vdd} v(cb_top_vdda) = {vdd} v(cb_bot_vdda) = 0 v(xamu_vdda.inn) = 0

* A 200 ns step limit gave every figure within 0.002 LSB and 0.02 mV of the earlier 50 ns one at
* all eight corners, with 38% fewer iterations. At 500 ns, first_error_vdda_lsb moved by 0.005 LSB
* at ff_cold_hv, so the limit stays at 200 ns.
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu
.tran 1n {tstop} 0 200n

.csparam lsb = {lsb}
.csparam level_vss = {level_vss}
.csparam level_vdda = {level_vdda}
.csparam treset = {treset}
.csparam first_at = {eoc1 + settle}
.csparam second_at = {eoc2 + settle}

.control
run
let halfway = treset / 2
set worst_error = 0
foreach side vss vdda
  * read the drifted state at the first time point
  let b_plates = v(cb_top_{$side}) - v(cb_bot_{$side})
  meas tran start_out_{$side} find v(out_{$side}) at = 0
  meas tran start_inn_{$side} find v(xamu_{$side}.inn) at = 0
  meas tran start_b_{$side} find b_plates at = 0

  * read OUT halfway through the reset and at the first SOC
  meas tran halfway_out_{$side} find v(out_{$side}) at = $&halfway
  meas tran clamped_out_{$side} find v(out_{$side}) at = $&treset
  meas tran clamped_inn_{$side} find v(xamu_{$side}.inn) at = $&treset

  * compare both frames 5 us after each EOC
  * meas keeps seven digits, so OUT is read as its distance from the bus level in LSB.
  let deviation = (v(out_{$side}) - level_{$side}) / lsb
  meas tran first_deviation_{$side}_lsb find deviation at = $&first_at
  meas tran second_deviation_{$side}_lsb find deviation at = $&second_at
  let error = abs(first_deviation_{$side}_lsb - second_deviation_{$side}_lsb)
  let first_error_{$side}_lsb = error
  print first_error_{$side}_lsb
  if error > $worst_error
    set worst_error = $&error
  end
end

let first_error_lsb = $worst_error
print first_error_lsb
.endc
.end

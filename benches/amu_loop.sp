AMU hold loop, double injection at capacitor A's bottom plate
* Capacitor A is in feedback and B tracks a DC bus, with the clamp open. The loop is broken
* between holdcaps CA0_BOT (ca_plate) and the AMU's CA_BOT pin (ca_pin), so the inverting-input
* switch stays inside the loop that is measured.

* supplies and references
vdda vdda 0 {vdd}
vvref vref 0 0.75
vbus bus 0 0.75

* drawn bias sinks, one leg a channel, the spare legs on VDDA
iibias vdda ibias 1u
xsinks 0 ibias bias vdda vdda bias_sinks

* phases
vtrack_a track_a 0 0
vtrack_b track_b 0 {vdd}
vhold_a hold_a 0 {vdd}
vclamp clamp 0 0

xamu vdda 0 vref bus bias track_a track_b hold_a clamp ca_top ca_pin cb_top cb_bot out amu
xcaps ca_top ca_plate cb_top cb_bot 0 0 0 0 0 0 0 0 0 holdcaps
cload out 0 10p

* loop break
vreturn ca_plate j dc 0
vprobe ca_pin j dc 0 ac 0
iprobe 0 j dc 0 ac 0

* The hold node has no DC path of its own. This inductor gives the operating point one and is
* open above a few hertz. OUT sits at VREF plus the value of vshift.
lshift out shift 1e12
vshift shift ca_plate dc 0

* The double injection is exact for a break that loads both ways: Tv = -v(return)/v(forward) from
* the voltage run, Ti = i(return)/i(forward) from the current run (both currents leaving j), and
* T = (Tv Ti - 1)/(Tv + Ti + 2). The output levels cover the sampling window of every locked
* corner (0.35 V, and 1.26 V at the low-capacitance corners).
.options klu
.control
set worst_margin = 360
set worst_ugf = 0
set least_gain = 1000
foreach level 0.35 0.75 1.26
  * set the output level
  let shift = $level - 0.75
  alter vshift dc = $&shift

  * inject a voltage
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1e9
  let tv = -v(ca_plate) / v(ca_pin)
  set voltage_plot = $curplot

  * inject a current
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1e9
  let ti = -i(vreturn) / (1 + i(vreturn))

  * combine both runs
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180 / pi * cph(t)
  meas ac crossover when t_db = 0 fall = 1 from = 1e3
  meas ac crossover_phase find t_phase at = crossover
  meas ac low_gain find t_db at = 10
  let margin = 180 + crossover_phase
  echo "output $level V: phase margin $&margin deg at $&crossover Hz, loop gain $&low_gain dB at 10 Hz"

  * keep the worst level
  if margin < $worst_margin
    set worst_margin = $&margin
    set worst_ugf = $&crossover
  end
  if low_gain < $least_gain
    set least_gain = $&low_gain
  end
end

let phase_margin_deg = $worst_margin
let ugf_hz = $worst_ugf
let gain_db = $least_gain
print phase_margin_deg ugf_hz gain_db
.endc
.end

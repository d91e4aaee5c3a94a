linearity: the ramp generator into the row of AMU slices and the hold-capacitor array
* Every channel samples one code a frame, A in the odd frames and B in the even ones. Frames 1
* and 2 take the codes c1 of each channel, frames 3 and 4 c2, frames 5 and 6 c3. Channels
* 0 and 1 sample neighbouring codes in frames 1, 2, 5 and 6, and channels 1 and 2 in frames 3 and
* 4. Channel 1 samples earlier than the others by the sequencer's skew limit, so in frames 1, 2, 5
* and 6 the kick of channel 0's top switch has the least time to settle before channel 1's sample
* (design review R3).
* The bench runs six frames. Frames 7 and 8 sample the codes c4, and frames 9 and 10 c5, between
* those of the first six, and run only with frames = 10 (make linearity-check).
* The post line repeats tclk, tq, skew, treset and the codes: change them there too.

.param frames = 6
.param tclk = 78.125n
* sequencer clock edge to phase pin, the latest falling track edge at ss_n40C_1v60 (make check-sta)
.param tq = 2.15n
.param skew = 1n
* OpenSTA gives 90 to 290 ps of transition at the phase pins over the kit's slow and fast corners
.param edge = 200p
.param settle = 5u
.param treset = 5u
.param frame = {1280 * tclk}

* frame starts, swaps and the instants at which each output is read
.param soc1 = {treset}
.param soc2 = {soc1 + frame}
.param soc3 = {soc2 + frame}
.param soc4 = {soc3 + frame}
.param soc5 = {soc4 + frame}
.param soc6 = {soc5 + frame}
.param soc7 = {soc6 + frame}
.param soc8 = {soc7 + frame}
.param soc9 = {soc8 + frame}
.param soc10 = {soc9 + frame}
.param eoc1 = {soc1 + 1042 * tclk + tq}
.param eoc2 = {soc2 + 1042 * tclk + tq}
.param eoc3 = {soc3 + 1042 * tclk + tq}
.param eoc4 = {soc4 + 1042 * tclk + tq}
.param eoc5 = {soc5 + 1042 * tclk + tq}
.param eoc6 = {soc6 + 1042 * tclk + tq}
.param eoc7 = {soc7 + 1042 * tclk + tq}
.param eoc8 = {soc8 + 1042 * tclk + tq}
.param eoc9 = {soc9 + 1042 * tclk + tq}
.param eoc10 = {soc10 + 1042 * tclk + tq}
.param last = {frames}
.param tstop = {soc1 + (last - 1) * frame + 1042 * tclk + tq + settle + 100n}

* supplies and references
vdda vdda 0 {vdd}
iibias vdda ibias 1u
vvrl vrl 0 0.337
vvref vref 0 0.75

* ramp reset, released at every SOC and asserted at every EOC
vrst rst 0 pwl(0 {vdd} {soc1 + tq} {vdd} {soc1 + tq + edge} 0 {eoc1} 0 {eoc1 + edge} {vdd}
+ {soc2 + tq} {vdd} {soc2 + tq + edge} 0 {eoc2} 0 {eoc2 + edge} {vdd}
+ {soc3 + tq} {vdd} {soc3 + tq + edge} 0 {eoc3} 0 {eoc3 + edge} {vdd}
+ {soc4 + tq} {vdd} {soc4 + tq + edge} 0 {eoc4} 0 {eoc4 + edge} {vdd}
+ {soc5 + tq} {vdd} {soc5 + tq + edge} 0 {eoc5} 0 {eoc5 + edge} {vdd}
+ {soc6 + tq} {vdd} {soc6 + tq + edge} 0 {eoc6} 0 {eoc6 + edge} {vdd}
+ {soc7 + tq} {vdd} {soc7 + tq + edge} 0 {eoc7} 0 {eoc7 + edge} {vdd}
+ {soc8 + tq} {vdd} {soc8 + tq + edge} 0 {eoc8} 0 {eoc8 + edge} {vdd}
+ {soc9 + tq} {vdd} {soc9 + tq + edge} 0 {eoc9} 0 {eoc9 + edge} {vdd}
+ {soc10 + tq} {vdd} {soc10 + tq + edge} 0 {eoc10} 0 {eoc10 + edge} {vdd})

* clamp released at the first SOC, and A in feedback after every odd frame
vclamp clamp 0 pwl(0 {vdd} {soc1 + tq} {vdd} {soc1 + tq + edge} 0)
vhold_a hold_a 0 pwl(0 0 {eoc1} 0 {eoc1 + edge} {vdd} {eoc2} {vdd} {eoc2 + edge} 0
+ {eoc3} 0 {eoc3 + edge} {vdd} {eoc4} {vdd} {eoc4 + edge} 0
+ {eoc5} 0 {eoc5 + edge} {vdd} {eoc6} {vdd} {eoc6 + edge} 0
+ {eoc7} 0 {eoc7 + edge} {vdd} {eoc8} {vdd} {eoc8 + edge} 0
+ {eoc9} 0 {eoc9 + edge} {vdd} {eoc10} {vdd} {eoc10 + edge} 0)

* one channel's track phases: the falling edge samples, and a capacitor tracks again from the EOC
* that takes it out of feedback
.subckt phases track_a track_b c1=0 c2=0 c3=0 c4=0 c5=0 late=0
.param s1 = {soc1 + (17 + c1) * tclk + tq - late}
.param s2 = {soc2 + (17 + c1) * tclk + tq - late}
.param s3 = {soc3 + (17 + c2) * tclk + tq - late}
.param s4 = {soc4 + (17 + c2) * tclk + tq - late}
.param s5 = {soc5 + (17 + c3) * tclk + tq - late}
.param s6 = {soc6 + (17 + c3) * tclk + tq - late}
.param s7 = {soc7 + (17 + c4) * tclk + tq - late}
.param s8 = {soc8 + (17 + c4) * tclk + tq - late}
.param s9 = {soc9 + (17 + c5) * tclk + tq - late}
.param s10 = {soc10 + (17 + c5) * tclk + tq - late}
va track_a 0 pwl(0 {vdd} {s1} {vdd} {s1 + edge} 0 {eoc2} 0 {eoc2 + edge} {vdd}
+ {s3} {vdd} {s3 + edge} 0 {eoc4} 0 {eoc4 + edge} {vdd} {s5} {vdd} {s5 + edge} 0 {eoc6} 0 {eoc6 + edge} {vdd}
+ {s7} {vdd} {s7 + edge} 0 {eoc8} 0 {eoc8 + edge} {vdd} {s9} {vdd} {s9 + edge} 0 {eoc10} 0 {eoc10 + edge} {vdd})
vb track_b 0 pwl(0 0 {eoc1} 0 {eoc1 + edge} {vdd} {s2} {vdd} {s2 + edge} 0
+ {eoc3} 0 {eoc3 + edge} {vdd} {s4} {vdd} {s4 + edge} 0 {eoc5} 0 {eoc5 + edge} {vdd} {s6} {vdd} {s6 + edge} 0
+ {eoc7} 0 {eoc7 + edge} {vdd} {s8} {vdd} {s8 + edge} 0 {eoc9} 0 {eoc9 + edge} {vdd} {s10} {vdd} {s10 + edge} 0)
.ends
xph0 track_a0 track_b0 phases c1 = 0 c2 = 256 c3 = 767 c4 = 128 c5 = 896
xph1 track_a1 track_b1 phases c1 = 1 c2 = 511 c3 = 768 c4 = 383 c5 = 1000 late = {skew}
xph2 track_a2 track_b2 phases c1 = 255 c2 = 512 c3 = 1023 c4 = 640 c5 = 200

* the ramp generator sinks the row's bias line, as in the top
xramp vdda 0 ibias vrl rst bus bias ramp
xrow vdda 0 vref bus bias
+ track_a0 track_b0 hold_a clamp ca0t ca0b cb0t cb0b out0
+ track_a1 track_b1 hold_a clamp ca1t ca1b cb1t cb1b out1
+ track_a2 track_b2 hold_a clamp ca2t ca2b cb2t cb2b out2 amu_array
xcaps ca0t ca0b cb0t cb0b ca1t ca1b cb1t cb1b ca2t ca2b cb2t cb2b 0 holdcaps
cload0 out0 0 10p
cload1 out1 0 10p
cload2 out2 0 10p

* With the trapezoidal rule the step collapsed at a sample or a swap at one corner or another
* (ff_hot_hv with 100 ps edges, ss_hot_lv with 200 ps), and with gear it held at every corner.
* A truncation tolerance of 20 takes about a quarter less time than the default of 7 (289 s
* against 396 s at tt on one core). Against a tolerance of 1 it makes the kick, and the DNL peak
* that sits on it, up to 0.09 LSB larger (sf_hot_hv), and moves INL by at most 0.02 LSB; the
* 500 ns step limit changes nothing (the linearity document, section The bench).
.options reltol = 1e-5 abstol = 1e-14 vntol = 1e-8 klu method = gear trtol = 20
.tran 1n {tstop} 0 500n

.control
set wr_singlescale
* ten digits of time, as signoff sets them, can print two time points alike
set numdgt = 15
run
wrdata linearity.txt v(bus) v(out0) v(out1) v(out2)
.endc
.end

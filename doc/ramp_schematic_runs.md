# Ramp bench on the schematic

The ramp bench (benches/ramp.sp, bench `ramp` of signoff/dac10.toml) releases the ramp generator at cycle 0 of a conversion frame into the load that the bus carries in the top, and reads the buffered ramp at the sampling instant of every code. Its post line fits the least-squares line to those 1024 samples and reports ramp.deviation_lsb, the figure of the row ramp_deviation (0.25 LSB at most).

## Testbench

| Item | Setting |
|---|---|
| VDDA | the corner's supply, {vdd} |
| IBIAS | 1 uA from VDDA into the pin |
| VRL | 0.337 V |
| VREF | 0.75 V |
| Bus load | cell holdcaps with every A capacitor's top plate on the bus and its bottom plate on VREF, every B capacitor with both plates on VREF, and 1 pF of routing |
| RAMP_RST | high from the operating point until the release at 1 us (cycle 0), then low after a 100 ps edge |
| Clock | 78.125 ns (12.8 MHz) |
| Samples | cycle 17 + c for codes c = 0 to 1023; the run stops at the last sample, cycle 1040 |
| Transient | reltol 1e-5, abstol 1e-14 A, vntol 1e-8 V, chgtol 1e-17 C, 2 ns step limit |

The deck writes time and v(RAMP) to ramp.txt in its run folder, and the post line reads it there:

    target/release/panramp ramp-line "$SIGNOFF_DIR/ramp.txt" --release 1e-6 --period 78.125e-9 --first-cycle 17 --codes 1024

| Figure | Meaning |
|---|---|
| ramp.deviation_lsb | largest distance of a sample from the line, in LSB of the corner's own span over 1023 codes |
| ramp.span_v | sample of code 1023 minus sample of code 0 |
| ramp.code0_v | sample of code 0 |
| ramp.slope_mv_per_us | slope of the fitted line |

The release time, the clock period and the first sample cycle appear both in the deck and in the post line, so you must change them in both places together.

## Results

The table was made with `signoff sim signoff/dac10.toml ramp --schematic --corner NAME -j 1 --out build/signoff/ramp-NAME`, one run for each corner, three side by side, from the committed sizes.toml. The last three columns are the sizer's figures in sizes.toml (source_deviation and buffer_residual) and their sum.

| Corner | deviation_lsb | span_v (V) | code0_v (V) | slope (mV/us) | Source (LSB) | Buffer (LSB) | Sum (LSB) | Bench minus sum (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.064 | 0.7998 | 0.3507 | 10.007 | 0.064 | 0.002 | 0.065 | -0.001 |
| ss_cold_lv | 0.179 | 0.9035 | 0.3516 | 11.305 | 0.143 | 0.031 | 0.174 | +0.005 |
| ss_hot_lv | 0.153 | 0.9050 | 0.3527 | 11.324 | 0.130 | 0.012 | 0.142 | +0.011 |
| ff_hot_lv | 0.028 | 0.7137 | 0.3504 | 8.931 | 0.049 | 0.028 | 0.077 | -0.049 |
| ff_hot_hv | 0.012 | 0.7142 | 0.3508 | 8.936 | 0.039 | 0.034 | 0.073 | -0.062 |
| ff_cold_hv | 0.082 | 0.7126 | 0.3492 | 8.917 | 0.083 | 0.003 | 0.086 | -0.004 |
| sf_hot_hv | 0.037 | 0.7988 | 0.3513 | 9.994 | 0.048 | 0.012 | 0.059 | -0.023 |
| fs_cold_lv | 0.131 | 0.8011 | 0.3501 | 10.023 | 0.101 | 0.019 | 0.121 | +0.010 |

Every corner meets the row, with 0.179 LSB at ss_cold_lv as the worst. At tt the fitted slope is 10.007 mV/us, within 0.1% of I_R / C_R = 0.40 uA / 40 pF = 10.0 mV/us. At the other corners the slope follows C_R: 11.3 mV/us for the 35.3 pF of the low-capacitance corners and 8.9 mV/us for 45.0 pF.

One run took 6.2 s of wall time alone (`/usr/bin/time -f "wall %e s" signoff sim signoff/dac10.toml ramp --schematic --corner tt`), and 5.4 to 5.9 s with three runs side by side.

## Residual against the allotments

At every corner the residual is a bow, below the line at both ends and above it in the middle. A parabola fitted through codes 0 to 700 leaves less than 0.008 LSB at the first 16 codes at every corner, so the reset release has settled by code 0. The MIM model of the kit is a linear capacitor, so the hold capacitors do not bend the ramp in this netlist.

The sum of the two allotment figures is exact when the source and the buffer bow the same way. At ss_cold_lv, ss_hot_lv and fs_cold_lv both bow downwards at the ends, and the bench lies 0.005 to 0.011 LSB above the sum. At the ff and sf corners the buffer's DC transfer bows the other way and cancels part of the source's bow, which puts the bench 0.02 to 0.06 LSB under the sum there.

The excess at the three corners was split by also writing the ramp capacitor's node (xramp.ramp_node) and the source's current from the same run deck:

| Corner | Ramp node (LSB) | Source figure (LSB) | Bus minus node (LSB) | Buffer figure (LSB) | Change of tracking lag (LSB) |
|---|---|---|---|---|---|
| ss_cold_lv | 0.146 | 0.143 | 0.033 | 0.031 | 0.001 |
| ss_hot_lv | 0.134 | 0.130 | 0.019 | 0.012 | 0.006 |
| fs_cold_lv | 0.110 | 0.101 | 0.021 | 0.019 | 0.001 |

The ramp node lies 0.003 to 0.009 LSB above the source figure because the sizer's candidates run with ideal 1 uA bias sinks and without the buffer's input gate and the reset switch's drain on the node. At fs_cold_lv the source's own current, integrated onto C_R, gives 0.104 LSB with the real NMOS bias legs, and the node 0.110 LSB.

The buffer lags its DC transfer by 0.06 to 0.11 mV at every corner. A constant lag is an offset and does not enter the deviation. At ss_hot_lv the lag grows by 0.011 mV over the top quarter of the window, where the output stage loses gain: the output conductance of MOUT triples between the bottom and the top of the ramp as its VSD shrinks to 0.34 V, while the gm of MOUT and of the input pair stay within 4%. That adds 0.006 LSB to the DC residual. At ss_hot_lv the ramp ends 0.12 LSB below the parabola of its lower part, from the source's cascode and this lag together.

## Sizer model

The sizer used to integrate each candidate's DC I(V) onto a constant C_R. Near the top of the window at ss_hot_lv the source's cascode approaches triode, its source node follows the output, and the charge of that node adds to C_R. For the source that the sizer had chosen (source and cascode at L = 8 um, 0.2 V VSD), the small-signal output capacitance at ss_hot_lv rose from 6 fF at 0.35 V to 89 fF at 1.25 V. A DC sweep cannot see this, and the bench gave 0.172 LSB at ss_hot_lv against an allotment sum of 0.054 LSB.

The sizer now releases each candidate from VRL onto its corner's C_R in a transient, samples it at every code on the bench's grid, and fits the same line (`linearity::fit`). For the earlier source the two models and the bench compare as follows:

| Corner | DC model (LSB) | Transient model (LSB) | Bench with buffer (LSB) |
|---|---|---|---|
| tt | 0.033 | 0.034 | 0.035 |
| ss_cold_lv | 0.073 | 0.083 | 0.119 |
| ss_hot_lv | 0.042 | 0.150 | 0.172 |
| ff_hot_lv | 0.022 | 0.030 | 0.009 |
| ff_hot_hv | 0.019 | 0.020 | 0.014 |
| ff_cold_hv | 0.045 | 0.045 | 0.046 |
| sf_hot_hv | 0.024 | 0.025 | 0.015 |
| fs_cold_lv | 0.052 | 0.057 | 0.088 |

Under the transient model the sizer chooses a source of L = 16 um with a cascode of L = 4 um at 0.2 V VSD, whose worst corner is 0.143 LSB (ss_cold_lv), over the earlier one at 0.150 LSB (ss_hot_lv). No candidate of the 18 stays under two thirds of the 0.15 LSB allotment, so the sizer takes the one with the lowest worst corner, and little of the allotment is left for extraction.

## Integration accuracy

The run decks that signoff wrote at three corners were run again in ngspice with reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V, chgtol 1e-18 C and a 0.5 ns step limit, and read with the same post line.

| Corner | Bench options (LSB) | Tightened (LSB) | Change (LSB) | Largest change of a sample (LSB) |
|---|---|---|---|---|
| tt | 0.064277 | 0.064276 | -5e-7 | 2e-6 |
| ss_cold_lv | 0.178832 | 0.178832 | 3e-9 | 8e-6 |
| ss_hot_lv | 0.152629 | 0.152631 | 2e-6 | 7e-6 |

The figure moves by far less than 0.005 LSB. Because the ramp is nearly linear and the trapezoidal rule integrates a linear ramp exactly, even ngspice's default tolerances with a 78 ns step change it by only 4e-5 LSB at ss_cold_lv.

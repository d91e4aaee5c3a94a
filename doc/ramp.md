# Ramp generator

The ramp generator charges a 40 pF MIM capacitor from a cascoded PMOS source of 0.40 uA and drives the shared ramp bus through a two-stage buffer with a native input pair. The sizer (`panramp size spec/dac10.toml`) chooses every device and writes sizes.toml. `panramp compile` draws the cell from those sizes and writes build/gds/ramp.gds, build/lef/ramp.lef and the schematic build/spice/ramp.spice. The README lists the sizing and the sizer's own checks.

## Layout

The cell is built of rows of fingers. Every row has a tap strip at its bottom, a channel of met2 tracks for the source and drain nets, the fingers, their gate contacts and a channel of met2 tracks for the gate nets. Fingers that share a net share a diffusion, and the diffusion is broken where they do not. Each source or drain column rises on met1 to its track, and each gate to its own. A column of met1 trunks on the left joins each net's tracks across the rows. A row whose diffusion reaches farther than 13 um from its tap gets a second tap strip above its gate channel, so every diffusion stays within the 15 um of Magic's latch-up rules LU.2 and LU.3.

| Row | Devices | Order of the fingers |
|---|---|---|
| source_b, source_a | MP0 and MSRC, L = 8 um, half of each in each row | AABABAA in each row, dummies at both ends |
| cascodes, cascodes_b | M5 and M6 in wells on foldp and foldn in the first row; MP0C and MCAS in wells on p0c and nsrc, L = 8 um, half of each in each row | M5 and M6 side by side, then MP0C, MCAS, MP0C, each in its own well, dummies at the outer ends |
| fold | MPB, M3 and M4 in pairs that share a drain, MPNS, L = 2 um | M3 and M4 as ABAB...AB BA...BA, a common centroid |
| output_p | MOUT, MPC2, MPCB | |
| bias | MB0 to MB4 with their cascodes, the sink legs MLEG0 to MLEG2 with their cascodes, MTAIL, L = 2 um | stacks share their middle node, the sink legs follow MB1 and MB1C in pairs that share a source or a drain, dummies at both ends |
| native | M1 and M2, nfet_03v3_nvt in hvi, L = 0.8 um | dummy, M1, shared tail, M2, dummy; the dummies sit on diffusions of their own, because a native device with its gate on VSS conducts |
| resistor_rz | RZ, res_high_po 0.69 by 12.94 um | |
| output | MSINK, MNS, MRST, then M7 and M8, then M9 and M10 | M7 and M8 as ABBA, M9 and M10 as ABABBA, each pair between dummies |

Matched pairs are in the same row, with the same finger width, length and orientation of their current. The cascodes of the source and of its reference sit in wells on their own sources, so they cannot share a diffusion. In each of their two rows the source's cascode takes the middle well between two parts of the reference's. M9 and M10 have three fingers each, for which no one-row order has a common centroid, so they are interdigitated.

A p+ tap ring on VSS encloses the whole cell and is tied where the VSS trunk crosses its bottom and top sides. An n+ tap ring on VDDA, in its own nwell, encloses the PMOS rows and is tied to the lowest VDDA track that crosses its left side. Wells of neighbouring rows on the same net are joined.

The ramp capacitor lies over the rows. Its 40 units of 21.69 um stand on one met3 plate on VSS, which also shields the rows from the top plate. The Miller capacitor (27.24 um, bottom plate on RAMP) takes the left slots of the last, partial row of units. Every plate reaches its trunk through a tab and a via stack at a height where no track crosses the trunk column.

| Port | Edge | Layer |
|---|---|---|
| VDDA, VSS, IBIAS, VRL, RAMP_RST | left, top corner | met2 |
| RAMP | right, top corner | met2 |
| BIAS | right, centre 880 nm below the centre of RAMP | met2 |

The right edge faces the AMU slices and carries RAMP and BIAS. Every pin is 1 um long. RAMP and BIAS are 400 nm tall, and BIAS lies at (221.23, 191.83) to (222.23, 192.23) um in a cell of 222.23 by 195.795 um. The 880 nm between the two pins equal the spacing of the BIAS and BUS pins of amu_array. BIAS has the last trunk of the column, so its track to the right edge passes no other port's via.

![ramp generator](ramp.png)

![ramp generator without the MIM plates](ramp_rows.png)

`make plots` draws both pictures from build/gds/ramp.gds. The second hides met3, met4, their vias and capm.

Figures from `signoff run signoff/dac10.toml --only drc,lvs,pex,lef` on this machine, after `make`:

| Figure | Value |
|---|---|
| Outline | 222.2 by 195.8 um |
| Area | 43,512 um2 (ramp.area_um2) |
| Extracted wiring capacitance | 4,830 fF, of which 1,863 fF lies on the ramp node, 1,778 fF of it to VSS |
| DRC (KLayout deck and Magic full rules), LVS, pex, lef | pass |

The area is more than two thirds of the 60,000 um2 that the stretch row area allows for the whole 3-channel DAC. The ramp capacitor alone needs about 19,000 um2 of plate. The source's cascodes have fingers of 8 um length, and they take two rows, because in one row they made the cell 370.8 um wide (65,595 um2). The earlier source, with 4 um cascodes, gave 180.8 by 183.3 um (33,141 um2).

`panramp check-layout build/gds/ramp.gds --ring p:VSS --ring n:VDDA` checks both rings: each must be closed, carry its implant (and the n ring its nwell), reach a label of its own net and no other, and enclose every shape it must.

## Bias sinks

Every AMU slice hangs its PMOS bias diode on the row's shared BIAS line, and each slice needs 1 uA sunk from it. The ramp generator sinks that current through one leg for each channel of `--channels`, drawn in the bias row beside MB1. Each leg is a copy of MB1 with its gate on nbias under a copy of the cascode MB1C with its gate on IBIAS (MLEG*k* and MLEG*k*C, middle node nleg*k*), so it mirrors IBIAS from the diodes MB0 and MB0C at the same drain-source voltage. The legs' drains join at BIAS.

A leg carries 99% of its current once BIAS is above 0.37 to 0.53 V (ff at 125 C to ss at -55 C, kit models on the schematic). The AMU's diode holds BIAS 0.27 to 0.75 V below VDDA over the same corners, so BIAS stays above 0.85 V on a 1.6 V supply. The ramp bench, the sizer's decks and the prediction check hold BIAS 0.6 V below VDDA with an ideal source.

## Extracted ramp node

Magic extracts wiring capacitance between the met4 top plates and the met3 bottom plate of every MIM unit, beside the MIM device itself. The extraction rules count the overlap of met4 over met3 (84.03 aF/um2) and the fringe of the met4 edge (70.52 aF/um), although the capm lies between the plates. For a unit of about 1 pF that adds 4.8%, and without it the extracted ramp spanned 0.764 V at tt instead of 0.800 V.

The MIM generator states this capacitance for each unit (`mim::unit_parasitic`), and the sizer counts it, both in the ramp capacitance of its candidate runs and in the hold capacitors of the bus load. The 40 units are therefore 21.69 um wide, where 22.21 um gave 40 pF of device alone. `make check-mim` compares the stated figure with signoff's extraction:

| Cell | Plates | Units | Stated | Extracted | Difference |
|---|---|---|---|---|---|
| ramp | ramp_node to VSS | 40 of 21.69 um | 1,826 fF | 1,778 fF | -2.6% |
| holdcaps | CA0_TOP to CA0_BOT | 4 of 15.66 um | 100.1 fF | 94.8 fF | -5.3% |

The check allows 10% either way. The extracted ramp spans 0.7988 V at tt, 0.2% under the 0.800 V of the specification's window from 0.35 to 1.15 V (`signoff sim signoff/dac10.toml ramp -j 2`, with the sink legs drawn).

## Ramp bench

benches/ramp.sp releases the ramp generator at cycle 0 of a conversion frame into the load that the bus carries in the top, and reads the buffered ramp at the sampling instant of every code. Its post line fits the least-squares line to those 1024 samples and prints the figures that signoff reads.

The committed deck carries the bus load of three channels. `panramp compile` writes build/benches/ramp.sp, the same deck with the xcaps line for its `--channels`, and signoff runs that copy. The line follows the port order of holdcaps (CA0_TOP, CA0_BOT, CB0_TOP, CB0_BOT, then the next channel, VSS last), so N channels give 4N + 1 nets.

| Item | Setting |
|---|---|
| VDDA | the corner's supply, {vdd} |
| IBIAS | 1 uA from VDDA into the pin |
| BIAS | an ideal source 0.6 V below VDDA, in place of the AMU row's bias diodes |
| VRL | 0.337 V |
| VREF | 0.75 V |
| Bus load | cell holdcaps with every A capacitor's top plate on the bus and its bottom plate on VREF, every B capacitor with both plates on VREF, and 1 pF of routing |
| RAMP_RST | high from the operating point until the release at 1 us (cycle 0), then low after a 100 ps edge |
| Clock | 78.125 ns (12.8 MHz) |
| Samples | cycle 17 + c for codes c = 0 to 1023; the run stops at the last sample, cycle 1040 |
| Transient | reltol 1e-5, abstol 1e-14 A, vntol 1e-8 V, 50 ns step limit, KLU |

The deck writes time and v(RAMP) to ramp.txt in its run folder, and the post line reads it there:

    target/release/panramp ramp-line "$SIGNOFF_DIR/ramp.txt" --release 1e-6 --period 78.125e-9 --first-cycle 17 --codes 1024

| Figure | Meaning |
|---|---|
| ramp.deviation_lsb | largest distance of a sample from the line, in LSB of the corner's own span over 1023 codes |
| ramp.span_v | sample of code 1023 minus sample of code 0 |
| ramp.code0_v | sample of code 0 |
| ramp.slope_mv_per_us | slope of the fitted line |

The release time, the clock period and the first sample cycle appear both in the deck and in the post line, so you must change them in both places together.

## Results at the locked corners

The sizer first checked the buffer with the typical resistor and MIM models at every corner, because the kit's library sections load those. With each corner's own passives, the buffer's phase margin at ss_hot_lv fell to 49 degrees, under the sizer's 50. The nulling resistor is now 1.2 times the one that puts the zero on the output pole (RZ 0.69 by 12.94 um, 6.6 kOhm, against 10.6 um before), which gives 53 degrees there and a closed-loop time constant of 12.3 ns at worst. No other device changed, the cell keeps its outline, and the extracted figures below moved by 2e-4 LSB at most (ff_cold_hv, 0.08527 to 0.08506 LSB) against those of the earlier resistor.

The schematic figures are from `signoff sim signoff/dac10.toml ramp --schematic -j 2 --out build/ramp-schematic` and the extracted ones from `signoff sim signoff/dac10.toml ramp -j 2 --out build/sim-ramp`, both with the sink legs and both on this machine with the committed sizes.toml of this source (L = 8 um under a cascode of L = 8 um at 0.175 V VSD). Source and buffer are the sizer's figures in sizes.toml (source_deviation and buffer_residual), and the sum is the sizer's allotment figure for the row. Deviations are in LSB.

| Corner | Source | Buffer | Sum | Schematic | Extracted | Extracted minus sum | Extracted span (V) | Extracted slope (mV/us) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.054 | 0.002 | 0.055 | 0.058 | 0.069 | +0.014 | 0.7988 | 9.995 |
| ss_cold_lv | 0.117 | 0.031 | 0.148 | 0.176 | 0.164 | +0.016 | 0.8983 | 11.240 |
| ss_hot_lv | 0.115 | 0.012 | 0.126 | 0.274 | 0.167 | +0.041 | 0.8994 | 11.254 |
| ff_hot_lv | 0.043 | 0.030 | 0.072 | 0.027 | 0.037 | -0.035 | 0.7152 | 8.949 |
| ff_hot_hv | 0.034 | 0.036 | 0.070 | 0.007 | 0.026 | -0.044 | 0.7156 | 8.954 |
| ff_cold_hv | 0.072 | 0.003 | 0.075 | 0.076 | 0.088 | +0.012 | 0.7142 | 8.937 |
| sf_hot_hv | 0.040 | 0.012 | 0.052 | 0.031 | 0.052 | +0.000 | 0.7992 | 9.999 |
| fs_cold_lv | 0.087 | 0.019 | 0.107 | 0.124 | 0.135 | +0.028 | 0.7982 | 9.987 |

The row ramp_deviation (0.25 LSB at most) holds on the extracted netlist at every corner, with 0.167 LSB at ss_hot_lv as the worst. Against the cell of commit d6421f7, which had no sink legs, the extracted deviation rose by 0.0005 to 0.0012 LSB at every corner (0.1667 to 0.1672 LSB at ss_hot_lv, 0.0243 to 0.0255 LSB at ff_hot_hv), and the span and slope moved by 0.03% at most. The schematic misses the row at ss_hot_lv with 0.274 LSB. It lacks the wiring capacitance of the ramp node, so its ramp is 5% faster and reaches 1.30 V at that corner, where the source's cascode nears triode. The sizer's candidate runs count that capacitance, as the extraction does, and the row is held on the extracted cell.

The extracted figure exceeds the sum of the allotments by up to 0.041 LSB (ss_hot_lv). The sum is 0.148 LSB at most, and the worst extracted corner leaves 0.083 LSB to the row.

At tt the fitted slope of the extracted cell is 9.995 mV/us, within 0.1% of the 0.40 uA of I_R over the 40.0 pF of C_R with its wiring.

The tables below, down to the integration accuracy, were made with the earlier source of L = 16 um under a cascode of L = 4 um at 0.2 V VSD, before the sizer counted the wiring capacitance, and were not made again.

### Residual against the allotments on the schematic

The sum of the two allotment figures is exact when the source and the buffer bow the same way. At ss_cold_lv, ss_hot_lv and fs_cold_lv both bow downwards at the ends, and the schematic lies 0.005 to 0.011 LSB above the sum. At the ff and sf corners the buffer's DC transfer bows the other way and cancels part of the source's bow, which puts the bench 0.02 to 0.06 LSB under the sum there. A parabola fitted through codes 0 to 700 leaves less than 0.008 LSB at the first 16 codes at every corner, so the reset release has settled by code 0. The MIM model of the kit is a linear capacitor, so the hold capacitors do not bend the ramp.

The excess at the three corners was split by also writing the ramp capacitor's node (xramp.ramp_node) and the source's current from the same run deck:

| Corner | Ramp node (LSB) | Source figure (LSB) | Bus minus node (LSB) | Buffer figure (LSB) | Change of tracking lag (LSB) |
|---|---|---|---|---|---|
| ss_cold_lv | 0.146 | 0.143 | 0.033 | 0.031 | 0.001 |
| ss_hot_lv | 0.134 | 0.130 | 0.019 | 0.012 | 0.006 |
| fs_cold_lv | 0.110 | 0.101 | 0.021 | 0.019 | 0.001 |

The ramp node lies 0.003 to 0.009 LSB above the source figure because the sizer's candidates run with ideal 1 uA bias sinks and without the buffer's input gate and the reset switch's drain on the node. At fs_cold_lv the source's own current, integrated onto C_R, gives 0.104 LSB with the real NMOS bias legs, and the node 0.110 LSB.

The buffer lags its DC transfer by 0.06 to 0.11 mV at every corner. A constant lag is an offset and does not enter the deviation. At ss_hot_lv the lag grows by 0.011 mV over the top quarter of the window, where the output stage loses gain: the output conductance of MOUT triples between the bottom and the top of the ramp as its VSD shrinks to 0.34 V, while the gm of MOUT and of the input pair stay within 4%. That adds 0.006 LSB to the DC residual.

### Sizer model

The sizer used to integrate each candidate's DC I(V) onto a constant C_R. Near the top of the window at ss_hot_lv the source's cascode approaches triode, its source node follows the output, and the charge of that node adds to C_R. For the source that the sizer had chosen before (source and cascode at L = 8 um, 0.2 V VSD), the small-signal output capacitance at ss_hot_lv rose from 6 fF at 0.35 V to 89 fF at 1.25 V. A DC sweep cannot see this, and the bench gave 0.172 LSB at ss_hot_lv against an allotment sum of 0.054 LSB.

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

With perimeters written all round each diffusion, as for the AMU, and with the wiring capacitance counted, the sizer chooses a source of L = 8 um with a cascode of L = 8 um at 0.175 V VSD, whose worst corner is 0.117 LSB (ss_cold_lv). No candidate of the 18 stays under two thirds of the 0.15 LSB allotment, so the sizer takes the smallest of those within 0.01 LSB of the lowest worst corner. The same source at L = 16 um gave the same figure to 0.001 LSB with 45% more gate area. Under the earlier perimeters, which left the gate edges out, the sizer had chosen L = 16 um with a cascode of L = 4 um at 0.2 V VSD (0.143 LSB).

### Integration accuracy

The run decks that signoff wrote at three corners, with the bench's earlier options (chgtol 1e-17 C and a 2 ns step limit, no KLU), were run again in ngspice with reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V, chgtol 1e-18 C and a 0.5 ns step limit, and read with the same post line.

| Corner | Bench options (LSB) | Tightened (LSB) | Change (LSB) | Largest change of a sample (LSB) |
|---|---|---|---|---|
| tt | 0.064277 | 0.064276 | -5e-7 | 2e-6 |
| ss_cold_lv | 0.178832 | 0.178832 | 3e-9 | 8e-6 |
| ss_hot_lv | 0.152629 | 0.152631 | 2e-6 | 7e-6 |

The schematic figures of the table above, made with the present options, agree with these to 2e-5 LSB. On the extracted cell at tt, with the sizes of the earlier source, a 50 ns and a 5 ns step limit gave the same figure to 1e-4 LSB. chgtol stays at its default because at 1e-17 C the step collapsed at the reset release of the extracted cell at fs_cold_lv, and the run did not end.

An extracted run took 16 s of one core at tt, and `signoff run signoff/dac10.toml --only spec` ran all eight corners in 28 s of wall time on this 8-core machine.

## Fault

tests/faults/ramp_cascode_short.patch shorts the source cascode MCAS from drain to source in the schematic and the layout alike, so LVS still matches. signoff plants it, rebuilds with `make layouts` and requires the row ramp_deviation to fail. In `signoff run signoff/dac10.toml --only faults` the row failed at every corner, from 0.346 LSB to 2.194 LSB (ss_cold_lv).

## Corners outside CI

`make crossings` runs the bench on the extracted cells at the 40 crossings of process (tt, ss, ff, sf, fs), VDDA (1.6 and 1.95 V), temperature (-55 and 125 C) and passives (low and high), and writes doc/reports/ramp_crossings.md with the command and the wall time. The report is from the earlier source (L = 16 um under a cascode of L = 4 um), and `make crossings` was not run again for this one. With that source every crossing met the row. The worst is fs at 1.6 V and 125 C with low passives, 0.177 LSB, which no locked corner covers, and sf at 1.6 V and -55 C with low passives (0.167 LSB) also lies above the worst locked corner (0.163 LSB). At every process the low passives, 1.6 V and -55 C give the larger figures. The five crossings that equal a locked corner, and the typical corner, agree with the CI runs within 1e-4 LSB.

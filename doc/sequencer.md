# Sequencer

The sequencer runs the conversion frame of the DAC. It counts the frame's 1280 clock cycles, runs the shared Gray counter over the ramp window, and drives the phases of every channel's analog memory unit. Each channel latches its code at SOC, converts it to Gray code and compares it with the counter. A flop on CLK retimes the match, so every sample falls on a clock edge. The RTL is `rtl/sequencer.sv`, parameterised by CHANNELS, BITS and FRAME (3, 10 and 1280 by default).

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | Counter clock, 12.8 MHz |
| rst_n | input | Reset, active low, asserted asynchronously |
| soc | input | Start of conversion |
| code[CHANNELS*BITS-1:0] | input | Channel k's binary code in code[k*BITS +: BITS], latched at SOC |
| eoc | output | End of conversion, high for one cycle |
| ramp_rst | output | Holds the ramp at VRL while high |
| ph_clamp, ph_hold_a, ph_track_a, ph_track_b | output | The AMU phases, one bit for each channel |

Every output comes straight from a flop with an asynchronous reset or set, and every phase pin has a flop of its own. Inputs must be synchronous to clk.

## Frame

Edges are counted from the rising edge of clk that accepts SOC (edge 0).

| Edge | Event |
|---|---|
| 0 | The codes are latched. RAMP_RST and PH_CLAMP fall. |
| 16 + c | The Gray counter holds count c (0 to 1023). |
| 17 + c | The tracking capacitor's PH_TRACK falls on every channel whose code is c. |
| 1042 | EOC rises for one cycle and RAMP_RST rises. Every channel toggles PH_HOLD_A, and PH_TRACK of the capacitor that leaves feedback rises. |
| 1279 | Last cycle of the frame. The outputs then hold until the next SOC. |

SOC is accepted when no frame is running or on the frame's last cycle, so a SOC exactly 1280 cycles after the previous one starts the next frame at once. A SOC at any other time is ignored and leaves the latched codes alone. The Gray counter is only compared between edges 16 and 1039, so no channel can match outside the ramp window.

![The sequencer's first two frames after reset with codes 0, 512 and 1023, and the last sample with the swap](sequencer_frame.svg)

The picture comes from `make doc/sequencer_frame.svg`, which runs scripts/frame_wave_tb.sv in Icarus and draws its waveform.

## Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| cycle | 11 | 0 | Cycle of the running frame, 0 to FRAME - 1 |
| gray | BITS | 0 | Gray counter, compared with every channel's code from edge 16 to edge 1039 |
| eoc | 1 | 0 | End of conversion, one cycle at edge 1042 |
| ramp_rst | 1 | 1 | Ramp reset, low from SOC to EOC |
| code of channel k | BITS | 0 | Code latched at SOC |
| ph_clamp[k] | 1 | 1 | Clamp, low from the first SOC on |
| ph_hold_a[k] | 1 | 0 | A in feedback, toggled at every EOC |
| ph_track_a[k], ph_track_b[k] | 1 each | 1, 0 | Track phases, falling at the channel's sample and rising at the EOC that releases the capacitor |

Each channel's phase flops carry a keep attribute, because synthesis would otherwise merge the equal flops of different channels into one, and each phase pin must have a flop of its own.

## Reset

While rst_n is low, PH_CLAMP and PH_TRACK_A are high, PH_HOLD_A and PH_TRACK_B are low, RAMP_RST is high and EOC is low. Capacitor B is in feedback, so A tracks and samples in the first frame, and the first EOC after reset puts A into feedback with the first frame's sample. A reset in the middle of a frame ends it.

## Testbench

The testbench (`tb/sequencer_tb.sv`) holds a cycle-exact model of the frame and compares every output with it on every cycle. Each run prints the edge of every sample it checks. You run all of it with `signoff run signoff/sequencer.toml --only design,bench,coverage,mutants` from the project root.

| Run | Checks |
|---|---|
| test=codes | Codes 0, 1, 255, 256, 511, 512, 767, 768, 1023, 2, 341 and 1022 on every channel, in back-to-back frames |
| test=first_frame | A SOC on the first edge after reset, and a first frame after a pause |
| test=equal | Equal codes on two and on three channels |
| test=stray_soc | SOC at edges 1 to 1279 of a running frame, including sampling edges and EOC, and a SOC held for three cycles |
| test=back_to_back | SOC exactly 1280 cycles after the previous one, one cycle early, and held high over two frames |
| test=reset_mid | Reset asserted between clock edges at edges 8, 300, 1041, 1042 and 1100 of a frame |
| test=random | Random codes, gaps, stray SOCs and resets from fixed seeds 1 and 2 |

### Mutants that no bench can catch

signoff's mutant check draws 30 mutants over the RTL and 20 more in control logic. With its own draw the benches catch all of them (30 of 30 and 20 of 20, two more proved equivalent and replaced). Other seeds draw a mutant on the hit branch of the phase logic (line 96 of rtl/sequencer.sv) that survives, because it changes no output in any frame that starts from reset. Run on this version with `signoff run signoff/sequencer.toml --only mutants --seed N -j 2`, two seeds gave:

| Seed | Caught | Survivor |
|---|---|---|
| 20261224 | 29 of 30, 20 of 20 in control logic | channel[0].hold_a stuck at 0 in the logic of channel[0].track_a |
| 3 | 30 of 30, 19 of 20 in control logic | channel[2].hold_a stuck at 1 in the logic of channel[2].track_b |

The first mutant clears track_a at every hit, also while A is in feedback, where the RTL clears track_b. That write never changes track_a, because track_a is already low whenever hold_a is high. Reset leaves hold_a low. hold_a rises only at a swap from A tracking, and that swap comes at edge 1042 of a frame whose codes were latched at edge 0 and whose counter passed every code between edges 17 and 1040, so the channel's hit has already cleared track_a. track_a rises only at the swap that lowers hold_a. A reset in the middle of a frame returns every flop to its reset state, and a stray SOC is ignored, so no swap can come without a full sweep before it. The second mutant is the mirror case: track_b is low whenever hold_a is low. In words, the PH_TRACK of the capacitor in feedback is always low, so a test that observes either mutant cannot be written, and none is.

signoff replaces a mutant only when its proof, from a start of zeros, shows that the mutant changes no output, and it kept both of these as survivors. A proof from reset needs the invariant above made inductive. The counter must be tied to the frame's cycle (gray is the Gray code of cycle - 16 inside the window), and a channel whose tracking capacitor is still high in a running frame must have its code ahead of the count. Without those two, an induction proof has to unroll a whole frame of 1042 cycles. Such a proof was not run in this project.

## Layout

`panramp compile` hardens the sequencer with the OpenROAD flow scripts on sky130_fd_sc_hd (flow/config.mk, flow/sequencer.sdc), repairing at the four locked slow and fast Liberty corners. With the slow corner at 100 C alone, two nets broke the slew and capacitance limits at ss_n40C_1v60. The block is as wide as the row of AMU slices (444.45 um for 3 channels) and 70 um high. Its phase outputs lie on the bottom edge on met2, each over the AMU input that it drives. The other ports lie on the top edge at places that compile fixes on the met2 tracks, spread over the width in the order ramp_rst, clk, rst_n, soc, eoc, code[0] and up, so that the DAC's own pins above them do not move when the placement does. compile writes the routed GDS to build/gds/sequencer.gds with every pin shape drawn on its metal, the gate netlist in SPICE to build/spice/sequencer.spice, the LEF to build/lef/sequencer.lef, and the files that signoff reads to build/sequencer/. The flow runs again only when its inputs change (the RTL, the flow files, the channel count, the bits and the pins). It took 90 s on two cores. The flow routes alike from run to run, but the same inputs gave another placement when the flow ran under another Python than CI's (the system's Python 3.13 on PATH=/usr/local/bin:/usr/bin:/bin), so the recorded figures come from a run in CI's environment. The folder of the build matters too: a clone under /tmp and one under /work gave 8% apart in power with the same inputs, probably because Yosys names inner cells after the RTL's path and orders them by name. The recorded figures come from a clean clone under /tmp, as CI's are.

The flow does not use the kit's clkdlybuf4s delay cells or its buf_16 buffer, because Magic's full deck flags two spots of licon.8a inside each of them, and the DAC's DRC runs that deck on the block. The resizer had put five buf_16 on the outer channels' phase lines of the 16-channel block (16-channel top report, section DRC and LVS).

## Results

These figures are from `signoff run signoff/sequencer.toml -j 4 --record` on a clean clone in CI's environment on this machine, which signs the block off (SIGNOFF PASS) in 78 s of wall time on four cores. It checks the bench, gate-level simulation, coverage, mutants, equivalence, timing at the five locked corners, the layout and DRC and LVS. runs/signoff.csv holds its recorded figures.

| Figure | Value |
|---|---|
| Cells from synthesis | 303 |
| Registers | 65 |
| Die | 444.45 x 70.0 um (31,112 um2), 17% of the core in cells |
| Cell area | 3,850 um2 |
| Power over the bench's workload | 0.083 mW |

| Corner | Setup slack (ns) | Hold slack (ns) | Clock arrival (ns) |
|---|---|---|---|
| ss_100C_1v60 | 54.60 | 0.442 | 0.667 |
| ss_n40C_1v60 | 53.88 | 0.427 | 0.742 |
| tt_025C_1v80 | 56.29 | 0.239 | 0.381 |
| ff_n40C_1v95 | 56.88 | 0.170 | 0.260 |
| ff_100C_1v95 | 56.85 | 0.180 | 0.267 |

## Phase timing

`make check-sta` runs scripts/sta_phases.tcl in OpenSTA on the routed netlist with the flow's parasitics at the kit's four slow and fast corners, and `panramp check-sta` holds two things of the project at each. The skew of the sampling edges (the latest falling edge of any ph_track pin at max delay, less the earliest at min delay) must be at most 1 ns. EOC, RAMP_RST and every phase launched at the swap, at their earliest, must come after the latest sample, two clock periods earlier. From `make check-sta` on the same clone:

| Corner | Skew (ns) | Swap after the last sample (ns) |
|---|---|---|
| ss_100C_1v60 | 0.423 | 155.80 |
| ss_n40C_1v60 | 0.446 | 155.79 |
| ff_n40C_1v95 | 0.148 | 156.09 |
| ff_100C_1v95 | 0.159 | 156.08 |

The latest sampling edge at ss_100C_1v60, ph_track_b[0] at 2.077 ns, is checked against a hand calculation: the delays of its cells were read from the Liberty tables by bilinear interpolation at the slews and loads that OpenSTA reports (a one-off script, not kept), and summed with the SDC's 5% late derate: the clock input's two clkbuf_16 (0.313 and 0.279 ns), the dfrtp_1's CLK to Q fall (0.811 ns) and the output buffer's buf_1 (0.509 ns) give 2.007 ns, and the wires 0.076 ns, 2.083 ns in all. An earlier version of the script read the netlist with an ideal clock and left the tree's 0.7 ns out of every sampling edge, and that sum found it.

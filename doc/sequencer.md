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

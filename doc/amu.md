# Analog memory unit

Each channel's analog memory unit (AMU) holds the ramp sample of its code and drives the channel's output. It is a flip-around hold of two capacitors, A and B, which lie in the hold-capacitor array. While one capacitor is in feedback around the op-amp and drives the output with the last frame's sample, the other tracks the ramp bus with its bottom plate on VREF. When the count reaches the channel's code, the bottom switch opens first and fixes the sample, and the top switch opens a few nanoseconds later. At EOC the sampled capacitor goes into feedback and the other is released to track.

In hold, the op-amp's inputs sit at VREF whatever the code, and the output is the sample plus the op-amp's offset. Every charge that the switches throw onto the hold node comes from a switch whose terminals sit at VREF, so it does not depend on the code and appears as an offset.

`panramp size spec/dac10.toml` sizes the AMU after the ramp generator and writes it into sizes.toml. `panramp size spec/dac10.toml --amu-only` sizes the AMU again into an existing sizes.toml, keeping its ramp generator, in about a minute on 8 cores. `panramp compile` writes the schematic to build/spice/amu.spice and the layout to build/gds/amu.gds, with the row of slices as cell amu_array beside them. views/ holds the committed copies of their SPICE and LEF views.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | Analog supply and ground; the drivers run on VDDA |
| VREF | input | 0.75 V, the op-amp's non-inverting input and the tracking capacitor's bottom plate |
| BUS | input | The ramp bus |
| BIAS | input | Gate of the op-amp's PMOS bias diode. 1 uA must be sunk from it for each slice, which the ramp generator's sink legs do at its BIAS pin. |
| PH_TRACK_A, PH_TRACK_B | input | High: the capacitor tracks the bus, unless it is in feedback. The falling edge samples. |
| PH_HOLD_A | input | High: A is in feedback. Low: B is in feedback. |
| PH_CLAMP | input | High: OUT is switched to the inverting input, so the op-amp is a follower at VREF |
| CA_TOP, CA_BOT, CB_TOP, CB_BOT | inout | Top and bottom plates of the channel's two hold capacitors |
| OUT | output | Channel output, 10 pF load |

The phase inputs come from the sequencer, which must drive them as follows.

| Event | PH_CLAMP | PH_HOLD_A | PH_TRACK_A | PH_TRACK_B |
|---|---|---|---|---|
| RST_N low | 1 | 0 | 1 | 0 |
| First SOC | falls | | | |
| Sample of the channel's code, A tracking | | | falls | |
| Sample of the channel's code, B tracking | | | | falls |
| EOC, A sampled | | rises | | rises |
| EOC, B sampled | | falls | rises | |

At EOC, PH_TRACK of the capacitor that leaves feedback may rise on the same edge as PH_HOLD_A. The AMU closes its track switches only after its feedback switches have opened, and closes the other capacitor's feedback switches only after the first pair has opened.

## Schematic

| Part | Design |
|---|---|
| Op-amp (amu_opamp) | Two-stage Miller: pfet_01v8_lvt input pair (MA1, MA2) with its body on the tail, nfet_01v8_lvt mirror load (MA3, MA4), NMOS common-source second stage (MA6) with a PMOS current source (MA7), PMOS tail (MA5) and bias diode (MA8) fed from BIAS. Miller capacitor of four MIM units (CCA) with a res_high_po nulling resistor (RZA). |
| Bus gates | Transmission gates from each top plate to BUS, nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at 0.35 um, PMOS twice as wide |
| Output gates | Transmission gates from each top plate to OUT, 2 and 4 um |
| VREF switches | nfet_01v8_lvt, 1 um, from each bottom plate to VREF |
| Inverting-input switches | nfet_01v8_lvt from each bottom plate to the op-amp's inverting input |
| Reset clamp | A T of three 0.42 um nfet_01v8_lvt: two in series from OUT to the inverting input, and one from their middle to VREF that closes when they open, so that the inner device sees only the offset across it |
| Leakage returns | Units of 2/0.5 um pfet_01v8, gate and well on VDDA, drain on the inverting input and source on VREF. Their junction current into the node cancels the NMOS diffusions' current out of it. |
| Drivers | Static gates of nfet_01v8 and pfet_01v8 on VDDA: a cross-coupled NOR pair with three slow inverters in each feedback path for the break-before-make swap, a NAND that closes each output gate only after its inverting-input switch, a NAND that holds a capacitor's track switches open while it is in feedback, and a NOR with a chain of slow inverters that opens the top switch after the bottom one |

The drivers use regular-threshold devices. With lvt gates, each gate leaked about 1.5 uA at ff, 125 C, which added 10 uA to the AMU's supply current.

doc/amu_sizing.md lists every device with its nodes and size, the sizer's checks at each locked corner and the hand predictions. `python3 scripts/amu_tables.py sizes.toml doc/amu_sizing.md` (or `make doc/amu_sizing.md`) writes it from sizes.toml.

## Sizing

The sizer works from the tt, 27 C tables and then checks the whole AMU in ngspice at every locked corner.

| Choice | How |
|---|---|
| Pair type | pfet_01v8_lvt. An NMOS pair would need a quarter of the area for the same sigma (5.46 against 10.89 mV um), but its tail needs VREF near 0.9 V, and VREF is the DAC's 0.75 V input, which the output span and the ramp's window are built around. |
| Input pair and load areas | The pair and the load share the offset allotment (4.2 mV as 3 sigma of two channels, so 0.99 mV of sigma per channel). The sizer aims at 0.9 times that sigma, so that 40 samples, which can read the sigma 22% high, stay inside the row. It splits the variance between pair and load at the least total area, with the load's gm/ID against the pair's read from the tables. |
| Lengths | Pair 4 um, load 8 um, second stage 4 um, PMOS bias family 4 um, for at least 80 dB of gain over the output range at every corner |
| Miller capacitor | gm of the pair over 2 pi 2.8 MHz at tt, 27 C, so that the unity-gain frequency stays over 2 MHz at 125 C |
| Second stage | gm/ID 13 and a gm of 4 times 2 pi times the hold loop's crossover times the load, which places the output pole well past the crossover |
| Nulling resistor | 1/gm6 plus the resistance that puts the zero at 3 times the loop's crossover |
| Bus gate | The narrowest of 1 to 24 um whose tracking lag (C_h times 10 mV/us through its resistance) varies by at most 0.8 times the 0.05 LSB allotment over the output window, at ss, -55 C, 1.6 V |
| Inverting-input switch | The narrowest of 0.42 to 4 um with at most 8 kOhm at fs, -55 C, 1.6 V, under the 10 kOhm of design review R6 |
| Leakage returns | As many units as cancel the NMOS diffusions on each node, from the junction currents of an operating point at ff, 125 C at both supplies |
| Delay chain | The shortest chain of slow inverters whose delay exceeds 1.3 times the need at every corner. The need is the sequencer's 1 ns of channel skew, 3 sigma of the bottom path's mismatch in two channels, and 0.5 ns of margin. |
| Hold capacitor | 2 pF, as the specification gives. A larger capacitor would droop less, but would lag more on the bus gate, load the ramp buffer more and take area that the array does not have. |

The checks that the sizer runs at each locked corner, and its limits:

| Check | Limit |
|---|---|
| Op-amp gain with the output at the samples of codes 0 and 1023 of the corner's ramp and at VREF | 80 dB |
| Op-amp unity-gain frequency into 10 pF | 2 MHz |
| Phase margin of the hold loop, A in feedback, at the same three outputs | 60 degrees |
| Bus-gate lag spread at ss, -55 C, 1.6 V | 0.05 LSB |
| Inverting-input switch at fs, -55 C, 1.6 V | 10 kOhm |
| Bottom-to-top delay | the need above |
| Swap gap, between the midpoints of the released and the closing feedback gates | 1 ns |
| Supply current in hold, bias included | 60 uA |

The AMU's 128 devices take 5,293 um2 of gate, half of it in MA7, the second stage's PMOS source (652/4 um). Its bias family runs at a gm/ID of 14 at 4 um, because a lower gm/ID raises its saturation voltage and the op-amp's gain fell under 80 dB with the output at 1.26 V on 1.6 V of supply. The Miller capacitor takes 2,450 um2 of MIM, which can lie over the devices. The area row, a stretch row, was out of reach before the AMU, with the ramp generator and the array at 55,151 of its 60,000 um2.

The hold loop's phase margin is read by double injection at the bottom plate of the capacitor in feedback: a voltage probe and then a current probe, T = (Tv Ti - 1) / (Tv + Ti + 2). Both sides of that node are capacitive, so a voltage probe alone would be wrong. The droop over 100 us is simulated at ff, 125 C at both supplies and reported, but the droop row is a stretch row and does not stop the sizer.

## Layout

The slice is drawn by src/cells/amu/layout.rs from the same row, resistor, MIM and ring generators as the ramp generator. Its devices stand in rows, each row one diffusion wherever its nets allow, with its tap strip below, a channel of met2 tracks for the sources and drains under the diffusion and one for the gates above it. A column of met1 trunks on the left joins each net's tracks. The rows from the bottom up are:

| Rows | Devices | Notes |
|---|---|---|
| hold | MREFA, MINNA, the clamp's inner NMOS (MCLAMP2N, MCLAMP3), MINNB, MREFB | Every diffusion on the hold node lies between two gates of its own device. Side B is drawn as the mirror image of side A. |
| returns | The return units, the clamp's inner PMOS (MCLAMP2P) | Each return unit keeps its own drain, as the sizer counted it |
| pair_1, pair_2 | MA1 and MA2, 12 fingers each | Cross-coupled in pairs that share a drain (AABB in one row, BBAA in the other), with a dummy on the tail at both ends of each row |
| bias_1 to bias_5 | MA5 around MA8, then MA7 in four rows of 16 | Dummies at both ends |
| switch_p, logic_p | Bus and output gates' PMOS, then the drivers' PMOS in four rows | The clamp's PMOS on OUT (MCLAMP1P) stands with the shared inverters |
| logic_n, switch_n | The drivers' NMOS in four rows, then the clamp's NMOS on OUT (MCLAMP1N) and the bus and output gates' NMOS | |
| second, load | MA6 between dummies; MA3 and MA4 as A BB AA B in one diffusion between dummies | |
| resistor | RZA | |

An n+ ring on VDDA encloses the PMOS rows, and a p+ ring on VSS encloses the slice. The Miller capacitor's four units lie over the upper NMOS rows on one bottom plate.

The hold node spans only the hold row, the returns and the pair. Its trunk and the two bottom plates' trunks stand last in the column, beside the rows, so their own tracks cross no other trunk. The tracks that cross them belong to the rows around the hold node, whose nets stay still while a capacitor holds, except the VREF switches' gates. No track of OUT runs in those rows: the clamp's two devices on OUT stand with the output gates, and only its inner devices, on the hold node and its middle node, stay in the hold row. The bottom plates leave by the bottom edge after one row. In the hold row, CB_BOT's track lies lowest in its channel, under VREF's, because it passes under side A's devices on its way to the column.

The op-amp's inner nets (the first stage's output, the mirror and the tail) have their trunks between the Miller capacitor's and BIAS's, beside no trunk of a driver. The other trunks follow in the order of their names.

| Edge | Ports | Layer |
|---|---|---|
| Left to right, through the slice | VSS, VREF, BUS, BIAS, VDDA | met2, in a band above the ring's bottom side |
| Top, toward the sequencer | PH_CLAMP, PH_HOLD_A, PH_TRACK_A, PH_TRACK_B, OUT | met1 |
| Bottom, toward the hold-capacitor array | CA_TOP, CA_BOT, CB_TOP, CB_BOT | met1 |

Slices abut at a pitch of 147.90 um, where the right side of one slice's p+ ring lies on the left side of the next one's. The pitch is a whole number of the ring's contact pitch, so that the contacts of the shared side fall on each other. In amu_array the slices carry no labels of their own, and the array labels each channel's ports (PH_TRACK_A0, CA0_TOP, OUT0 and so on) and the through lines once, at the left edge. The BIAS line is shared. Every slice's bias diode hangs on it, and the ramp generator sinks 1 uA for each channel from it through its BIAS pin.

| Cell | Size | Area |
|---|---|---|
| amu | 148.65 x 374.34 um | 55,645 um2 (signoff's amu.area_um2) |
| amu_array, 3 slices | 444.45 x 374.34 um | 166,374 um2 (amu_array.area_um2) |

The area row of the specification (a stretch row) allows 60,000 um2 for the whole DAC. The ramp generator (33,141 um2) and the hold-capacitor array (22,010 um2) already took 55,151 um2 of it, and the row of three slices is about 166,000 um2 more, so the row stays out of reach. The trunk column and the n+ ring's side take the first 54 um of the slice's width.

Sources, drains and gates have a contact every 3.06 um, and taps and rings every 5.1 um. Each contact is a node of the RC extraction. With every place of the least pitch filled, the extracted slice held 48,700 resistors, and one offset sample of two slices took minutes where the schematic takes 2 s. It now holds about 6,500. The AMU benches also choose ngspice's KLU solver, which took one offset sample from 236 s to 34 s with the same result to the last printed digit.

`panramp check-layout build/gds/amu.gds --ring p:VSS --ring n:VDDA --dummied VREF` checks both rings, and that each row crossed by a gate on VREF (the input pair's) ends in a dummy at both ends. `make check-layout` runs it on amu.gds and amu_array.gds.

## Design changes from the extracted slice

The first runs on the extracted slice found four faults that the schematic could not show. Each was mended in the sizer or the generator, and the sizer's schematic runs now carry an estimate of the wiring.

| Seen on the extracted slice | Cause | Mended by |
|---|---|---|
| The top switch opened 30 to 44 ns after the bottom one, against 2.2 to 3.4 ns on the schematic, and the swap gap reached 41 ns | The drivers' nets carry 40 to 90 fF of wiring, and the chains were inverters of 0.42/1 um | The sizer puts 55 fF on every driver net, builds both chains from ordinary gates, and bounds the bottom-to-top delay at 18.1 ns so that the ramp buffer has four of its time constants before the next count |
| Droop of -2.2 LSB over 100 us at ff, 125 C, where the schematic gave -0.01 LSB, and the settling row failing at the hot corners because of it | The schematic left the gate edges out of each diffusion's perimeter, while Magic extracts the perimeter all round and the kit's models subtract the gate edges themselves. A return unit leaked 18.8 pA, not the 4.3 pA that the sizer counted. | The AMU's schematic counts perimeters all round, and the sizer chose 3 return units |
| OUT 1.75 mV under the top plate in feedback at code 1023 | The second stage's 32 uA ran along OUT's trunk between the output gates' taps and the pin | MA6 and MA7 meet on a trunk of their own, tied to OUT's at MA6's drains alone |
| An offset sample of two slices took minutes | Every contact is a node of the RC extraction, and the supply nets held 9,000 of them | Contacts every 3.06 um on sources, drains and gates and every 5.1 um on taps and rings, and the KLU solver |

The ramp generator's schematic keeps the perimeters without gate edges, because its sizing was made with them: with perimeters all round, the sizer chooses another ramp source (8 um instead of 16 um), which has not been drawn and signed.

## Capacitors A and B after extraction

On the first extracted slice, the first_frame row failed: 1.10 LSB at ss_hot_lv, against 0.047 LSB on the schematic. Its first frame outputs capacitor A's sample and its second capacitor B's, so the row read a first-frame error and any difference of the two paths together. The bench benches/ab_match.sp separates them. Three channels of one array sample codes 0, 512 and 1023 from a still bus in four frames after a reset, A in frames 1 and 3 and B in frames 2 and 4 (or the other way round with `--at b_first=1`). Frame 3 against frame 4 is A against B in steady state, and frame 1 against frame 3 is the first frame against a later one on the same capacitor.

### The relation

With bottom-plate sampling, the charge on the sampled bottom plate is fixed when its VREF switch opens, and the charge on the hold node is fixed while it floats in the swap gap. In hold, the loop returns both nodes to VREF. A net k that couples C_k to either node and stands at another voltage at the end of the swap than at the sample (or, for the hold node, than in the gap) moves the held output by

    dOUT = - sum over k of C_k (V_k at the end - V_k at the sample) / C_h

A net that couples 1 fF and moves by 0.4 V moves OUT by 0.26 LSB. The coupling between the plate and the hold node does not count, because the feedback switch shorts it.

`panramp couplings` reads extracted netlists, lists every coupling of the sampled bottom plate and of the hold node, largest error first, and sums the relation for the swings given. For capacitor A's first frame at code 1023, where OUT and B's top plate step from VREF to 1.15 V at the first swap:

    signoff extract signoff/dac10.toml amu holdcaps --out build/ext
    target/release/panramp couplings build/extracted/amu.spice build/extracted/holdcaps.spice \
        --alias CA0_BOT=CA_BOT --alias CB0_BOT=CB_BOT --alias CA0_TOP=CA_TOP --alias CB0_TOP=CB_TOP \
        --plate CA_BOT:CA_TOP --hold amu/inn --swing OUT=0.4 --swing CB_TOP=0.4

The internal nets of each netlist take its name as a prefix (amu/inn), and the wiring between a plate and its own top plate counts as hold capacitance. A net that only capacitors meet is removed, and its neighbours are joined in series through it. Signoff's extraction ties the array's untied substrate to ground through 1 mOhm, so the tool takes it as still.

### What was found

| Cause, on the slice of 88bd3e7 | Effect | Mended by |
|---|---|---|
| The clamp's OUT-side NMOS stood in the hold row, and its PMOS in the returns row. OUT's tracks ran beside the hold node and crossed the bottom plates' trunks: 1.244 fF from the hold node to OUT, 0.344 fF from CA_BOT and 0.110 fF from CB_BOT. | Every update moved the held output by -0.4 LSB for each 0.4 V step of OUT, so a frame remembered the code before it | MCLAMP1N and MCLAMP1P moved to the switch and logic rows. The hold node and both plates now couple nothing to OUT that the extraction lists. |
| The first stage's output and B's bus-gate driver top_b_n had neighbouring trunks in the column, 13.0 fF apart, against 0.32 fF for top_a_n. | B's top switch, opening 156 ns before EOC at code 1023, kicked the loop that A held, which had not settled when A's feedback switch opened. B read 0.78 LSB above A at ss_hot_lv in steady state. | The op-amp's inner nets have their trunks beside the Miller capacitor's, away from every driver |
| Oriented as one row, MREFB put its outer regions on CB_BOT, where MREFA has its inner one on CA_BOT: 0.87 um2 and 8.32 um of junction on CB_BOT, 0.725 um2 and 6.74 um on CA_BOT. CB_BOT's track also ran right under side A's devices, 0.167 fF from bot_a. | At 125 C, B's floating plate leaked more before EOC. B read 0.62 LSB above A at code 0 and 0.35 LSB at code 512 at ss_hot_lv, in proportion to the time from the sample to EOC. | Side B of the hold row is drawn as the mirror image of side A, and CB_BOT's track lies lowest in the channel |

The second cause was isolated on the slice with the first mend in, with the ab_match deck of `signoff sim` at ss_hot_lv, shortened to two frames and run again with capacitors removed from a copy of the extracted netlist. A minus B at code 1023:

| Capacitors removed | A - B (LSB) |
|---|---|
| none | -0.784 |
| the top plates' couplings in the slice | -0.676 |
| every coupling of the hold node and the bottom plates in the slice | -0.757 |
| every coupling of OUT in the slice | -0.805 |
| every coupling in the hold-capacitor array | -0.797 |
| every coupling of the op-amp's inner nets | -0.078 |
| the one capacitor from the first stage's output to top_b_n | -0.024 |
| every coupling in the slice | -0.059 |

### The relation against the bench

On the slice of 88bd3e7, `panramp couplings` predicts -0.423 LSB for A's first frame at code 1023 (1.244 fF from the hold node and 0.344 fF from CA_BOT to OUT, and 0.143 fF from CA_BOT to B's top plate in the array) and +0.423 LSB at code 0, where both step by -0.4 V. The ab_match bench on the same slice at tt (`signoff sim signoff/dac10.toml ab_match --corner tt`) gave -0.368 and +0.406 LSB for the first frame against frame 3, so the relation explains 87% and 96% of the error. The relation leaves out the rest, and the +0.034 LSB at code 512, where OUT does not step. That figure is the same on the mended slice, so it does not come from the wiring. The relation does not explain the A-B difference of the second and third causes at all: the first is a kick that the loop had not settled at the swap, and the second a leakage.

On the slice as it now stands, the tool finds 0.143 fF from CA_BOT to B's top plate in the array as the only coupling to a net that moves at the first swap, and predicts -0.035 LSB.

## Benches

Eight decks in benches/ hold the AMU to its rows, four of the specification and the others the project's own, and `signoff run signoff/dac10.toml --only spec` runs them on the extracted slice with the extracted hold-capacitor array. In CI the slice is extracted with capacitance only ("c"), as the variable amu_parasitics of signoff/dac10.toml gives. `make amu-rc` runs the same benches on the slice extracted with resistance (`-D amu_parasitics=rc`), outside CI, and writes doc/reports/amu_rc.md. Every deck starts in reset with PH_CLAMP high, so the hold node has a DC path at the operating point, and drives the bus from an ideal source. OUT carries 10 pF. Each slice's BIAS is sunk by one leg of the extracted bench cell bias_sinks, described below, and a leg that a deck does not use has its drain on VDDA.

| Bench | Deck | Stimulus | Row |
|---|---|---|---|
| offset | benches/offset.sp | Channels 0 and 1 of one array sample a bus at code 512 (0.750 V) at 2 us, swap at 3 us and are read at 8 us | offset: 3 sigma of 40 mismatch samples at tt within +-6 mV |
| supply | benches/supply.sp | One frame of 1280 cycles from cycle 0: the bus ramps at 10 mV/us from VRL, A samples code 1023, the swap comes at EOC (cycle 1042) and the bus returns to VRL | amu_current: at most 60 uA |
| settling | benches/settling.sp | Three 40 us frames sample codes 0, 1023 and 0, so the second EOC steps the output up by the full scale and the third steps it down | settling: at most 0.5 LSB |
| hold | benches/hold.sp | Channels 0 and 1 hold 0.35 V and 1.25 V for 100 us from 5 us after the swap | droop (stretch row, ff_hot_lv and ff_hot_hv): within +-0.5 LSB |
| amu_loop | benches/amu_loop.sp | A in feedback with its output held at 0.35 V, 0.75 V and 1.26 V through an inductor that opens above a few hertz; double injection at A's bottom plate | hold_phase_margin: at least 60 degrees at every corner (design review R6) |
| first_frame | benches/first_frame.sp | Two AMUs start with OUT at VSS and at VDDA and B charged to match, are clamped for 5 us, then run a first and a second frame at the same level | first_frame: the first frame within 0.5 LSB of the second (design review S2) |
| ab_match | benches/ab_match.sp | Three channels of one array sample codes 0, 512 and 1023 from a still bus in four frames after a reset, A in frames 1 and 3 and B in frames 2 and 4 | ab_match: A within 0.25 LSB of B in steady state, frame 3 against frame 4 |
| amu_timing | benches/amu_timing.sp | A samples at 2 us and goes into feedback at 3 us | bottom_to_top: the delay over its need; bottom_to_top_longest: at most 18.1 ns; swap_gap: at least 1 ns (design review S1) |

| Figure | Meaning |
|---|---|
| offset.channel_offset_mv | OUT of channel 0 minus OUT of channel 1 |
| supply.amu_current_ua | VDDA current averaged over the frame, bias included |
| settling.error_lsb | the larger of rise_error_lsb and fall_error_lsb |
| settling.rise_error_lsb, settling.fall_error_lsb | distance of OUT 5 us after the update from OUT 30 us after it |
| settling.rise_drift_free_lsb, settling.fall_drift_free_lsb | the same against the line through OUT at 15 and 30 us, which leaves the droop out |
| settling.low_repeat_mv | code 0 after the falling update minus code 0 from reset, both 5 us after their EOC |
| hold.droop_lsb | whichever of droop_low_lsb and droop_high_lsb is larger in magnitude, with its sign |
| amu_loop.phase_margin_deg | least phase margin of the hold loop over the three outputs, with ugf_hz and gain_db at the same output |
| first_frame.first_error_lsb | the larger of the two starts' first-frame errors |
| ab_match.steady_K_lsb, ab_match.ab_steady_lsb | frame 3 minus frame 4 of channel K (codes 0, 512, 1023), and the largest in magnitude; with `--at b_first=1`, B samples first and the sign turns |
| ab_match.first_later_K_lsb, ab_match.first_later_lsb | frame 1 minus frame 3 of channel K, and the largest in magnitude |
| amu_timing.bottom_to_top_ns, amu_timing.delay_over_need_ns | the bottom-to-top delay at half the supply, and its excess over 1 ns plus 3 sigma of two channels' bottom-path mismatch (3% of its delay each) plus 0.5 ns |
| amu_timing.swap_gap_ns | from the released feedback gate falling to the new one rising, at half the supply |

The hold and settling decks lower gmin to 1e-15 S, as the sizer's leakage and droop runs do. ngspice puts gmin across every pn junction, and at the default of 1e-12 S that is about 1 pA for each leakage return unit, which is as large as the real junction leakage at 125 C. With the default, the droop at the ff corners reads 1.4 to 2 LSB low, and the typical and cold corners show a droop of about -2 LSB that comes from gmin alone. Without gmin the operating point at the cold corners needs ngspice's transient fallback, so the decks set rshunt to 5e13 ohm, which adds about 0.04 LSB to the droop over 100 us.

The timing bench needs the drawn wiring. The sizer builds its chains for 55 fF on every driver net, and on the schematic, which has none, the bench gives only 0.32 to 0.71 ns of bottom-to-top delay, under the need at every corner (doc/amu_results.md). The extracted slice gives 4.23 to 10.22 ns.

While you work on one bench, run it at every locked corner on the schematic with:

    signoff sim signoff/dac10.toml hold --schematic -j 4 --corner tt,ss_cold_lv,ss_hot_lv,ff_hot_lv,ff_hot_hv,ff_cold_hv,sf_hot_hv,fs_cold_lv --out build/signoff/hold

The offset row takes its 40 samples when you leave out --corner, and `--samples 0` leaves them out.

### Bias sinks

The decks sink each slice's BIAS through bias_sinks, a small cell that `panramp compile` builds beside the others for the benches alone. It holds a copy of the ramp generator's NMOS bias diodes (MB0 and MB0C) and one sink leg for each channel of the build, each leg a copy of the ramp's cascoded leg MB1 and MB1C, so a slice in a bench meets the same sink as in the top. The devices stand in one row between dummies, inside a p+ ring on VSS, and signoff extracts the cell with capacitance only.

| Port | Function |
|---|---|
| VSS | Ground, and the ring |
| IBIAS | Reference current into the diodes, 1 uA from VDDA in every deck |
| BIAS0 to BIAS2 | Drain of each sink leg, one for each channel |

The supply deck feeds IBIAS and the spare legs from a source of their own at the supply's level, so that supply.amu_current_ua counts only the slice with its bias diode.

Against the same decks with ideal 1 uA sinks (commit d6421f7), on the same extracted slice and array, the drawn sinks changed the figures at the eight locked corners by these amounts at most:

| Row | Largest change over the corners |
|---|---|
| amu_current | +0.031 uA at ff_hot_hv (46.746 to 46.777 uA), -0.025 uA at ss_cold_lv |
| settling | +0.0013 LSB at sf_hot_hv, one step of the printed voltages |
| droop | none |
| hold_phase_margin | +0.008 degrees at ff_hot_hv |
| bottom_to_top, bottom_to_top_longest, swap_gap | none |
| first_frame | -0.0003 LSB at ff_cold_hv |
| ab_match | +0.00006 LSB at ff_hot_hv |
| offset, 40 samples at tt | -3.80 to 3.96 mV with the ideal sink, -3.61 to 3.53 mV with the drawn one |

The offset samples are not the same draws in the two runs, because the sinks' own devices take their share of the fixed seeds' random numbers. Without mismatch, both decks give the same offset (-0.0026 mV) and the same outputs to 0.1 uV. Over 500 samples at tt (`signoff sim signoff/dac10.toml offset --samples 500 -j 2`), the offset's sigma is 1.18 mV with the ideal sinks and 1.22 mV with the drawn ones, 3 sigma -3.65 to 3.46 mV and -3.68 to 3.63 mV. The difference lies within the spread of a 500-sample estimate (about 3% of sigma).

## Bench results

doc/amu_results.md holds every bench's figures at each locked corner from `signoff sim signoff/dac10.toml` of the eight benches on this machine, with the slice extracted with capacitance only, beside the same benches with the AMU, the hold-capacitor array and the bias sinks all taken from their schematics (`make amu-results` writes it from a `signoff run` instead). doc/reports/amu_rc.md holds the same benches on the slice extracted with resistance (`make amu-rc`, outside CI), and doc/reports/amu_crossings.md the crossings. Both reports were made with ideal sinks on BIAS and were not made again.

| Row | Limit | Extracted, "c" | Schematic |
|---|---|---|---|
| offset, 40 samples at tt | 3 sigma within +-6 mV | -3.61 to 3.53 mV | -3.38 to 3.41 mV |
| amu_current | 60 uA | 46.78 uA at ff_hot_hv | 46.64 uA |
| settling | 0.5 LSB | 0.059 LSB at ss_hot_lv | 0.073 LSB |
| droop (stretch) | +-0.5 LSB | -0.226 LSB at ff_hot_lv | -0.219 LSB |
| hold_phase_margin (the project's) | at least 60 degrees | 61.5 degrees at ss_hot_lv | 61.8 degrees |
| bottom_to_top (the project's) | over its need | 2.63 ns over at ff_cold_hv | 1.19 ns under, without wiring |
| bottom_to_top_longest (the project's) | 18.1 ns | 10.22 ns at ss_cold_lv | 0.71 ns |
| swap_gap (the project's) | 1 ns | 2.90 ns at ff_hot_hv | 0.20 ns, without wiring |
| first_frame (the project's) | 0.5 LSB | 0.128 LSB at sf_hot_hv | 0.019 LSB |
| ab_match (the project's) | 0.25 LSB | 0.105 LSB at sf_hot_hv | 0.005 LSB |

`make amu-rc` ran every AMU bench on the "rc" extraction of the slice as it stands, at the eight locked corners, in 62 minutes of wall time with JOBS=3 while other runs shared the machine, and every row held (doc/reports/amu_rc.md): hold_phase_margin 60.76 degrees at ss_hot_lv, settling 0.050 LSB, first_frame 0.107 LSB at ss_cold_lv and ab_match 0.103 LSB at tt. The loop bench alone at ff_hot_lv (`signoff sim signoff/dac10.toml amu_loop --corner ff_hot_lv -D amu_parasitics=rc -j 1`) took 278 s on one core on this slice, and 96 s on the slice of 88bd3e7 with its configuration set to "rc". In both, every operating point of the bench fails ngspice's gmin stepping and converges by source stepping, which is where its time goes. The earlier run that passed 30 minutes at ff_hot_lv and ff_hot_hv ran seven corners side by side on a fully loaded machine and was not repeated as it was, so what made it that slow is not known.

The extracted slice still reads capacitor A about 0.05 LSB under B at every code and corner, and the first frame about 0.03 to 0.07 LSB away from later ones on the same capacitor. Both are inside their rows, and the schematic shows neither.

The 40 offset samples take 194 core-seconds of ngspice (doc/reports/bench_speed.md). `make mc-long` runs the offset bench over 500 samples: 3 sigma from -3.59 to 3.62 mV (a sigma of 1.20 mV for the difference, 0.85 mV for one channel), in 355 s of wall time with `JOBS=6` on this machine, on the slice before the first-frame mends. doc/reports/amu_crossings.md holds the benches on the extracted slice at the 40 crossings of the specification's ranges (`make amu-crossings`, 31 minutes with `-j 5`). Every row holds at every crossing: the least phase margin is 61.5 degrees at ss, 1.6 V, 125 C, first_frame 0.142 LSB at sf, 1.95 V, 125 C and ab_match 0.121 LSB at ss, 1.95 V, -55 C, all with low passives.

The figures agree with the sizer's own, which come from other decks:

| Figure | Sizer | Bench on the schematic |
|---|---|---|
| Offset sigma of one channel | 0.89 mV (hand, from the kit's mismatch parameters) | 0.80 mV (the difference's 1.133 mV over the square root of 2) |
| Hold-loop phase margin at tt and at ss_hot_lv | 73.2 and 61.7 degrees | 72.5 and 61.8 degrees |
| Droop at ff_hot_lv | -0.01 LSB (its droop transient) | -0.219 LSB |
| Supply current at tt | 42.6 uA in hold | 41.8 uA averaged over a frame |

The droop disagrees. The sizer's leakage count leaves 3.9 pA out of the hold node with its 3 return units at ff, 125 C, which is -0.25 LSB over 100 us on 2 pF and agrees with the bench, while the sizer's own droop transient reports -0.01 LSB. That transient has not been traced yet, and the droop row, a stretch row, holds on the bench.

The settling figure is the distance of OUT 5 us after the update from OUT 30 us after it, so the droop over those 25 us counts as well. "Code 0 repeat" is code 0 after a full-scale fall against code 0 from reset, both 5 us after their EOC. On the extracted slice it stays under 0.16 mV (0.2 LSB) at every corner.

## Design notes from the benches

These faults of earlier sizings were found by the benches or the sizer's runs and mended in the design, not in the benches.

| Seen | Cause | Mended by |
|---|---|---|
| Code 1023 after code 0 read 1.5 LSB higher than code 1023 repeated | The top switch's charge moves the floating pair of plates down by 0.2 V. When the output gate closed first, OUT pulled the top plate back and drove the bottom plate below VSS, where the VREF switch conducted. | The output gate closes after the inverting-input switch, so the step is shared with the op-amp's input. The difference is now under 0.05 LSB at every corner. |
| First frame 7.7 LSB off at fs_cold_lv | An NMOS clamp passes little current with OUT near VDDA, and took 19 us to restore the output | The clamp is a T of transmission gates |
| A swap gap of 0.46 ns at ff_cold_hv, between gate midpoints | One slow inverter in the late copy of each feedback gate. At the switches' thresholds the gap is shorter still, and an overlap would let the released capacitor's bottom plate share charge with the new hold node. | Three slow inverters: 1.25 to 3.2 ns over the corners |
| Phase margin of 55 degrees at the ss corners | The sizer's decks loaded the typical MIM and resistor models at every corner, so they missed the low-capacitance corners | The sizer includes each corner's own passives and sizes the second stage for that |

The leakage returns were first counted from junction currents that held ngspice's default gmin (1e-12 S), which puts 0.75 to 1.2 pA across each junction, as much as the real leakage at 125 C. The hold, settling and leakage decks lower gmin to 1e-15 S and set rshunt to 5e13 ohm, so that the operating point still converges at the cold corners.

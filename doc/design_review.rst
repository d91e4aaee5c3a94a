Design review
=============

Two readings of the plan before design work found R1 to R8, and a second reading of the plan and the specification found S1 and S2. A reading of the analog core, the area plan and the radiation plan found R9 to R13, and a review of the built project that used it as a new user would found R14 to R21. Each finding below has the case that fails, its severity, the fix that the design follows, and the test or run that covers it. A row whose test or run is not built yet stands on signoff/pending under ``panramp:review``.

Severity is *blocking* where a binding row or CI cannot pass, *major* where a check or a row can fail at some corners, *stretch* where only a stretch row is at risk, and *minor* where only a document, a test or the code's shape is at fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A native follower in a loop needs its gate below VSS hot and within 0.15 V of VDDA cold at 1.6 V, so the bus clips at one end of the ramp.
     - blocking
     - Two-stage ramp buffer with a native folded-cascode input pair and a PMOS common-source output stage. The sizer checks saturation of every buffer device at both ramp ends and both temperature ends.
     - Sizer test ``sizer_meets_r1_and_r8_and_its_hand_figures_hold`` at ss/-55 C/1.6 V and ff/125 C/1.6 V with the bus at VRL and at the top of the low-capacitance ramp (1.259 V), which the sizer also runs at the other two 1.6 V corners. The row ramp_deviation holds on the extracted ramp cell, driving the extracted hold-capacitor array, at all eight locked corners in ``signoff run signoff/dac10.toml`` (worst 0.163 LSB at ss_cold_lv, against 0.25 LSB). Both run in CI.
   * - R2
     - Code 1023 was sampled on the edge that also swapped the capacitors and reset the ramp, so the sample saw the swap through unmatched delay chains.
     - blocking
     - EOC, the swap and RAMP_RST move to cycle 1042, two cycles after the last sample.
     - The sequencer's testbench (tb/sequencer_tb.sv) checks, against a cycle-exact model, that code 1023 samples at edge 1040 and EOC, RAMP_RST and the swap come at edge 1042, in ``signoff run signoff/sequencer.toml`` (CI). ``make check-sta`` (CI) holds the swap after the last sample at the kit's four slow and fast corners on the routed block, at least 155.8 ns after it at ss_n40C_1v60. Code 1023 in the checked conversions needs the conversion bench and is not built yet.
   * - R3
     - A bus gate narrow enough to kick little lags the ramp by 0.55 LSB at ss/-55 C/1.6 V, and one wide enough to track kicks the bus by 4.5 to 15 LSB.
     - blocking
     - Bus gate sized for lag at ss/-55 C/1.6 V, and a ramp buffer that recovers with a time constant of 15 ns or less into the full bus load.
     - The bench linearity (benches/linearity.sp) runs the extracted ramp generator into the extracted row of slices and array. The AMUs convert codes on both capacitors while they track the 10 mV/us ramp through their bus gates, so each channel's transfer from bus level to output carries the tracking lag, and every frame has two neighbouring channels on codes c and c + 1, the second one 1 ns early by the sequencer's skew limit. Its post line, ``panramp linearity``, prints the bus one code after each such sample against a frame without it (kick_lsb): 0.003 to 0.070 LSB at the eight locked corners, against the 0.10 LSB that the DNL budget allots, and the rows dnl (worst -0.069 LSB) and inl (worst +0.325 LSB) hold at every locked corner in ``signoff run signoff/dac10.toml`` (CI; the linearity document). The phases are ideal sources there. The comparison of steps between neighbouring codes with conversions on the analog core, at tt and ss_cold_lv, belongs to the conversion bench (design review R10), which is not built yet.
   * - R4
     - The extracted top is flat, so CI cannot replace its sequencer with d_cosim, and three transistor-level frames take hours.
     - blocking
     - CI conversions use the extracted ramp, AMU and hold-capacitor cells with the sequencer in d_cosim. The extracted top runs outside CI.
     - The top dac10_3ch is drawn, and signoff extracts it in CI (drc, lvs and pex pass, 4,427 devices and 2,277 nets in netgen's match). The CI conversion bench with its frame time printed and the outside-CI transistor-level report of the extracted top are not built yet.
   * - R5
     - Three or four switch diffusions on the inverting input leak 21 to 56 pA at ff/125 C, against 7.8 pA for 0.5 LSB of droop in 100 us at 2 pF.
     - stretch
     - 14 pA budgeted per diffusion, AD, AS, PD and PS in every schematic, and C_h, switch widths and a matched leakage return traded against droop by the sizer.
     - The AMU's switches on the hold node have two fingers with their drain, the inner diffusion, on the node, and the layout keeps every hold-node diffusion between two gates of its own device. The sizer counts PMOS leakage returns (3 units of 2/0.5 um pfet_01v8, 18.8 pA each with perimeters counted all round, as Magic extracts them) from the junction currents of an operating point at every locked corner, with gmin lowered to 1e-15 S, because the default of 1e-12 S puts as much current across each junction as the real leakage. On the extracted slice ("c") with the extracted array, the hold bench gives -0.183 LSB at 0.35 V and -0.226 LSB at 1.25 V over 100 us at ff_hot_lv and ff_hot_hv in ``signoff run signoff/dac10.toml`` (CI). The first extracted slice drooped by -2.2 LSB, because the schematic had left the gate edges out of each diffusion's perimeter (the analog memory unit's document, section Design changes from the extracted slice). The netlister test ``every_transistor_carries_its_diffusions`` covers the ramp and the AMU.
   * - R6
     - A regular-Vt inverting-input switch of 170 to 260 kOhm at ss and fs, -55 C, costs 35 to 47 degrees of phase margin in the hold loop.
     - major
     - lvt switches of 10 kOhm or less at fs/-55 C/1.6 V, and phase margin checked in the flip-around loop.
     - The sizer chooses the inverting-input switch at fs_cold_lv (2 um, 7.9 kOhm), and the sizer test holds it to 10 kOhm. The loop bench (benches/amu_loop.sp) breaks the hold loop at the bottom plate of the capacitor in feedback by double injection and holds the project's row hold_phase_margin (at least 60 degrees) at every locked corner. On the extracted slice ("c") the least is 61.5 degrees at ss_hot_lv, against 61.8 degrees on the schematic, and the settling row holds at 0.059 LSB, both in ``signoff run signoff/dac10.toml`` (CI). Outside CI, the loop bench on the "rc" extraction gives 76.3 degrees at ff_hot_lv (the analog memory unit's RC report).
   * - R7
     - Outputs were undefined until the second EOC, so three of the nine checked codes had no defined result.
     - major
     - While RST_N is low, RAMP_RST is held, capacitor A tracks and capacitor B is in feedback. The first EOC delivers the first frame.
     - The sequencer's testbench holds the reset state (A tracking, B in feedback, RAMP_RST and the clamp high) and the first frame after reset, a reset in the middle of a frame included, in ``signoff run signoff/sequencer.toml`` (CI). The conversion bench's check of the first frame's outputs is not built yet.
   * - R8
     - No cascoded source at 0.40 uA keeps 1.1 GOhm up to 1.25 V at 1.6 V, so a sizer held to that rule finds no solution.
     - blocking
     - The source is sized by the ramp deviation of a transient that releases each candidate from VRL onto its corner's C_R and samples it at every code. A DC sweep of I(V) missed the charge of the cascode's source node near triode and gave 0.042 LSB at ss_hot_lv where the bench gave 0.172 LSB. R_out is quoted at mid-window, tt/27 C.
     - The same sizer test holds the chosen source to 0.15 LSB at the low-capacitance corners, and the prediction check holds R_out at mid-window, tt/27 C, to its prediction within 25%. The ramp bench compares the sizer's figures with the schematic and the extracted cell at every locked corner (the ramp generator's document, section Results at the locked corners). All run in CI.
   * - S1
     - Two channels on the same code with 0.9 ns of allowed skew: at ff/1.95 V/-55 C the first channel's top switch opens about 0.5 ns after its bottom switch and kicks the bus by several LSB before the late channel's bottom switch opens, and the buffer needs 15 ns to recover.
     - blocking
     - The shortest bottom-to-top delay at every corner must exceed the worst channel-to-channel skew, delay-chain mismatch of the AMU included, with margin.
     - The AMU opens its top switch a chain of six gates after the bottom one. The sizer needs 1 ns of skew, 3 sigma of the bottom path's mismatch in two channels and 0.5 ns, and sizes the chain with 55 fF of wiring on each driver net, and the sizer test ``sizer_meets_r1_and_r8_and_its_hand_figures_hold`` holds every corner to the need (CI). On the extracted slice, benches/amu_timing.sp holds the project's rows bottom_to_top (the delay over its need: at least 2.63 ns at ff_cold_hv), bottom_to_top_longest (at most 18.1 ns: 10.22 ns at ss_cold_lv) and swap_gap (at least 1 ns: 2.90 ns at ff_hot_hv) at every locked corner in ``signoff run signoff/dac10.toml`` (CI). The schematic, which has no wiring, gives only 0.32 to 0.71 ns, so the chain's delay holds only with the drawn wiring. On the routed sequencer, ``make check-sta`` (CI) holds the skew of the channels' sampling edges at the phase pins to 1 ns at the kit's slow and fast corners, at worst 0.446 ns at ss_n40C_1v60, so the delay over its need keeps 2.6 ns of margin. A frame with two channels on equal codes at the skew limit needs the conversion bench and is not built yet.
   * - S2
     - With RST_N held low for 1 s at 125 C, leakage into the inverting input, which has no DC path in reset, drives OUT to a rail in about 0.1 s. The loop loses control, and the first EOC output is about 300 LSB high.
     - blocking
     - A switch from OUT to the inverting input, closed while RST_N is low and until the first SOC, with its leakage counted in the droop budget.
     - The AMU's clamp is a T of transmission gates, so it passes an output at either rail, and its inner gate's diffusion on the hold node is in the leakage count. The first-frame bench (benches/first_frame.sp) starts with OUT at VSS and at VDDA and the feedback capacitor charged to match, clamps for 5 us, and compares the first frame with an ordinary one at the same level. The project's row first_frame (at most 0.5 LSB) holds at every locked corner on the extracted slice ("c"), at worst 0.128 LSB at sf_hot_hv, in ``signoff run signoff/dac10.toml`` (CI). The first extracted slice gave 1.10 LSB at ss_hot_lv, from OUT's coupling to the hold node and two differences between the capacitors' paths. Those were mended in the layout, and the project's row ab_match (benches/ab_match.sp) now holds capacitor A against B in steady state within 0.25 LSB at codes 0, 512 and 1023 (at worst 0.105 LSB at sf_hot_hv) in the same run (the analog memory unit's document, section Capacitors A and B after extraction). An NMOS-only clamp took 19 us at fs_cold_lv to bring OUT from VDDA within 0.5 LSB.

   * - R9
     - The zero-code and glitch benches run at eight corners on the analog core, and no core frame had been timed, so CI could pass 60 minutes.
     - blocking
     - Time one core frame at tt and ss_cold_lv before those benches are written, and keep the CI table from measured core-seconds.
     - Not built yet: the analog core and its benches.
   * - R10
     - Two conversions each within 0.25 LSB of the loop can hide a 0.5 LSB error in the step between them, and the loop holds no neighbour's kick.
     - blocking
     - Compare the steps between neighbouring codes with the loop within 0.1 LSB, at tt and ss_cold_lv, and give the loop a kick term measured on the core where they differ.
     - Not built yet: the conversion bench. The linearity bench prints the kick on the bus one code after a sample (kick_lsb, at most 0.070 LSB at the deck's truncation tolerance, 0.013 LSB with a tighter one at the same corner).
   * - R11
     - A phase line swings the full digital supply, so 0.4 fF from a neighbour's phase line to a held node moves its output by 0.5 LSB.
     - major
     - Bring each phase line down over its own slice, and run the coupling tool on the core with each net's own swing.
     - Not built yet: the coupling tool's table on the extracted core.
   * - R12
     - The area budget summed to exactly the stretch row and left the routes too little.
     - stretch
     - Routes 8,000 um2 with the straps over the array, a total of 57,000 um2, each line held to its drawn figure by compile.
     - Not built yet: compile's table of budget against drawn area. The top measures 455,991 um2 (the top cell's document).
   * - R13
     - The output span misses 0.35 to 1.15 V at five corners, while INL and DNL are normalised to each corner's own span.
     - blocking
     - Make the ramp's slope follow a ratio and a reference, and hold the span with a row of the project at every corner.
     - Not built yet: the span study and its row.

   * - R14
     - OpenROAD refuses every LEF view that compile writes (``MACRO dac10_3ch ;``, LEFPARS-1) and discards the file (ODB-0292), although signoff's lef check passes them, so the users cannot place the block.
     - blocking
     - compile writes the MACRO statement as the LEF reference gives it. The lef21 writer (0.2.0, and 3.0.0-pre.2 alike) puts the semicolon there and has no setting for it, so the project mends that one line after the writer and refuses a file where it finds no single MACRO statement to mend.
     - The unit test ``the_macro_statement_has_no_semicolon``. ``make lef-read`` (CI) reads the kit's technology LEF and then each of the 13 LEF views in views/lef and build/lef into OpenROAD, fails on any parser error or discarded file, and holds the top to the line that compile printed (703.180 x 651.345 um, 43 pins). Its tests run OpenROAD on a small LEF with and without the semicolon.
   * - R15
     - No example showed how the block goes into a chip.
     - major
     - ``make macro-example`` places the block as a fixed macro in a Verilog wrapper, places the IO pins, globally routes the 34 digital nets to them and runs OpenROAD's placement check, failing on any overflow.
     - ``make macro-example`` (CI): 34 nets, 1,407 um, no overflow. Its tests fail a margin 5 nm too small, routing with every track held back (overflow 174), one routing layer, a missing abstract, the semicolon of R14 and a wrong cell name. No case makes the placement check itself fail with the block alone (panramp:check:macro-placement on signoff/pending).
   * - R16
     - ``make -j6`` on a fresh checkout failed in the sequencer's flow ("No rule to make target .../2_1_floorplan.sdc"), because compile started the flow's make with three goals and that make inherited the parent's job server.
     - major
     - compile starts the flow's make without MAKEFLAGS, MFLAGS and GNUMAKEFLAGS, so its goals run in order. NUM_CORES alone sets the tools' threads.
     - ``flow_goals_run_in_order_under_make_jobs`` starts the flow command from a ``make -j4`` on a stand-in flow whose first goal is slow, and ``the_flow_command_drops_a_parent_makes_flags`` reads the command's environment. Both failed on the code before the repair. A compile under ``make -j6`` with the real flow gave the same LEF views and top netlist as plain ``make``.
   * - R17
     - The sequencer's fit check (too many top-edge pins for the block's width) had no case just past its limit. Reading it showed that the spread of the pins could be refused where a closer one fits (35 pins at 68.3 um).
     - minor
     - The pin spread is narrowed to the widest that fits, never below every other track, and the check moved into ``top_pins``. The 3- and 16-channel pins do not move.
     - ``top_pins_fit_down_to_every_other_track``: 35 pins fit 52.67 um and not 52.66 um, and fit 68.3 um. ``top_pins_sit_on_tracks_in_order`` holds the 3-channel pins where they were.
   * - R18
     - The merge of the sequencer's GDS into the top had no tests of its error paths.
     - minor
     - None needed in the code.
     - Tests in the top's module: another database unit (10 nm, 0.5 nm and 0.1% either way), no structure sequencer, a structure named like one of the top's, a missing file and a garbled file.
   * - R19
     - Two import circles: the top's layout and schematic took names from each other, and so did the layout geometry and the rules.
     - minor
     - The net names and the antenna diode's size are the schematic's, and the layout takes them from it. The unit Nm lies in a module of its own below the rules and the geometry.
     - ``farm-studio look`` shows no circle.
   * - R20
     - The AMU results document said that its schematic column had the extracted hold-capacitor array. signoff's ``--schematic`` takes the array and the bias sinks from their schematics too.
     - minor
     - The generator's sentence says what the schematic run holds.
     - doc/amu_results.md written again from runs of both kinds at the eight corners. Every figure came out as before.
   * - R21
     - Other mutant seeds leave a survivor on the hit branch of the phase logic (channel[0].hold_a stuck at 0 for track_a with seed 20261224, channel[2].hold_a stuck at 1 for track_b with seed 3).
     - minor
     - No test, because neither changes an output in any frame from reset: the tracking phase of the capacitor in feedback is always low.
     - The reasoning and the proof it would need are in the sequencer's document, section Mutants that no bench can catch. The default draw catches 30 of 30 and 20 of 20.

Runs behind the findings
------------------------

S2 was checked at one corner with ``make review-leakage``. A 1/0.15 um lvt NMOS switch with both diffusions at 0.75 V and its gate low leaks 14.2 pA per diffusion at ff/125 C (operating point). That run keeps ngspice's default gmin of 1e-12 S, which puts 0.75 pA of the figure across each junction. The two diffusions of one switch move a 2 pF feedback capacitor by 14 V/s, so OUT reaches a rail within 0.1 s, as the case says.

S1 was not simulated as a frame, because the conversion bench is not built. The AMU's side of it, the bottom-to-top delay, is simulated by the sizer at every locked corner and by the timing bench on the extracted slice. The case holds for the plan on its figures. The plan's skew budget counts 1 ns of skew only as ramp motion (0.013 LSB), while the kick of an earlier top switch can land inside that skew.

# 16-channel top

The 16-channel top dac10_16ch is drawn by `panramp compile --channels 16 --bits 10 --out build/16ch/ --sizes sizes.toml` from the committed sizes. It holds the same ramp generator and AMU slice as the 3-channel top dac10_3ch. The hold-capacitor array, the row of slices, the sequencer and the top's routes grow with the channel count. The build judged here is the one in build/16ch/, whose compile printed:

    dac10_16ch: 2625.2 x 1010.1 um, 2651812 um2 (165738 um2 a channel), 0 crossings between channels' capacitor routes

## Running the checks

You run every check of this report with `make top16`, outside CI. The target compiles the 16-channel build into build/16ch/ and then runs these steps, each even after an earlier one has failed:

| Step | Command |
|---|---|
| DRC and LVS, 16 channels | `signoff run signoff/dac10_16ch.toml --only drc,lvs -D folder=build/16ch` |
| DRC and LVS, 3 channels | `signoff run signoff/dac10.toml --only drc,lvs --out build/top16/signoff-3ch` |
| Antenna check, each top | `python3 scripts/antenna_check.py GDS --cell TOP --out build/top16/antenna-TOP --pending signoff/pending` |
| Tables of this report | `python3 scripts/top16_figures.py ... build/top16/figures.md` |

The 3-channel top is read as `make` last built it in build/, so that the target never sizes again. signoff/dac10_16ch.toml includes the locked limits of dac10 and lists the six cells of the 16-channel build (holdcaps, ramp, amu, amu_array, sequencer and dac10_16ch) with their schematics in build/16ch/spice/. Its `folder` entry moves the cells to another build folder. `signoff validate` accepts it. The target fails at the end if any step failed. Antenna violations whose count is given by a row panramp:antenna:TOP on signoff's pending list are open and do not fail it.

The figures below were made by these steps, run one at a time on build/16ch/ and build/, on two cores that other jobs shared, with `taskset -c 4,5` and `-j 2`. The wall times are therefore several times longer than on an idle machine. The 3-channel DRC and LVS took 241 s and 229 s here, against 56 s and 30 s in CI's run (Top cell document, section Checks).

`make top16 JOBS=2` was then run as one command in a fresh clone of commit 691883e, after a 3-channel compile there, on the same two shared cores. Its compile printed the same summary line, and its 16-channel GDS differs from the one in build/16ch/ only by one more label (bus) in the top cell. Every verdict, area and antenna result of the 16-channel top came out as below. It took 1,579 s for DRC, 1,175 s for LVS and 1,823 s for the antenna check, and the target failed on the 16-channel drc alone. On the clone's own 3-channel top the ramp reset's ratio was 11,336 over a limit of 2,745, and its DRC and LVS took 133 s and 125 s.

## Area

The sizes are those of the LEF views. The areas are signoff's area_um2 figures from the lvs check, which lie 0.3% to 0.4% under the LEF outline.

| Top | Channels | Size (um) | Area (um2) | Area a channel (um2) |
|---|---|---|---|---|
| dac10_3ch | 3 | 702.48 x 651.35 | 455,537 | 151,846 |
| dac10_16ch | 16 | 2625.18 x 1010.14 | 2,644,265 | 165,267 |

| Cell | 3 channels (um2) | 16 channels (um2) |
|---|---|---|
| ramp | 42,636 | 42,636 |
| holdcaps | 22,010 | 138,974 |
| amu (one slice) | 55,645 | 55,645 |
| amu_array | 166,373 | 886,107 |
| sequencer | 31,112 | 165,700 |
| top | 455,537 | 2,644,265 |

The area a channel grows by 9% from 3 to 16 channels, although the ramp generator is shared. The row, the array and the sequencer grow in proportion to the channel count, and the cells fill 47% of the 16-channel top (58% of the 3-channel one). The rest is the top's routing channels and the empty regions that the straight floorplan leaves inside the ring. The specification's stretch row asks for 20,000 um2 a channel, and the 16-channel top takes 8.3 times that.

## DRC and LVS

| Top | DRC | DRC time (s) | LVS | LVS time (s) |
|---|---|---|---|---|
| dac10_3ch | pass | 241 | pass | 229 |
| dac10_16ch | fail | 2,097 | pass | 1,517 |

The 16-channel run ends in SIGNOFF FAIL on drc. Its LVS matches every cell, with 19,306 devices and 186 ports in dac10_16ch and 16,957 devices and 231 ports in the sequencer. KLayout's deck finds nothing in any cell. Magic's full rules find 10 marks of licon.8a (poly overlap of poly contact under 0.08 um in one direction) in the sequencer, and the same 10 in the top, where the sequencer is placed at (251.53, 935.145). No other cell has a mark.

Every mark lies in one of the five sky130_fd_sc_hd__buf_16 cells of the 16-channel sequencer, two on the right side of one poly contact in each. The flow's resizer placed them as wire buffers on five phase outputs of the outer channels. The 3-channel sequencer has no buf_16.

| Instance | Net driven | Marks in the sequencer (um) | Marks in the top (um) |
|---|---|---|---|
| wire255 | ph_track_b[0] | x 225.565 to 225.575, y 9.635 to 9.805 | x 477.095 to 477.105, y 944.78 to 944.95 |
| wire262 | ph_hold_a[0] | x 236.145 to 236.155, y 6.515 to 6.685 | x 487.675 to 487.685, y 941.66 to 941.83 |
| wire259 | ph_track_a[0] | x 243.965 to 243.975, y 9.635 to 9.805 | x 495.495 to 495.505, y 944.78 to 944.95 |
| wire253 | ph_track_b[15] | x 2074.765 to 2074.775, y 9.635 to 9.805 | x 2326.295 to 2326.305, y 944.78 to 944.95 |
| wire257 | ph_track_a[15] | x 2088.565 to 2088.575, y 6.515 to 6.685 | x 2340.095 to 2340.105, y 941.66 to 941.83 |

The error is the kit's own. In the kit's buf_16 layout one poly contact lies 0.06 um from the poly's edge, and every layer of the cell in the sequencer's GDS equals the kit's GDS. Magic gives the same two marks on the cell alone. The problem is known to the kit's maintainers (SkyWater PDK issue "DRC error in sky130_fd_sc_hd__buf_16 cell"). It is not a fault of the tiler, whose routes carry no mark. It can be cleared in the sequencer's flow by adding sky130_fd_sc_hd__buf_16 to the cells that the flow must not use, beside sky130_fd_sc_hd__clkdlybuf4s*, and hardening it again. That was not done here.

Magic also warned, on the 16-channel layout only, that some input was off its grid and was snapped. The only off-grid points in the 16-channel sequencer's GDS are four corners of layer 122/16 in the kit's sky130_fd_sc_hd__a2111oi_1, and no mark lies there.

## Antenna check

The analog checks of signoff do not run antenna rules, so Magic's check is run on each top outside CI. scripts/antenna_check.py runs Magic 8.3.629 with the kit's tech file and startup file. It reads the top's GDS, extracts it with `extract do local`, `extract no all` and `extract all`, and runs `antennacheck debug` and `antennacheck`. The debug run prints each violation with one gate tile of the net and one tile of its antenna. A second Magic session names the net with `getnode` on that gate. The script refuses a tech file without antenna rules, and a run in which Magic stopped or did not finish the check is reported as not run.

The kit's rules use Magic's partial model, in which each layer is held alone to its ratio. The ratio is the metal's sidewall area (or a via's cut area) over the gate area connected at that layer and below. Where diffusion is connected at that layer, the limit rises with its area, which is why some limits below are above 400. A diode's diffusion counts as any other.

| Layer | Ratio limit without diffusion |
|---|---|
| poly (sidewall) | 50 |
| li (sidewall) | 75 |
| met1 to met5 (sidewall) | 400 |
| licon, mcon, via1 (cut) | 3 |
| via2, via3, via4 (cut) | 6 |

| Top | Violations | Time (s) | Gate nets checked |
|---|---|---|---|
| dac10_3ch | 1 | 258 | over 1,100 |
| dac10_16ch | 6 | 2,430 | over 4,700 |

| Top | Net | Layer | Ratio | Limit | Gate on the net, top-level um |
|---|---|---|---|---|---|
| dac10_3ch | ramp_0/RAMP_RST | metal3 | 11,149 | 2,741 | ramp_row_output_0 of the ramp generator, (70.60, 376.64) |
| dac10_16ch | ramp_0/RAMP_RST | metal3 | 24,501 | 2,741 | ramp_row_output_0 of the ramp generator, (70.60, 722.44) |
| dac10_16ch | amu_array_0/PH_CLAMP11 | metal2 | 418 | 400 | amu_row_logic_n_a1_0 of slice 11, (1934.22, 711.47) |
| dac10_16ch | net364 (sequencer) | metal4 contact | 420 | 400 | _1006_ (o21ai_0), (2314.55, 943.54) |
| dac10_16ch | net351 (sequencer) | metal3 | 3,059 | 2,956 | _1316_ (o2bb2ai_1), (717.36, 946.26) |
| dac10_16ch | net387 (sequencer) | metal4 contact | 869 | 400 | output170 (buf_1), (2473.73, 943.54) |
| dac10_16ch | clknet_1_0_0_clk (sequencer) | metal3 | 407 | 400 | clkbuf_leaf_12_clk (clkbuf_16), (885.26, 946.26) |

Magic names the four sequencer nets by a pin of their cells (for example sequencer_0/sky130_fd_sc_hd__buf_6_5/X), because the sequencer's GDS has no net labels. The names above are those of the sequencer's routed database, found from the gate's place. The gate given is one gate tile on the net, and it can lie in another cell than the device from which Magic started the net.

The ramp reset is the one violation of the 3-channel top, and the largest of the 16-channel top. The top routes it from the sequencer over the top on met3 and down the left column to the ramp generator (Top cell document, section Floorplan). At the met3 step that whole route stands against the gates of the ramp's reset switch, and the diffusion on the net raises the limit only to 2,741. The ratio is 4.1 times the limit at 3 channels and 8.9 times at 16, where the route carries 2.2 times as much met3. Spreading the run over more metal layers helps only in proportion, because each layer is held alone to the same ratio. The net needs more diffusion near the gates, such as an antenna diode (sky130_fd_pr__diode_pw2nd) at the ramp generator's RAMP_RST pin.

The clamp line of slice 11 is 4.6% over its limit at met2. Inside the sequencer, the route from the output buffer output166 to the pin ph_clamp[11] climbs to met3 (7.82 um of its 38.04 um), so at the met2 step the buffer's diffusion is cut off. The row's met2, the top's phase line (about 23 um of met2 from the sequencer's bottom edge to the row) and the sequencer's met2 below the via are then held against the clamp gates of slice 11 without diffusion. The other phase outputs looked at (ph_clamp[0] and ph_clamp[10]) reach their pins on met1 and met2 alone, so their buffers' diffusion counts at met2.

The four other nets lie wholly inside the sequencer, where the flow's own antenna repair works to the LEF rules and not to Magic's. The 3-channel top has no violation in its sequencer.

Each top's violations stand on signoff's pending list as one row (panramp:antenna:dac10_3ch and panramp:antenna:dac10_16ch), which gives their count.

## Not run

For the 16-channel build only drc and lvs were run. Its pex, lef, spec, rebuilt, goals, faults and lock checks were not, nor the sequencer's own block sign-off (signoff/sequencer.toml, which holds OpenROAD's antenna check), the sequencer's STA check, or `panramp check-layout` on the 16-channel analog ring. No bench was simulated on either top. The antenna check was run on the two tops, not on their cells alone. The 16-channel sequencer's buf_16 was not replaced, so the DRC failure above still stands.

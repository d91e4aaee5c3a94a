# 16-channel top

The 16-channel top dac10_16ch is drawn by `panramp compile --channels 16 --bits 10 --out build/16ch/ --sizes sizes.toml` from the committed sizes. It holds the same AMU slice as the 3-channel top dac10_3ch. The ramp generator's sink legs, the hold-capacitor array, the row of slices, the sequencer and the top's routes grow with the channel count. At commit 5555ad0 the compile printed:

    dac10_16ch: 2625.9 x 1010.1 um, 2652520 um2 (165782 um2 a channel), 0 crossings between channels' capacitor routes

## Running the checks

You run every check of this report with `make top16`, outside CI. The target compiles the 16-channel build into build/16ch/ and then runs these steps, each even after an earlier one has failed:

| Step | Command |
|---|---|
| DRC and LVS, 16 channels | `signoff run signoff/dac10_16ch.toml --only drc,lvs -D folder=build/16ch` |
| DRC and LVS, 3 channels | `signoff run signoff/dac10.toml --only drc,lvs --out build/top16/signoff-3ch` |
| Antenna check, each top | `python3 scripts/antenna_check.py GDS --cell TOP --out build/top16/antenna-TOP --pending signoff/pending` |
| Tables of this report | `python3 scripts/top16_figures.py ... build/top16/figures.md` |

The 3-channel top is read as `make` last built it in build/, so that the target never sizes again. signoff/dac10_16ch.toml includes the locked limits of dac10 and lists the six cells of the 16-channel top (holdcaps, ramp, amu, amu_array, sequencer and dac10_16ch) with their schematics in build/16ch/spice/. The AMU benches' bias_sinks cell is built too but is not part of the top, and it is not listed. The config's `folder` entry moves the cells to another build folder, and `signoff validate` accepts it. The target fails at the end if any step failed. Antenna violations whose count is given by a row panramp:antenna:TOP on signoff's pending list are open and do not fail it.

The results below come from `make top16 JOBS=2`, run as one command in a fresh clone of commit 5555ad0 after a 3-channel compile there. The machine's cores 4 and 5 were shared with other jobs (`taskset -c 4,5`), so the wall times are longer than on an idle machine. The target failed on the 16-channel drc and on the 16-channel antenna count, which then differed from the pending row. No source, flow or sizes file has changed between 5555ad0 and the commit that adds this report.

## Area

The sizes are those of the LEF views. The areas are signoff's area_um2 figures from the lvs check, which lie 0.3% to 0.4% under the LEF outline.

| Top | Channels | Size (um) | Area (um2) | Area a channel (um2) |
|---|---|---|---|---|
| dac10_3ch | 3 | 703.18 x 651.35 | 455,991 | 151,997 |
| dac10_16ch | 16 | 2625.88 x 1010.14 | 2,644,970 | 165,311 |

| Cell | 3 channels (um2) | 16 channels (um2) |
|---|---|---|
| ramp | 43,512 | 45,245 |
| holdcaps | 22,010 | 138,974 |
| amu (one slice) | 55,645 | 55,645 |
| amu_array | 166,373 | 886,107 |
| sequencer | 31,112 | 165,700 |
| top | 455,991 | 2,644,970 |

The area a channel grows by 9% from 3 to 16 channels, although the ramp generator is shared. The row, the array and the sequencer grow in proportion to the channel count, and the cells fill 47% of the 16-channel top (58% of the 3-channel one). The rest is the top's routing channels and the empty regions that the straight floorplan leaves inside the ring. The specification's stretch row asks for 20,000 um2 a channel, and the 16-channel top takes 8.3 times that.

## DRC and LVS

| Top | DRC | DRC time (s) | LVS | LVS time (s) |
|---|---|---|---|---|
| dac10_3ch | pass | 72 | pass | 77 |
| dac10_16ch | fail | 878 | pass | 571 |

The 16-channel run ends in SIGNOFF FAIL on drc. Its LVS matches every cell, with 19,225 devices and 186 ports in dac10_16ch and 16,843 devices and 231 ports in the sequencer. KLayout's deck finds nothing in any cell. Magic's full rules find one mark of licon.8a (poly overlap of poly contact under 0.08 um in one direction) in the sequencer, and the same mark in the top, where the sequencer is placed at (251.53, 935.145). No other cell has a mark.

| Cell | Rule | Mark (um) | Under it |
|---|---|---|---|
| sequencer | licon.8a | x 262.795 to 262.805, y 50.11 to 50.19 | instance _1072_, a sky130_fd_sc_hd__a2111oi_0 placed at (260.82, 48.96) |
| dac10_16ch | licon.8a | x 515.025 to 515.035, y 985.255 to 985.335 | the same instance |

The error is the kit's own. Every layer of the cell in the sequencer's GDS equals the kit's a2111oi_0, and Magic gives the same mark on the cell alone. It is not a fault of the tiler, whose routes carry no mark. The sequencer's flow already keeps sky130_fd_sc_hd__buf_16 and sky130_fd_sc_hd__clkdlybuf4s* out for the same rule. Adding sky130_fd_sc_hd__a2111oi_0 to those cells and hardening the sequencer again should clear the check, which was not tried here. The 3-channel sequencer has no a2111oi_0.

## Antenna check

The analog checks of signoff do not run antenna rules, so Magic's check is run on each top outside CI. scripts/antenna_check.py runs Magic 8.3.629 with the kit's tech file and startup file. It reads the top's GDS, extracts it with `extract do local`, `extract no all` and `extract all`, and runs `antennacheck debug` and `antennacheck`. The debug run prints each violation with one gate tile of the net and one tile of its antenna. A second Magic session names the net with `getnode` on that gate. The script refuses a tech file without antenna rules, and a run in which Magic stopped or did not finish the check is reported as not run.

The kit's rules use Magic's partial model, in which each layer is held alone to its ratio. The ratio is the metal's sidewall area (or a via's cut area) over the gate area connected at that layer and below. Where diffusion is connected at that layer, the limit rises with its area. A diode's diffusion counts as any other.

| Layer | Ratio limit without diffusion |
|---|---|
| poly (sidewall) | 50 |
| li (sidewall) | 75 |
| met1 to met5 (sidewall) | 400 |
| licon, mcon, via1 (cut) | 3 |
| via2, via3, via4 (cut) | 6 |

| Top | Violations | Time (s) | Gate nets checked |
|---|---|---|---|
| dac10_3ch | 0 | 57 | over 1,100 |
| dac10_16ch | 1 | 1,269 | over 4,800 |

| Top | Net | Layer | Ratio | Limit | Gate on the net, top-level um |
|---|---|---|---|---|---|
| dac10_16ch | net434 (sequencer) | metal4 contact | 517 | 400 | place406 (buf_4), (2084.81, 984.34) |

The one violation lies wholly inside the sequencer. Net434 is the output of the wire buffer wire434 (a clkbuf_16), 1,174 um long, of which 497 um are met3 and 412 um met5, and it feeds place406 and five xor and xnor gates. Magic names it sequencer_0/sky130_fd_sc_hd__buf_4_25/A, because the sequencer's GDS has no net labels, and the name above is that of the sequencer's routed database, found from the gate's place. The flow's own antenna repair works to the LEF's rules and not to Magic's. The net stands on signoff's pending list as panramp:antenna:dac10_16ch.

## The first build

The build that was in build/16ch/ before this report came from an earlier commit, without the ramp reset's diode and with buf_16 allowed in the sequencer. It was judged by the same steps, run one at a time, and later by `make top16` in a clean clone of commit 691883e, which gave the same 16-channel results.

Its DRC failed on 10 licon.8a marks, two in each of five sky130_fd_sc_hd__buf_16 wire buffers of the sequencer (wire253, wire255, wire257, wire259 and wire262, on the phase outputs of channels 0 and 15). The kit's buf_16 has a poly contact 0.06 um from the poly's edge, a problem known to the kit's maintainers (SkyWater PDK issue "DRC error in sky130_fd_sc_hd__buf_16 cell"). Its LVS passed.

Magic's antenna check found one violation on the 3-channel top and six on the 16-channel top:

| Top | Net | Layer | Ratio | Limit |
|---|---|---|---|---|
| dac10_3ch | ramp_0/RAMP_RST | metal3 | 11,149 | 2,741 |
| dac10_16ch | ramp_0/RAMP_RST | metal3 | 24,501 | 2,741 |
| dac10_16ch | amu_array_0/PH_CLAMP11 | metal2 | 418 | 400 |
| dac10_16ch | net364, net351, net387 and clknet_1_0_0_clk (sequencer) | metal3 and the metal4 contact | 407 to 3,059 | 400 to 2,956 |

The ramp reset runs from the sequencer over the top on met3 and down the left column to the ramp generator (Top cell document, section Floorplan). That whole route stood against the gates of the ramp's reset switch, 4.1 times over its limit at 3 channels and 8.9 times at 16. Spreading the run over more metal layers would have helped only in proportion, because each layer is held alone to the same ratio, so the net needed more diffusion. The diode that the top now places on the ramp generator's RAMP_RST pin clears it at both channel counts. The clamp line of slice 11 lost its driver's diffusion at met2 because the sequencer routed ph_clamp[11] through met3, and it was 4.6% over its limit. Neither violation is found at commit 5555ad0.

## Not run

For the 16-channel build only drc and lvs were run. Its pex, lef, spec, rebuilt, goals, faults and lock checks were not, nor the sequencer's own block sign-off at 16 channels (signoff/sequencer.toml, which holds OpenROAD's antenna check), the sequencer's STA check, or `panramp check-layout` on the 16-channel analog ring. No bench was simulated on either top. The antenna check was run on the two tops, not on their cells alone. The sequencer was not hardened again without a2111oi_0, so its DRC failure still stands.

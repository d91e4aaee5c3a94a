# Top cell

The top cell dacB_Nch (dac10_3ch by default) holds one ramp generator, the hold-capacitor array, the row of N AMU slices and the routed sequencer, joined by the tool's own routes. `panramp compile --channels N --bits B` draws it after the sequencer's flow, and writes build/gds/dac10_3ch.gds, build/spice/dac10_3ch.spice and build/lef/dac10_3ch.lef. The GDS holds the cells drawn by panramp and every structure of the sequencer's own GDS. The schematic places the four cells by name, so LVS reads the sequencer's gate netlist with the analog cells' schematics.

## Floorplan

![floorplan of dac10_3ch](top_floorplan.png)

The picture shows the cells as outlines with the top's own routes, and `make plots` draws it from build/gds/dac10_3ch.gds.

The row of AMU slices is placed at the centre, with the sequencer above it and the hold-capacitor array below it. The ramp generator is placed to the left of the row and mirrored top to bottom, so that its RAMP pin faces the row's BUS pin on one met2 line across a 12 um gap. The row's other left-edge pins (VSS, VREF, BIAS and VDDA) are fed from met3 trunks in that gap. The bus line lies between VREF and BIAS, and the nearest phase line is 370 um above it.

The sequencer is hardened as wide as the row, with each phase output over the slice's input, so the phase lines run straight down on met2 and step to met1 just above the row. The outputs leave the row's top edge on met1 and turn right on met3 to the OUT pins, each channel one track higher than the next, so that no output crosses another. The sequencer's inputs and EOC run straight up to the top edge, from pins that compile fixes on the sequencer's top edge, so that the top's pins stay where they are when the flow places the block differently. Its ramp reset runs over it on met3 and down the left column to the ramp generator. That route is about 700 um long and ends on the gate of the ramp's reset switch, so a 1 by 1 um n+ diode to the substrate (sky130_fd_pr__diode_pw2nd_05v5, in the schematic as XD_RST) is joined to it on met2 just below the ramp generator's RAMP_RST pin, to carry away the charge of the met3 etch.

The capacitor straps lie in a channel between the array and the row, one met2 track a net. Each channel's top plates take the two upper tracks and its bottom plates the lower ones, each bottom plate between two VSS shield tracks. The first channel's tracks lie nearest the row, so that no strap of one channel crosses a track of another (compile prints the count, which is 0 at 3 and at 16 channels). Straps rise from the array on met3 (bottom plates) and met4 (top plates), and drop from the row on met1.

One p+ guard ring on VSS encloses the ramp generator, the array, the row and all of their routes, with met1 over its whole length. It is tied to the VSS strap where the strap crosses its left side. The sequencer stands outside it. The PMOS devices lie in the ramp generator and the slices, each of which has its own n+ ring on VDDA inside its p+ ring.

The analog supplies and VREF come in on met4 straps along the bottom left and climb on met3 trunks to the ramp generator and the row. The sequencer's met5 straps are carried left to a VDDD trunk of their own, which reaches the VDDD pin on the top edge, and to a digital VSS trunk outside the ring. VDDA and VDDD never share a route. The digital VSS trunk meets the analog VSS strap only at the VSS pin, because the design has one ground (the architecture document, section Ports).

## Pins

| Pin | Edge | Layer | Function |
|---|---|---|---|
| VSS | left | met4 | the one ground |
| VDDA | left | met4 | analog supply |
| VREF | left | met4 | AMU reference, 0.75 V |
| IBIAS | left | met2 | bias current, 1 uA into the pin |
| VRL | left | met2 | ramp start level |
| VDDD | top | met4 | digital supply |
| CLK, SOC, RST_N | top | met2 | sequencer inputs |
| D0[0] to D2[9] | top | met2 | codes, binary, latched at SOC |
| EOC | top | met2 | end of conversion |
| OUT0 to OUT2 | right | met3 | channel outputs |

Every pin reaches 2 um in from the edge. The LEF obstructs every metal layer over the cell shrunk by 1.5 um, which covers the inner end of each pin.

## Area

Figures from `signoff run signoff/dac10.toml --only drc,lvs,pex,lef` on this machine, after `panramp compile` on commit 5204ef5.

| Cell | Area (um2) |
|---|---|
| ramp | 43,512 |
| holdcaps | 22,010 |
| amu (one slice) | 55,645 |
| amu_array (3 slices) | 166,374 |
| sequencer | 31,112 |
| bias_sinks (the AMU benches' sink, not in the top) | 988 |
| dac10_3ch | 455,990 |
| dac10_3ch, a channel | 151,997 |

The specification's stretch row asks for 60,000 um2 for three channels. The four cells that the top places take 263,008 um2 between them, 4.4 times that, before any route or ring, so no floorplan of these cells can meet the row. Two large empty regions remain inside the ring, above the ramp generator and beside the hold-capacitor array, because the floorplan keeps the architecture's rows (sequencer, AMU row, array) and every route straight. The 16-channel top is reported in the 16-channel top's report (doc/reports).

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, LVS, extraction, LEF | `signoff run signoff/dac10.toml` (CI) | pass on commit 5204ef5, 77 s for DRC and 46 s for LVS of all seven cells, with four cores |
| Analog ring | `make check-layout` (CI) | the ring is closed, tied to VSS only, holds ramp, holdcaps and amu_array, and the sequencer lies outside it |
| Plate shorted to the bus | fault top_plate_to_bus (CI) | LVS must fail |
| Ring side missing | fault top_ring_side_missing (CI) | the layout check must print "the analog ring has a gap" |

The layout check reads the sequencer only as its bounding box, because its GDS holds polygons. It names a net by its shallowest labels, because the cells' ports meet under the names of the top (the ramp generator's RAMP is the row's BUS, and the top labels that net bus).

Antenna rules are not run by signoff's analog checks. Magic's antenna check (`python3 scripts/antenna_check.py build/gds/dac10_3ch.gds --cell dac10_3ch --out DIR`, outside CI) found one violation on the ramp reset at metal3 before the diode was drawn, and none on commit 5204ef5, in 46 s. The 16-channel top's report gives its own results.

# panramp

panramp sizes, netlists and lays out a shared-ramp multi-channel DAC on SKY130. The channels share one ramp generator and one Gray code counter. Each channel samples the buffered ramp onto a hold capacitor in its analog memory unit (AMU) when the count equals its code, and passes that sample to its output at the end of the conversion. The default build is 3 channels of 10 bits, 0.35 to 1.15 V at 10 kS/s per channel.

This version builds the first cell, the AMU hold-capacitor array. Everything else of the design is listed as open in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds panramp and compiles every built cell of the default 3-channel, 10-bit DAC into build/ |
| `make test` | Runs the unit tests and the cross-checks, the layout check and `signoff run signoff/dac10.toml`, then prints signoff/pending |

The project needs `signoff`, the sign-off command of this machine, to judge what it builds. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

Other targets:

| Target | What it does |
|---|---|
| `make check-layout` | Runs the layout check on build/gds/holdcaps.gds |
| `make signoff` | `signoff run signoff/dac10.toml` alone |
| `make views` | Copies the built SPICE and LEF views over the committed ones in views/ |
| `make plots` | Draws doc/holdcaps.png from the built GDS |
| `make review-leakage` | Runs the switch leakage deck behind the reset-drift case of the design review |

The build needs Rust (cargo), ngspice, Magic, netgen, KLayout and the sky130A kit under `PDK_ROOT`. `.ci/run` installs what is missing and runs `make test`.

## panramp

    panramp compile --channels 3 --bits 10 --out build/
    panramp check-layout build/gds/holdcaps.gds

`compile` takes 1 to 16 channels and 6 to 12 bits. It writes build/spice/holdcaps.spice, build/gds/holdcaps.gds and build/lef/holdcaps.lef. It builds every view in memory first and writes none on an error, and the output folder's parent must exist.

`check-layout` reads a GDS, traces the nets of the MIM plates from their labels, and fails when an active unit lacks a unit on any side, when the outer ring is not all dummies with both plates on VSS, when two labelled nets are shorted, or when a capacitor's centroid lies more than 50 nm off the array's centre on either axis.

## Hold-capacitor array

Each channel has two hold capacitors, A and B, of 2 pF until the sizer chooses them. A capacitor is four cap_mim_m3_1 units of 15.66 um, placed as two vertical pairs in mirrored columns about the array's centre, so that its centroid is the centre. A ring of dummy units, with both plates on VSS, surrounds the array.

| Port | Net |
|---|---|
| CA*i*_TOP, CB*i*_TOP | MIM top plates (capm, met4), on met4 at the top edge |
| CA*i*_BOT, CB*i*_BOT | MIM bottom plates (met3), on met3 at the top edge |
| VSS | dummy plates and shields, on met5 at the top left corner |

Each plate is joined by a stub to its slot in the channel left of its column, where the met4 top-plate track runs over the met3 bottom-plate track. VSS shields separate the slots, and met5 and met2 buses above the array join each capacitor's two columns. See doc/design.rst for the figures of the 3-channel array.

![hold-capacitor array, 3 channels](doc/holdcaps.png)

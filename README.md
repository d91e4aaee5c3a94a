# panramp

panramp sizes, netlists and lays out a shared-ramp multi-channel DAC on SKY130. The channels share one ramp generator and one Gray code counter. Each channel samples the buffered ramp onto a hold capacitor in its analog memory unit (AMU) when the count equals its code, and passes that sample to its output at the end of the conversion. The default build is 3 channels of 10 bits at 10 kS/s per channel, with an output span of 0.35 to 1.15 V at tt. The extracted ramp's span lies within 0.3% of those 0.8 V at the sf and fs corners, but it is about 11% short at the three ff corners and about 12% long at the two ss corners (the ramp generator's document, section Results at the locked corners), so code 1023 falls short of 1.15 V at ff and goes beyond it at ss. This is a listed miss (panramp:review:R13 in signoff/pending).

This version builds the gm/ID tables, sizes, netlists and draws the ramp generator with the sinks of the AMUs' bias line, the AMU hold-capacitor array and the analog memory unit (AMU), as one slice and as a row of slices, runs the AMU's benches on its extracted slice with a drawn copy of those sinks, judges DNL and INL at every locked corner with a behavioural loop on a bench of the extracted ramp generator, row of slices and array (doc/linearity.md), hardens and signs off the sequencer, and tiles all of them into the top cell dac10_3ch (doc/top.md), which signoff checks with DRC, LVS and extraction. Everything else of the design is listed as open in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds panramp and the gm/ID tables, sizes the ramp generator and the AMU into sizes.toml, and compiles every built cell of the default 3-channel, 10-bit DAC into build/ |
| `make test` | Runs the unit tests and the cross-checks, the layout check, the prediction check, the sequencer's STA check, the LEF read-back and the macro example beside `signoff run signoff/sequencer.toml` (two at a time, each target's output printed when it ends), then `signoff run signoff/dac10.toml` and the MIM check, and prints signoff/pending. The sizer test reads the sizes that `make` wrote, so CI sizes once |

`make -jN` runs up to N independent targets at a time. compile starts the OpenROAD flow scripts' make for the sequencer without the parent's -j and job server, because the flow's goals share intermediate files and must run in order, so the flow's tools keep their own two threads (NUM_CORES in src/sequencer.rs) whatever N is. A compile started from a make with -j6 gave the same LEF views and top netlist, byte for byte, as one from plain `make`.

The project needs `signoff`, the sign-off command of this machine, to judge what it builds. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

Other targets:

| Target | What it does |
|---|---|
| `make check-layout` | Runs the array check on build/gds/holdcaps.gds, the guard-ring check on build/gds/ramp.gds and build/gds/bias_sinks.gds, the guard-ring and dummy checks on build/gds/amu.gds and build/gds/amu_array.gds, and the analog ring check on the top build/gds/dac10_3ch.gds. Every check runs even when an earlier one fails, and the target then fails and names the cells that failed |
| `make lef-read` | Reads the kit's technology LEF and then each LEF view (views/lef and build/lef) into OpenROAD, one run a file, prints each macro's class, size and pin count, and fails on any parser error or discarded file. It holds the top's size and pin count to the line that compile wrote to build/compile.txt |
| `make macro-example` | Places dac10_3ch as a fixed macro in the example chip flow/macro_example/wrapper.v and globally routes its digital pins to the chip's IO pins in OpenROAD (section Placing the block in your chip) |
| `make check-mim` | Compares the wiring capacitance that signoff's extraction finds between the plates of the ramp capacitor and of a hold capacitor (build/signoff/dac10/netlists) with the MIM generator's stated figure, within 10% |
| `make check-predictions` | Simulates the sized ramp generator and AMU op-amp at tt, 27 C and holds the sizer's predictions to them |
| `make doc/predictions.md` | Writes the prediction check's table of figures to doc/predictions.md |
| `make doc/amu_sizing.md` | Writes the AMU's devices, the sizer's checks at the locked corners and its hand predictions from sizes.toml |
| `make check-sta` | Times the routed sequencer in OpenSTA at the kit's slow and fast corners and runs `panramp check-sta` on the reports |
| `make signoff` | `signoff run signoff/dac10.toml` and `signoff run signoff/sequencer.toml` alone |
| `make doc/sequencer_frame.svg` | Draws the sequencer's frame waveform from an Icarus run |
| `make crossings` | Runs the ramp bench on the extracted cells at the 40 crossings of process, supply, temperature and passives that the specification's ranges allow, and writes doc/reports/ramp_crossings.md. It compares the locked corners among them with the runs of `signoff run signoff/dac10.toml --only spec`, so run that first |
| `make amu-results` | Runs the AMU benches on the AMU's schematic and writes doc/amu_results.md, the figures at every locked corner of the last `signoff run signoff/dac10.toml` beside the schematic's |
| `make amu-crossings` | Runs the AMU benches at the same 40 crossings, on the extracted AMU slice and array, and writes doc/reports/amu_crossings.md |
| `make amu-rc` | Runs the AMU benches at the locked corners on the slice extracted with resistance and writes doc/reports/amu_rc.md |
| `make linearity-results` | Runs the linearity bench at the locked corners and writes the table doc/linearity_results.md and the plot doc/linearity.svg of INL and DNL against code |
| `make linearity-check` | Runs the linearity bench at tt with four more frames of conversions and holds each against the loop's output at its code, outside CI |
| `make mc-long` | Runs the offset bench over 500 mismatch samples at tt (`signoff sim signoff/dac10.toml offset --samples 500`) |
| `make views` | Copies the built SPICE and LEF views over the committed ones in views/ |
| `make cases` | Rebuilds the tt, 27 C tables in tests/cases/tables that the tests read |
| `make plots` | Draws doc/holdcaps.png, doc/ramp.png, doc/ramp_rows.png and the top's floorplan doc/top_floorplan.png from the built GDS, and doc/gmid_tt_27.png from the tables (needs matplotlib) |
| `make review-leakage` | Runs the switch leakage deck behind the reset-drift case of the design review |

The build needs Rust (cargo), ngspice, Magic, netgen, KLayout, Python 3, the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow) with Yosys and OpenROAD, OpenSTA, Verilator and the sky130A kit under `PDK_ROOT`. `.ci/run` installs what is missing and runs `make test`, which must end within 60 minutes on a 2-core machine. On a clean clone of commit 9435eb9, pinned to two cores with `taskset -c 6,7` and run with an empty HOME, `.ci/run` took 45.4 minutes (2,723 s, `/usr/bin/time`) on this machine, with nothing heavy beside it. signoff's benches at the eight locked corners took 1,742 s, its eight fault runs 450 s and its drawn checks of seven cells 108 s. The benches took 634 s on e02cecb, before the linearity bench, so that bench takes about 1,100 s, 18 minutes or two fifths of CI, against the 6 minutes that the architecture document's CI table gives it (doc/linearity.md, section Run time). A first run of the linearity bench at ngspice's default truncation tolerance, on cd01dc7, took 58.7 minutes with other jobs on other cores. Earlier runs before the bench took 24.2 to 29.7 minutes on the same cores, and 35.6 minutes with helpers' runs beside them, so the time varies by a quarter or more from run to run here. CI sizes once, in `make`: the sizer test reads that sizes.toml, the fault amu_pair_shrunk is planted in it, and only the fault sizer_gds_as_gm sizes again, because its bug lies in the sizer. The tool is built unoptimised (Cargo.toml), so that each fault's copy rebuilds it in about 9 s, and doc/reports/bench_speed.md gives the benches' run times. Before the linearity bench, the benches' time was mostly ngspice at the AMU's phase edges, and ab_match alone took almost half of it.

## panramp

    panramp tables --devices nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt --corners tt,ss,ff,sf,fs --temps -55,27,125
    panramp size spec/dac10.toml
    panramp size spec/dac10.toml --amu-only
    panramp compile --channels 3 --bits 10 --out build/
    panramp check-predictions sizes.toml
    panramp check-layout build/gds/holdcaps.gds
    panramp check-layout build/gds/ramp.gds --ring p:VSS --ring n:VDDA
    panramp check-layout build/gds/bias_sinks.gds --ring p:VSS
    panramp check-layout build/gds/amu_array.gds --ring p:VSS --ring n:VDDA --dummied VREF
    panramp check-layout build/gds/dac10_3ch.gds --cell dac10_3ch --ring p:VSS --enclose ramp --enclose holdcaps --enclose amu_array --outside sequencer
    panramp ramp-line build/signoff/dac10.sim.ramp/spec/ramp/tt/ramp.txt --release 1e-6 --period 78.125e-9 --first-cycle 17 --codes 1024
    panramp linearity build/signoff/dac10/spec/linearity/tt/linearity.txt --period 78.125e-9 --first-soc 5e-6 --delay 2.15e-9 --skew 0,-1e-9,0 --frame 0,1,255 --frame 0,1,255 --frame 256,511,512 --frame 256,511,512 --frame 767,768,1023 --frame 767,768,1023

`tables` runs one single-threaded ngspice process per corner on the kit's combined model library, up to `-j` processes side by side (default: the cores available), each in its own folder under build/tables-run. The process's control script loops over temperatures, devices, drain voltages and lengths, and sweeps VGS in 25 mV steps with source and body tied. It writes tables/DEVICE/CORNER_TEMP.csv. A device or corner that the kit lacks fails before any process starts, and an ngspice error or a bad row fails the command with no table written.

| Device | W | L (um) | VGS (V) | VDS (V) |
|---|---|---|---|---|
| nfet_01v8_lvt | 10 um | 0.15, 0.3, 0.6, 1, 2, 4, 8 | 0 to 1.95 | 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.8, 1.2 |
| pfet_01v8_lvt | 10 um | 0.35, 0.6, 1, 2, 4, 8, 16 | 0 to 1.95 (magnitudes) | 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.8, 1.2 |
| nfet_03v3_nvt | 10 um | 0.5 to 0.9 in 0.1 steps | -0.5 to 1.95 | 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.8, 1.2 |

The columns are L(m), VDS(V), VGS(V), ID/W(A/m), gm/W(S/m), gds/W(S/m), gm/ID(1/V), gm/gds(1), fT(Hz), Vth(V) and Cgg/W(F/m). gm, gds, Cgg and Vth are the model's operating-point parameters. Cgg is BSIM4's intrinsic cgg, without overlap capacitance, so fT is the intrinsic fT. At L = 0.15 um the gate capacitance of an AC run is 1.70 times cgg, and at L = 1 um 1.09 times (test `table_cgg_leaves_out_the_overlap_capacitance`). The reader in the crate (`tables::reader::Table`) interpolates any column against VGS or gm/ID at a given L and VDS, and refuses a device, corner, temperature, L or VDS outside the tables.

The whole command above took 5.2 s of wall time on this 8-core machine with its five corner processes side by side, and 15.6 s with `-j 2` on two cores (`taskset -c 0,1`), each measured once with `/usr/bin/time -f "wall %e s" target/release/panramp tables --devices nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt --corners tt,ss,ff,sf,fs --temps -55,27,125` and the same with `-j 2`. `panramp size spec/dac10.toml -j 2`, which sizes and checks the ramp generator and the AMU, took 142 s on two cores, measured the same way.

![gm/ID and fT at tt, 27 C](doc/gmid_tt_27.png)

`compile` takes 1 to 16 channels and 6 to 12 bits, and reads sizes.toml (`--sizes`). It writes build/spice/holdcaps.spice, build/gds/holdcaps.gds and build/lef/holdcaps.lef for the hold-capacitor array, build/spice/ramp.spice, build/gds/ramp.gds and build/lef/ramp.lef for the ramp generator, build/spice/amu.spice, build/gds/amu.gds and build/lef/amu.lef for one AMU slice, build/spice/amu_array.spice, build/gds/amu_array.gds and build/lef/amu_array.lef for the row of one slice a channel, and build/spice/bias_sinks.spice, build/gds/bias_sinks.gds and build/lef/bias_sinks.lef for the bias sinks that the AMU benches use. It also writes build/benches/ramp.sp, the ramp bench with the bus load of its channel count. After the sequencer's flow it writes the top, build/spice/dac10_3ch.spice, build/gds/dac10_3ch.gds and build/lef/dac10_3ch.lef (dacB_Nch for other counts), and prints its size, its pin count, its area a channel and the number of crossings between different channels' capacitor routes (doc/top.md). The lines that compile prints for the cells go to build/compile.txt too. The array takes its hold capacitance from the AMU's sizes. It builds every view in memory first and writes none on an error, and the output folder's parent must exist. It prints one line on each cell as it is built.

The LEF views are written with the lef21 crate, whose writer (0.2.0 and its 3.0 pre-releases) puts a semicolon after the macro's name in the MACRO statement. OpenROAD refuses that line and discards the whole file, so compile writes the statement as the LEF reference gives it, `MACRO dac10_3ch`.

Each cell is built by one function of its module under src/cells, from the sizes, the channel count and the views of the cells built before it (the row of AMU slices tiles the slice, and the sequencer takes the row's pins and width). The list CELLS in src/cells/mod.rs gives the order, so a new cell is one more entry there.

`ramp-line` takes a waveform that ngspice wrote with wrdata (time and voltage, one pair a line), interpolates it at the sampling instant of every code, release + (first cycle + code) x period, and fits a least-squares line to those samples. It prints the figures of the ramp bench as signoff reads them: deviation_lsb (the largest distance from the line, in LSB of the ramp's own span over the codes), span_v, code0_v and slope_mv_per_us. A missing or empty file, a line that is not two numbers, a time that does not rise, or a waveform that ends before the last code's sample fails the command with no figure printed.

`check-layout` reads a GDS, traces the nets of the MIM plates from their labels, and fails when an active unit lacks a unit on any side, when the outer ring is not all dummies with both plates on VSS, when two labelled nets are shorted, or when a capacitor's centroid lies more than 50 nm off the array's centre on either axis.

With `--ring KIND:NET`, `check-layout` checks the cell's guard rings and leaves out the array checks, so you can run it on a cell such as the ramp generator, whose MIM capacitors have no dummies. Give one `--ring` for each kind of ring, `p` for a p+ tap in the substrate and `n` for an n+ tap in nwell. Every closed loop of tap of that kind is taken as a ring, and at least one must close. A cell with one ring of each kind passes only when every row of this table holds:

| Check | p ring | n ring |
|---|---|---|
| Tap of the ring | tap under psdm | tap under nsdm |
| Closed | the tap encloses a hole | the tap encloses a hole |
| Implant and well | psdm over the whole tap | nsdm and nwell over the whole tap |
| Inside the hole | every diff, poly and capm shape of the cell | every p+ diff (diff under psdm) |
| Tie | reaches a label of NET and of no other net | reaches a label of NET and of no other net |

The loop is found exactly: the tap's rectangles are placed on a grid of their own edges, and the free cells are flooded from outside. Rectangles that meet only at a corner leave the ring open. Where a cell holds several rings of one kind, as the row of AMU slices does with a p ring and an n ring in each slice, each ring is checked on its own and each guarded shape must lie inside one of them. Two neighbouring slices share the tap side between them, and that side counts as part of both rings. The tie is traced from the tap through licon, li1, mcon, met1 and the vias up to met5 and capm. Diffusion conducts only outside the gates over it, and poly only outside a resistor body, because a transistor or resistor must not join its own terminals.

With `--dummied NET`, `check-layout` checks that the matched rows of the cell end in dummies. Every diffusion island that a gate on the labelled net NET crosses is taken as a row. The diffusion is split at its gates into source and drain pieces, and each piece is traced to its net as a ring's tie is. The row's leftmost and rightmost gates must both be dummies. A dummy is a gate whose poly is on the same net as the diffusion on both of its sides. The AMU's input pair is checked with `--dummied VREF`, because its other gate net, the hold node, carries no label. When no label of NET lies on metal, or no gate on NET crosses a diffusion, the check cannot judge the cell and fails. You can give `--dummied` for several nets, and together with `--ring`.

On the top, every placement of each `--enclose` cell must lie inside one loop of the ring (the analog ring), and each `--outside` cell must lie wholly outside that loop and is read only as its bounding box, so that the sequencer's polygons and standard cells are never flattened.

Every form prints a summary that ends in `layout check PASS` or `layout check FAIL`, once for all the checks run, and exits with 0 on a pass, 1 on a failed check and 2 when the GDS or an argument cannot be read. On build/gds/ramp.gds the ring check prints:

    ramp: 2 guard rings
      p ring on VSS: tap 360.60 um2, closed around 177.6 x 182.0 um, tied to VSS, 314 of 314 diff, poly and capm shapes inside
      n ring on VDDA: tap 251.76 um2, closed around 154.8 x 96.0 um, tied to VDDA, 17 of 17 p+ diff shapes inside
    layout check PASS

On build/gds/amu_array.gds, the ring and dummy checks print:

    amu_array: 6 guard rings
      3 p rings on VSS: 1611 of 1611 diff, poly and capm shapes inside one of them
        p ring 1 of 3: tap 509.65 um2, closed around 144.7 x 364.0 um at (0.625, 0.625) um, tied to VSS
        p ring 2 of 3: tap 509.65 um2, closed around 144.7 x 364.0 um at (145.805, 0.625) um, tied to VSS
        p ring 3 of 3: tap 509.65 um2, closed around 144.7 x 364.0 um at (290.985, 0.625) um, tied to VSS
      3 n rings on VDDA: 147 of 147 p+ diff shapes inside one of them
        n ring 1 of 3: tap 312.53 um2, closed around 92.8 x 218.7 um at (50.125, 143.735) um, tied to VDDA
        n ring 2 of 3: tap 312.53 um2, closed around 92.8 x 218.7 um at (195.305, 143.735) um, tied to VDDA
        n ring 3 of 3: tap 312.53 um2, closed around 92.8 x 218.7 um at (340.485, 143.735) um, tied to VDDA
    amu_array: 6 rows crossed by gates on VREF
      row at (54.255, 157.950) um: 14 gates, dummies at both ends
      row at (199.435, 157.950) um: 14 gates, dummies at both ends
      row at (344.615, 157.950) um: 14 gates, dummies at both ends
      row at (54.255, 173.975) um: 14 gates, dummies at both ends
      row at (199.435, 173.975) um: 14 gates, dummies at both ends
      row at (344.615, 173.975) um: 14 gates, dummies at both ends
    layout check PASS

A row that lacks a dummy is named by the lower left corner of its diffusion, with the end that lacks it, for example `FAIL VREF: the row at (58.545, 157.950) um has no dummy at its left end; the leftmost gate lies between diffusion of two nets`.

## Ramp generator

The ramp generator is sized by `panramp size spec/dac10.toml` from the tt, 27 C tables and written to sizes.toml, with every device's W, L and fingers, its current and the table point that its gm and ro come from. The design conditions are in spec/dac10.toml, whose quantities carry their units ("1.6 V") and whose limits are read from the locked limits file that it names. A missing key, a wrong unit or an impossible value stops the sizer with the key's name.

| Block | Design |
|---|---|
| Bias | IBIAS into a cascoded NMOS diode stack (L = 2 um, gm/ID 20). The legs that feed the ramp source are cascoded as well, so their VDS equals the diode's. One more such leg for each channel sinks 1 uA from the AMU row's BIAS line at the port BIAS. |
| Ramp source | Cascoded PMOS mirror, 2:5 from IBIAS for 0.40 uA. The reference has its own cascode on the source cascode's gate, so both mirror devices see the same VSD. The source's length, the cascode's length and its VSD are chosen among 18 candidates by the ramp deviation that each gives at every locked corner, in a transient onto that corner's C_R from VRL, sampled at every code. The chosen source has L = 8 um under a cascode of L = 8 um at 0.175 V VSD. |
| Ramp capacitor | 40 cap_mim_m3_1 units of 21.69 um, 38.2 pF of device and 1.8 pF of the wiring that extraction finds beside the units, bottom plate on VSS |
| Reset switch | nfet_01v8_lvt, 1/0.15 um, from the ramp node to VRL |
| Buffer | Native nfet_03v3_nvt input pair (L = 0.8 um) into a folded cascode with PMOS cascodes whose bodies sit on their sources, an NMOS cascode mirror, a PMOS common-source output stage with an NMOS sink, and a Miller capacitor (MIM) with a res_high_po nulling resistor |

The sizer then simulates the whole generator at every locked corner and refuses a sizing that fails any of these checks:

| Check | Limit | Worst of the locked corners |
|---|---|---|
| Source alone, ramp deviation | 0.15 LSB (its allotment) | 0.117 LSB (ss_cold_lv) |
| Buffer transfer, residual against its line | 0.05 LSB (its allotment) | 0.036 LSB (ff_hot_hv) |
| Closed-loop time constant, 10 mV step into the bus load | 15 ns | 12.6 ns (ff_hot_lv) |
| Phase margin of the buffer's loop | 50 degrees | 53 degrees (ss_hot_lv) |
| Every buffer device's VDS over vdsat, bus at VRL and at 1.253 V, at the four 1.6 V corners | 20 mV | 27 mV (ff_hot_lv bus 0.337 V, M5) |

These figures are from `panramp size spec/dac10.toml` on this machine. Each sizer holds its corner figures to one table of limits (src/size/ramp.rs and src/size/amu.rs, `limits`), judged by one function that both use, and prints the worst corner of every limit. The sizer simulates each locked corner with that corner's own resistor and MIM models, because the kit's library sections load the typical ones. sizes.toml holds them for each corner, with the hand predictions: gm and ro of every device, the source's output impedance at mid-window, the buffer's DC gain, unity-gain frequency, phase margin and time constant, and the supply current (183 uA, IBIAS included). `panramp check-predictions sizes.toml` simulates the sized schematic at tt, 27 C and requires gm, ro, the source's output impedance and the buffer's DC gain to agree with the predictions within 25%. It holds the AMU op-amp to the same tolerance: gm and ro of each of its devices and its DC gain, with the op-amp alone as a follower at VREF and the gain read at 10 Hz. The AMU's switches and logic have no small-signal prediction and are left out. doc/predictions.md holds its table.

`panramp compile` draws the generator from sizes.toml with its own MOS, resistor, MIM and guard-ring generators. The transistors stand in rows of fingers, with matched pairs interdigitated or in a common centroid between dummies, and met1 trunks on the left join the rows' met2 tracks. The 40 pF ramp capacitor lies over the rows on one VSS plate. A p+ ring on VSS encloses the cell and an n+ ring on VDDA the PMOS rows. The ports are on met2 at the left edge, and RAMP and BIAS at the right edge, which faces the AMU slices. doc/ramp.md describes the rows and the figures below in full.

![ramp generator](doc/ramp.png)

| Figure | Value | Run |
|---|---|---|
| Outline | 222.2 by 195.8 um, 43,512 um2 | `signoff run signoff/dac10.toml --only drc,lvs,pex,lef` |
| DRC, LVS, pex, lef | pass | same |
| Ramp deviation on the extracted cell, worst of the locked corners | 0.167 LSB at ss_hot_lv (row: 0.25 LSB at most) | `signoff sim signoff/dac10.toml ramp` |
| Ramp deviation on the schematic, worst of the locked corners | 0.274 LSB at ss_hot_lv, over the row, because the schematic lacks the node's wiring capacitance | `signoff sim signoff/dac10.toml ramp --schematic` |
| Slope and span at tt, extracted | 9.99 mV/us, 0.7986 V from code 0 to code 1023 | `signoff sim signoff/dac10.toml ramp` |

Magic extracts 1.8 pF of wiring beside the MIM units on the ramp node, from the met4 top plates over the met3 bottom plate. The MIM generator states that capacitance for each unit and the sizer counts it, so the extracted ramp spans 0.800 V at tt. `make check-mim` compares the stated figure with signoff's extraction of the ramp and of the hold-capacitor array, within 10%. doc/ramp.md gives the per-corner figures. Outside CI, `make crossings` runs the bench at the 40 crossings of process, supply, temperature and passives that the specification's ranges allow. With the earlier source (L = 16 um under a cascode of L = 4 um) every crossing met the row, and the worst was fs at 1.6 V and 125 C with low passives, 0.177 LSB (doc/reports/ramp_crossings.md). It was not run again for this source.

The ramp bench (benches/ramp.sp, which signoff runs as the copy build/benches/ramp.sp that `compile` writes for its channel count) releases the generator at cycle 0 of a frame into the full bus load, and its post line, `panramp ramp-line`, fits the line to the 1024 samples and prints ramp.deviation_lsb, span_v, code0_v and slope_mv_per_us. You can run it at one corner with `signoff sim signoff/dac10.toml ramp --corner tt`, on the extracted cell, or with `--schematic`.

## Analog memory unit

Each channel's AMU is a flip-around hold of two capacitors of the array: one tracks the ramp bus with its bottom plate on VREF, and the other is in feedback around a two-stage Miller op-amp and drives the output. The bottom switch opens first at the channel's code, the top switch a chain's delay later, and at EOC the capacitors swap, break-before-make. A clamp from OUT to the inverting input holds the op-amp as a follower while RST_N is low. doc/amu.md describes the design, its ports and the phases that the sequencer must drive.

`panramp size spec/dac10.toml` sizes the AMU after the ramp generator: the input pair and load for the offset allotment, the second stage, Miller capacitor and nulling resistor for the hold loop's phase margin, the bus gate for tracking lag at ss, -55 C, 1.6 V, the inverting-input switch for 10 kOhm at fs, -55 C, 1.6 V, the leakage returns, and the delay chain against the channel skew. It then checks the whole AMU in ngspice at every locked corner, with each corner's own resistors and capacitors, and refuses a sizing that fails:

| Check | Limit | Worst of the locked corners |
|---|---|---|
| Op-amp gain over the corner's output range | 80 dB | 80.4 dB (ss_hot_lv, top of the range) |
| Op-amp unity-gain frequency into 10 pF | 2 MHz | 2.36 MHz (ff_hot_lv) |
| Phase margin of the hold loop | 60 degrees | 61.8 degrees (ss_hot_lv) |
| Bus-gate lag spread at ss_cold_lv | 0.05 LSB | 0.033 LSB (12/24 um gate) |
| Inverting-input switch at fs_cold_lv | 10 kOhm | 7.9 kOhm (2 um) |
| Bottom-to-top delay, with 55 fF of wiring on each driver net | over 1 ns of skew, the bottom path's mismatch and 0.5 ns (at most 1.66 ns) | 3.35 ns (ff_hot_hv) |
| The same delay, longest | 18.1 ns, four of the ramp buffer's time constants before the next count | 7.82 ns (ss_cold_lv) |
| Swap gap between the feedback gates | 1 ns | 2.53 ns (ff_hot_hv) |
| Supply current in hold | 60 uA | 47.3 uA (ff_hot_hv) |

These figures are from `panramp size spec/dac10.toml` on this machine, and doc/amu_sizing.md lists every device and every corner. `panramp size spec/dac10.toml --amu-only` sizes the AMU again into an existing sizes.toml and keeps its ramp generator.

Eight benches hold the AMU to its rows, and signoff runs them on the extracted slice ("c", capacitance only) with the extracted hold-capacitor array, each slice's BIAS sunk by a leg of the extracted cell bias_sinks, a copy of the ramp generator's bias and sink legs.

| Row | Bench | Limit | Worst of the locked corners, extracted slice |
|---|---|---|---|
| offset | benches/offset.sp, 40 mismatch samples at tt | 3 sigma within +-6 mV | -3.61 to 3.53 mV |
| amu_current | benches/supply.sp | 60 uA | 46.78 uA (ff_hot_hv) |
| settling | benches/settling.sp | 0.5 LSB | 0.059 LSB (ss_hot_lv) |
| droop (stretch) | benches/hold.sp, ff_hot_lv and ff_hot_hv | +-0.5 LSB | -0.226 LSB |
| hold_phase_margin (the project's) | benches/amu_loop.sp | at least 60 degrees | 61.5 degrees (ss_hot_lv) |
| first_frame (the project's) | benches/first_frame.sp | 0.5 LSB | 0.128 LSB (sf_hot_hv) |
| ab_match (the project's) | benches/ab_match.sp | 0.25 LSB | 0.105 LSB (sf_hot_hv) |
| bottom_to_top, bottom_to_top_longest, swap_gap (the project's) | benches/amu_timing.sp | over the need, 18.1 ns, 1 ns | 2.63 ns over (ff_cold_hv), 10.22 ns (ss_cold_lv), 2.90 ns (ff_hot_hv) |

The figures are from `signoff sim signoff/dac10.toml offset supply settling hold amu_loop amu_timing first_frame ab_match -j 2` on this machine, which runs the same benches on the same extracted cells as `signoff run`, and doc/amu_results.md holds every corner beside the schematic's. The 40 offset samples take about 70 s of wall time with `-j 2`. `panramp couplings` lists the couplings of a held capacitor's bottom plate and of the hold node in extracted netlists and predicts the output error that moving nets leave on the sample (doc/amu.md, section Capacitors A and B after extraction). Outside CI, `make amu-crossings` runs the AMU benches at the 40 crossings of process, supply, temperature and passives, without mismatch, and every row holds at every crossing (doc/reports/amu_crossings.md), and `signoff sim` with `-D amu_parasitics=rc` runs them on the slice extracted with resistance (doc/reports/amu_rc.md). Both reports were made with ideal 1 uA sinks on BIAS, before bias_sinks, and were not made again.

## Linearity

The rows dnl and inl are judged at every locked corner by the bench linearity (benches/linearity.sp) and its post line, `panramp linearity`. The bench runs the extracted ramp generator into the extracted row of AMU slices and hold-capacitor array, joined as in the top, with ideal phase sources that follow the sequencer's frame, its 2.15 ns from clock edge to phase pin and, on channel 1, its 1 ns skew limit. In six frames the three channels convert codes 0, 1, 255, 256, 511, 512, 767, 768 and 1023 on capacitor A and again on B, with two neighbouring channels on codes c and c + 1 in every frame (design review R3).

`panramp linearity` reads the bus and the outputs from the waveform that the deck writes, fits each channel's transfer from bus level to output on each capacitor (an offset and a gain of its own and one curvature that the channels share), reads every frame's bus at every code and prints the DNL and the INL against the end points and against the best-fit line, in LSB of each curve's own span, with the channel, capacitor, frame and code of each peak. It writes every curve to linearity_curves.csv beside the waveform. A missing, short or garbled waveform, or a schedule that leaves a transfer undetermined, stops it with exit code 2 and no figure. doc/linearity.md describes the bench, the loop and its checks.

| Row | Limit | Worst of the locked corners |
|---|---|---|
| dnl | +-0.5 LSB | -0.069 LSB (sf_hot_hv) |
| inl, against the end points | +-1 LSB | +0.325 LSB (ss_cold_lv) |

These figures are from `signoff sim signoff/dac10.toml linearity -j 4 --out build/sim-linearity` on this machine, and doc/linearity_results.md holds every corner. The DNL figures carry a numerical error of up to 0.09 LSB, upwards in size, from the deck's truncation tolerance, which CI's time asks for: at sf_hot_hv a tolerance of 1 gives +0.019 LSB (doc/linearity.md, section The bench). The loop is cheap beside the bench. Timed as whole processes on two cores, alternating, three runs each, `panramp linearity` on the eight corners' waveforms of that run took 0.68 s (median wall time, `farm-bench -n 3 --pin 6,7`), and one transistor-level frame of the same cells at tt (`ngspice -b run.sp` on the deck that `signoff sim signoff/dac10.toml linearity --corner tt --at frames=1` writes, with signoff's start-up file) took 55.7 s. `make linearity-check` converts five more codes at tt in four more frames and finds eleven of the twelve conversions within 0.1 LSB of the loop's output at its code. Code 1000 on channel 1's capacitor B lies 0.105 LSB under it, a listed miss (doc/linearity.md).

![INL and DNL against code at the locked corners](doc/linearity.svg)

## Sequencer

The sequencer runs the conversion frame: it latches the codes at SOC, runs the Gray counter, retimes each channel's match with a flop on CLK and drives the AMUs' phases, EOC and RAMP_RST (rtl/sequencer.sv, doc/sequencer.md). `panramp compile` hardens it with the OpenROAD flow scripts on sky130_fd_sc_hd into a block as wide as the row of AMU slices, with each phase output on the bottom edge over the AMU input that it drives. The flow runs again only when its inputs change. `panramp compile --without-sequencer` builds the analog cells alone, without the top.

`signoff run signoff/sequencer.toml` signs the block off as a digital design (bench, gate-level simulation, coverage, mutants, equivalence, timing at five corners, layout, DRC and LVS): SIGNOFF PASS in 78 s of wall time with `-j 4` on this machine. In signoff/dac10.toml the sequencer is a cell with its routed GDS and its gate netlist, and passes drc, lvs, pex and lef there.

`panramp check-sta` checks the sequencer's sampling edges and swap order in OpenSTA's reports. For each corner, first write the reports with `STA_LIBERTY=LIB STA_NETLIST=NETLIST [STA_SPEF=SPEF] STA_SDC=SDC STA_OUT=build/sta/ss STA_CORNER=ss sta -no_init -no_splash -exit scripts/sta_phases.tcl`, which writes sample_max.json, sample_min.json and swap_min.json with the clock tree propagated. Then run `panramp check-sta --report ss=build/sta/ss --report ff=build/sta/ff --channels 3 --period 78.125`. You must give at least the slow and the fast corner. The skew is the latest falling edge of any ph_track_a or ph_track_b port at max delay less the earliest at min delay, and it must be at most `--skew-max` (1 ns). The earliest port launched at the swap, plus `--swap-cycles` (2) clock periods, must come after the latest falling track edge. Every track port of every channel must be in both sample reports, and eoc, ramp_rst and every ph_hold_a, ph_track_a and ph_track_b port must be in swap_min.json. The command prints a table for each corner and ends in `STA check PASS` or `STA check FAIL`. It exits with 1 on a failed check and 2 when a folder, a report or an argument cannot be read. `make check-sta` does both at the kit's four slow and fast corners: the skew is at most 0.446 ns (ss_n40C_1v60).

## Hold-capacitor array

Each channel has two hold capacitors, A and B, of 2 pF, which the AMU's sizer keeps. A capacitor is four cap_mim_m3_1 units of 15.66 um, placed as two vertical pairs in mirrored columns about the array's centre, so that its centroid is the centre. A ring of dummy units, with both plates on VSS, surrounds the array.

| Port | Net |
|---|---|
| CA*i*_TOP, CB*i*_TOP | MIM top plates (capm, met4), on met4 at the top edge |
| CA*i*_BOT, CB*i*_BOT | MIM bottom plates (met3), on met3 at the top edge |
| VSS | dummy plates and shields, on met5 at the top left corner |

Each plate is joined by a stub to its slot in the channel left of its column, where the met4 top-plate track runs over the met3 bottom-plate track. VSS shields separate the slots, and met5 and met2 buses above the array join each capacitor's two columns. See doc/design.rst for the figures of the 3-channel array.

![hold-capacitor array, 3 channels](doc/holdcaps.png)

## Placing the block in your chip

You place the DAC in your own chip as a hard block from its abstract, build/lef/dac10_3ch.lef: a BLOCK of 703.180 x 651.345 um with 43 pins, the digital pins on met2 along the top edge and the outputs on met3 along the right edge. `make macro-example` shows the way in OpenROAD. The wrapper flow/macro_example/wrapper.v instantiates dac10_3ch and connects CLK, RST_N, SOC, EOC and the code buses D0, D1 and D2 to its own ports. The script flow/macro_example/macro_example.tcl reads the kit's technology and cell LEFs and the abstract, places the block as a fixed macro in R0 with its digital pins towards the die's top edge, places the IO pins on that edge, globally routes the 34 digital nets, and runs the placement check. The run fails if any routing overflow is left. It writes the placed design to build/macro-example/dac_example.def and its figures to build/macro-example/report.txt.

| Setting | Default | Meaning |
|---|---|---|
| MACRO_MARGIN | 40 | Space around the block in um, at least 11.04 |
| ROUTING_LAYERS | met1-met4 | Layers of the global route |
| ROUTING_ADJUSTMENT | 0 | Share of the tracks kept for your own routing, 0 to 1 |

With the defaults the die is 783.840 x 734.400 um, and the 34 nets take 1,407 um of global route with no overflow (`make macro-example` on this version). The references, supplies, bias and outputs (VREF, VRL, VDDA, VDDD, VSS, IBIAS and OUT0 to OUT2) are left open, so you must connect them with your own analog routing and power grid. The target is written for the 3-channel block. OpenROAD warns that dac10_3ch has no Liberty cell (ORD-2011), because the project writes no Liberty view of the block yet.

![The block placed in the example chip, with the chip's IO pins in red](doc/macro_example.png)

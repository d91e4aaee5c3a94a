# Linearity

The rows dnl and inl are judged by a behavioural loop. A transistor-level bench runs the extracted ramp generator into its real bus load and lets the AMUs convert a set of codes on both capacitors. `panramp linearity` then takes the bus at the sampling instant of every code and each channel's measured transfer from bus level to output, and computes the full-code DNL and INL of every channel and capacitor. signoff runs the bench at the eight locked corners as the bench linearity of signoff/dac10.toml, with the loop as its post line.

## The bench

benches/linearity.sp instantiates these extracted cells and joins them as the top does:

| Cell | Extraction | Connection |
|---|---|---|
| ramp | "rc" | IBIAS fed with 1 uA from VDDA, VRL at 0.337 V, RAMP on the bus, BIAS on the row's bias line, so the ramp generator's sink legs bias the AMUs |
| amu_array | "c" (the variable amu_parasitics, as for the AMU slice) | the row of three slices on the bus, with VREF at 0.75 V and 10 pF on each output |
| holdcaps | "c" | each channel's A and B plates on the row's plate pins |

The phases come from ideal sources that follow the sequencer's frame: SOC every 1280 cycles of 78.125 ns from 5 us, code c sampled at cycle 17 + c, EOC, the swap and the ramp's reset at cycle 1042. Every phase edge follows its clock edge by 2.15 ns, the latest falling track edge at ss_n40C_1v60 in `make check-sta`, with a transition of 200 ps, within the 90 to 290 ps that OpenSTA gives at the phase pins. Channel 1 samples 1 ns earlier than the others, the skew limit of the sequencer's timing check. The sequencer itself, its rise and fall times at each corner and the top's routes are not in this bench. The conversion bench on the analog core will add them.

Each channel samples one code a frame, and each output is read 5 us after the EOC that follows:

| Frame | Capacitor | Channel 0 | Channel 1 | Channel 2 |
|---|---|---|---|---|
| 1, 2 | A, then B | 0 | 1 | 255 |
| 3, 4 | A, then B | 256 | 511 | 512 |
| 5, 6 | A, then B | 767 | 768 | 1023 |

Every code of the set 0, 1, 255, 256, 511, 512, 767, 768 and 1023 is converted on both capacitors. Each frame has two neighbouring channels on codes c and c + 1 (design review R3). In frames 1, 2, 5 and 6 the second of them is channel 1, which is 1 ns early, so the kick of the first one's top switch has 77.1 ns to settle. Each channel's codes span at least 767 codes, so that its transfer is fitted over most of the range. A B frame repeats the codes of the A frame before it, so capacitor B is converted in steady state, with OUT already at the level it will hold. Each A frame follows a B frame of other codes.

The deck uses the gear integration rule. With the trapezoidal rule the time step collapsed at a sample or a swap at one corner or another (ff_hot_hv with 100 ps edges, ss_hot_lv with 200 ps edges), and with gear every corner finished. The two rules, both with 200 ps edges, gave figures at the seven corners that both finished which differ by at most 0.04 LSB in INL and 0.08 LSB in DNL (ff_cold_hv, where the DNL peak sits on a kick).

The deck's truncation tolerance is 20 (trtol), with a 500 ns step limit, for CI's time. At tt, alone on one core, the bench took 289 s with it and 396 s with ngspice's default of 7. The error that this leaves was read against runs of the same deck with a tolerance of 1 and a 100 ns step limit (683 s at tt), at tt and at sf_hot_hv, where the two tolerances differ most:

| Corner | Tolerance | DNL (LSB) | INL, end points (LSB) | Kick (LSB) |
|---|---|---|---|---|
| tt | 20, 500 ns (the deck) | +0.031 | +0.091 | 0.031 |
| tt | 7, 500 ns | +0.020 | +0.093 | 0.020 |
| tt | 1, 100 ns | +0.009 | +0.095 | 0.008 |
| sf_hot_hv | 20, 500 ns (the deck) | -0.069 | +0.083 | 0.070 |
| sf_hot_hv | 7, 500 ns | +0.042 | +0.063 | 0.042 |
| sf_hot_hv | 7, 200 ns | +0.042 | +0.063 | 0.042 |
| sf_hot_hv | 20, 200 ns | -0.071 | +0.083 | 0.072 |
| sf_hot_hv | 1, 100 ns | +0.019 | +0.063 | 0.013 |

The step limit changes nothing. The tolerance moves the kick, and with it the DNL peak, which sits on a kick: by up to 0.09 LSB at the deck's tolerance of 20 and 0.02 LSB at 7, both times upwards in size. INL moves by at most 0.02 LSB. The deck's DNL figures therefore carry a numerical error of up to 0.09 LSB, which makes them larger than they are, against the row's 0.5 LSB. These runs were ngspice on the deck that signoff wrote for build/sim-linearity, with only the tolerance and the step limit changed. Those at tt and the one at sf_hot_hv with a tolerance of 1 used signoff's start-up file and one thread, as signoff runs it; the other three at sf_hot_hv used ngspice's own start-up and two threads. They are not in a make target.

## The loop

`panramp linearity` reads the waveform that the deck writes (the bus and the three outputs) and the schedule on its command line, which repeats the deck's clock, delay, skew, first SOC and codes. The test `bench_deck_and_post_line_agree` holds the deck, the post line and the Makefile's copy of the schedule alike.

For each sample it reads the bus at the channel's sampling instant and the output 5 us after the following EOC. Each channel's transfer on each capacitor is fitted by least squares over its three samples. A channel has an offset and a gain of its own, and the three channels of a capacitor share one curvature, because the slices are drawn alike and the bench has no mismatch. With nine samples against seven unknowns, the fit's residual shows how well this holds (transfer_residual_lsb, at most 0.033 LSB at ss_cold_lv). A parabola through each channel's own three samples was tried first. It takes each sample's few hundredths of an LSB of error as curvature and extrapolates it. With a first schedule in which channel 2 converted codes 255, 256 and 1023, it gave 11.5 LSB of INL at tt. With the schedule above it extrapolated channel 2's transfer from code 255 down to code 0 and gave 0.43 LSB at ss_cold_lv, where the shared curvature gave 0.33 LSB.

Each frame's bus is then read at every code and passed through the transfer of every channel whose capacitor tracked in that frame, which gives 18 curves of 1024 outputs. A channel's track edge moves the bus within a nanosecond, through its phase lines' coupling. In a run at tt with 100 ps edges, the bus fell by 0.45 LSB within the 100 ps of an edge and by 1.1 LSB 1.3 ns after it, before the channel's top switch kicked it by 17 LSB about 7 ns after the edge. A channel sampling at another clock edge never sees the first part. The loop therefore reads the bus at each clock edge's first phase edge, ahead of every phase that moves there, and takes a later channel's level on the line to the next clock edge. A channel sampling at the same clock edge as another is the skew case of design review S1, which the conversion bench will judge.

Each curve's INL against the line through its end points, its INL against the best-fit line, and its DNL are in LSB of the curve's own span. The loop prints the following:

| Figure | Meaning |
|---|---|
| dnl_peak_lsb | DNL of largest magnitude, with its sign, over every curve (row dnl, +-0.5 LSB) |
| inl_peak_lsb | INL against the end points, the same way (row inl, +-1 LSB) |
| inl_bestfit_peak_lsb | INL against the best-fit line, not judged |
| transfer_residual_lsb | largest difference between a sample's output and the loop's |
| held_out_lsb | the same, with the transfer fitted without that sample |
| kick_lsb | the bus at a neighbour's sample one code after a sample, against the same instant of a frame of the same capacitor without that sample, less the same difference one code earlier |

It also prints the transfers, every sample against the loop, every curve's peaks, and the worst channel, capacitor, frame and code of each figure. It writes every curve at every code to linearity_curves.csv beside the waveform. A missing, short or garbled waveform, a schedule that leaves a transfer undetermined, or a timing that puts a sample or a read outside its frame stops it with exit code 2 and no figure, so the rows fail.

    panramp linearity build/signoff/dac10/spec/linearity/tt/linearity.txt --period 78.125e-9 --first-soc 5e-6 \
        --delay 2.15e-9 --skew 0,-1e-9,0 --frame 0,1,255 --frame 0,1,255 --frame 256,511,512 \
        --frame 256,511,512 --frame 767,768,1023 --frame 767,768,1023

The unit tests of src/linearity.rs and src/checks/inl_dnl.rs, and tests/linearity.rs, cover a straight ramp with a linear AMU (zero), a ramp with a known parabola (its closed-form INL), a step missing at one code (-1 LSB of DNL there), a known kick, a kick with no frame free of samples near its code (printed as not measured and left out of kick_lsb), the worst capacitor and the worst curve in both orders, a check frame's worst curve in both orders, the sampling and read instants against hand-written times, a bus that dips after an early channel's edge (not seen), a waveform that ends before the last code, garbled lines and schedules.

## Results

`make linearity-results` runs the bench at the eight locked corners and writes the table doc/linearity_results.md and the plot doc/linearity.svg with scripts/linearity_report.py. Both rows hold at every corner, with the worst INL at ss_cold_lv, +0.325 LSB, and the worst DNL at sf_hot_hv, -0.069 LSB, against +-1 and +-0.5 LSB. The figures of the table come from `signoff sim signoff/dac10.toml linearity -j 4 --out build/sim-linearity`, on the deck and the loop as committed.

![INL and DNL against code at the locked corners](linearity.svg)

The INL is a bow of the same sign at every corner but ff_hot_hv, largest at ss_cold_lv, fs_cold_lv and ss_hot_lv. The DNL is flat but for spikes of at most 0.07 LSB at codes 1 to 3, 256, 512 and 768, one code after a sample of the same frame, where the kick of that sample's top switch has not quite settled. Their size agrees with kick_lsb, 0.003 to 0.070 LSB, against the 0.10 LSB that the error budget allots to the kick. Most of the largest spikes is numerical: at sf_hot_hv the kick is 0.013 LSB with a truncation tolerance of 1 (section The bench).

## The loop against more conversions

`make linearity-check` runs the same deck at tt with four more frames (`--at frames=10`), in which the channels convert codes between those of the bench, and holds each conversion against the loop's output at its code on every curve of its channel and capacitor. The frames follow the bench's pattern: A, then B at the same codes.

| Frame | Capacitor | Channel | Code | Output - loop (LSB) |
|---|---|---|---|---|
| 7 | A | 0 | 128 | -0.021 |
| 7 | A | 1 | 383 | +0.030 |
| 7 | A | 2 | 640 | -0.010 |
| 8 | B | 0 | 128 | +0.007 |
| 8 | B | 1 | 383 | -0.011 |
| 8 | B | 2 | 640 | -0.008 |
| 9 | A | 0 | 896 | -0.050 |
| 9 | A | 1 | 1000 | -0.067 |
| 9 | A | 2 | 200 | -0.032 |
| 10 | B | 0 | 896 | -0.047 |
| 10 | B | 1 | 1000 | -0.105 |
| 10 | B | 2 | 200 | +0.034 |

Eleven of the twelve conversions lie within 0.1 LSB of the loop. The conversion of code 1000 on channel 1's capacitor B lies 0.105 LSB under it (check_lsb), just past the 0.1 LSB that the loop is held to, so this stands as a listed miss. These figures come from `signoff sim signoff/dac10.toml linearity --corner tt --at frames=10 -j 1 --out build/linearity-check` on the committed deck and the loop run on its waveform as `make linearity-check` runs it. The same frames gave -0.102 LSB there with the gear rule at the default truncation tolerance, and -0.090 LSB with the trapezoidal rule, with at most 0.064 and 0.055 LSB elsewhere, so about 0.015 LSB of the miss is numerical.

The conversions above code 768 all read low, by 0.05 to 0.10 LSB, on the channels whose transfer has no sample above code 768 (channels 0 and 1). The transfer bends down faster near the top of the range than the shared parabola, which channel 2's sample of code 1023 alone pins there. A shared cubic term, or one gain for all channels, left the miss at 0.097 and 0.094 LSB in a one-off fit of the same samples outside the tool, so the model was kept. A sample near the top of the range on every channel would need more frames at every corner. An error of this size that grows smoothly over the top quarter of the codes can move INL by up to its own size, against the 1 LSB limit and the worst figure of 0.325 LSB, and moves DNL by a few thousandths of an LSB. A sampling instant one clock edge off would move the loop's output by 1 LSB, and a transfer with a gain off by a factor of 2 by hundreds of LSB, so the check would show either.

### Capacitor B after a rising step

An earlier version of the check frames converted other codes on B than on A in the frame before (`--at frames=8`, the same deck otherwise, trapezoidal rule). There, capacitor B read lower after its output stepped up at the swap than it reads in steady state in frame 10 of the trapezoidal run above: -0.186 against -0.043 LSB on channel 0 at code 896, after a step of +0.60 V from code 128, and -0.132 against -0.090 LSB on channel 1 at code 1000, after +0.48 V. Capacitor A read -0.05 LSB after rising steps of 0.35 to 0.60 V (frame 9) and moved by at most 0.03 LSB after falling steps of 0.3 to 0.5 V (frame 7). `panramp couplings` on the extracted row and array finds no coupling from CB0_BOT, or from the hold node, to OUT0, so the cause is not the wiring between them, and it was not found. The loop is static, so INL and DNL leave this out. How far B reads low after a full-scale rising step was not measured. It stands on signoff/pending as panramp:design:b-after-step, for the conversion bench, which converts changing codes on the analog core.

## Run time

A corner takes about 5 core-minutes. At tt, alone on one core, the deck took 289 s (section The bench). The eight corners of `signoff sim signoff/dac10.toml linearity -j 4 --out build/sim-linearity` took 36.7 core-minutes together, counted from each corner's deck to the end of its log, with four corners side by side and the check run beside them. That is about three times the 6 minutes on 2 cores that the architecture document's CI table gives the linearity line: the bench needs six frames a corner, because each channel converts one code a frame on one capacitor and the issue's set has nine codes on two capacitors, at 46 core-seconds a frame against the 37 of the table's estimate. The loop takes under a second for all eight corners, against about a minute for one transistor-level frame of the same cells (the README, section Linearity). In CI on 9435eb9 the bench added about 1,100 s of wall time on two cores, two fifths of CI's 45.4 minutes (the README, section on the build). The benches of the conversion, zero-code and glitch rows, still to come, will not fit beside it unless they share its frames or it moves onto theirs; this stands on signoff/pending as panramp:ci:linearity-time. The built top already fails the glitch row, a stretch row, at tt: a quiet channel's output moves by more than 0.5 LSB when both neighbours step from code 0 to 1023 at one EOC, and by several LSB at every EOC from its own swap (signoff/pending, panramp:spec:glitch).

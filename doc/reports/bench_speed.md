# AMU bench run times

Most of the ngspice steps of the AMU benches are taken in two kinds of stretch. In the few nanoseconds after each phase edge, the slice's drivers switch and the step falls to about 50 ps. Between edges nothing changes but the output's droop, and the step limit of `.tran` alone sets the step. The step limit of five benches was raised so that fewer points are computed between edges. Codes, frames, phases, read instants, tolerances, cells, corners and samples are those of the earlier decks.

## Results

Each bench was run with `signoff sim signoff/dac10.toml BENCH -j 4 --out DIR` at every corner that its rows name, with the earlier deck and with the new one, and every printed figure was compared. That is the eight locked corners, or the 40 mismatch samples at tt for offset. The core-seconds are the CPU time of ngspice summed over those runs. The run decks that signoff wrote were run again with `taskset -c 2-5 ngspice -b run.sp`, the earlier and the new deck side by side, two runs of each at a time. The machine was shared with other jobs, so the times can vary by about 20% from one run to the next. The iteration counts do not vary.

| Bench | Step limit | Core-seconds, before | Core-seconds, after | Transient iterations | Largest figure change |
|---|---|---|---|---|---|
| first_frame | 50 ns to 200 ns | 225 | 157 | 118,754 to 73,648 | 0.0015 LSB (first_error_vss_lsb, ff_cold_hv), 0.019 mV (halfway_out_vdda, fs_cold_lv) |
| offset | 20 ns to 200 ns | 311 | 194 | 90,183 to 52,530 | 0.0023 mV (sample 32), and 3.9560 to 3.9552 mV for 3 sigma |
| settling | 50 ns to 200 ns | 166 | 136 | 166,534 to 129,726 | 0.0021 LSB (rise_drift_free_lsb, fs_cold_lv), 0.0004 mV |
| supply | 50 ns to 200 ns | 64 | 37 | 60,109 to 31,336 | 0.0004 uA |
| amu_timing | 1 ns to 10 ns | 71 | 32 | 72,543 to 22,773 | none to the last printed digit |
| ab_match | 500 ns, unchanged | 591 | 591 | 135,426 | none |

The ab_match times are from one run of its eight corners, four at a time. The five changed benches took 837 core-seconds before and 556 after. Scaled to the core-seconds of CI's last run, they save about 270 core-seconds, or a little over 2 minutes of the spec check's wall time on two cores. The offset bench gains less than its iterations suggest because each of its 40 runs also spends about 1.5 s reading the models and the netlist.

## Changes that were not kept

These were tried on the same run decks with ngspice alone. Each moved a figure beyond 0.005 LSB, or came too close to it to be kept:

| Bench | Change | Figure that moved |
|---|---|---|
| first_frame | step limit 500 ns | first_error_vdda_lsb by 0.0050 LSB at ff_cold_hv (0.0060 to 0.0011) |
| ab_match | step limit 2 us | first_later_0_lsb by 0.022 LSB and frame1_0_lsb by 0.018 LSB at ff_cold_hv |
| ab_match | step limit 1 us | frame1_0_lsb by 0.011 LSB at ff_cold_hv, 0.0017 LSB at tt |
| ab_match | step limit 5 us | first_later_0_lsb by 0.0046 LSB at tt |
| ab_match | trtol 20 | first_later_2_lsb by 0.0063 LSB at tt |
| ab_match | trtol 50 | frame2_1_lsb by 0.0067 LSB at tt |
| ab_match | reltol 3e-5 | first_later_2_lsb by 0.0058 LSB at tt |
| ab_match | reltol 1e-4 | first_later_lsb by 0.0069 LSB at tt |
| ab_match | method gear | ab_steady_lsb by 0.0084 LSB at tt, with 30% more iterations |
| ramp | step limit 100 ns | deviation_lsb by 0.0004 LSB at tt, four times the integration error that its deck allows |

An abstol of 1e-12 A in ab_match left every figure within 0.001 LSB at tt but saved only 2% of the iterations. Saving only the outputs that the benches read leaves the iterations as they were, and the time did not change measurably.

## ab_match

About four fifths of the bench's points fall near its 17 phase edges, most of them in the first 7 ns after each, and the quiet stretches already run at the 500 ns limit. A step limit of 250 ns moved frame1_0_lsb by 0.0093 LSB and first_later_lsb by 0.0085 LSB at ff_cold_hv, about as far as 1 us did, and a trtol of 2 moved ab_steady_lsb by 0.0027 LSB at tt. The deck's figures at ff_cold_hv therefore carry about 0.01 LSB of numerical error, and no change of the step control can be held within 0.005 LSB of them there. The deck is left as it was. Note that its comment on the 500 ns limit holds at tt only. The row's own figure, ab_steady_lsb, moved by at most 0.0024 LSB (at ff_cold_hv) in these runs, against its limit of 0.25 LSB.

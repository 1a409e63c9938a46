# Post-processing cases

Every folder here but the datasheet and model ones was written by make_cases.tcl (run `tclsh tests/cases/make_cases.tcl` to rewrite them), so the script is edited and not the files.

The PRBS cases hold the prbs_meta.txt and prbs_wave.txt pair of one PRBS run, or a damaged copy, for tests/prbs_post.test. Every one has a bit rate of 400 Mb/s, vdd 3.3 V, tstart 5 ns, 20 preamble bits and 127 counted bits. The output is an ideal PRBS7 with 100 ps linear edges, sampled every 25 ps on the edges and once in the middle of every bit.

The ramp cases hold the cm_ramp_meta.txt, cm_ramp_in.txt and cm_ramp_out.txt files of one common-mode ramp run, for tests/cm_ramp_post.test. The clock has a 5 ns period with input crossings at 1.5 and 4.0 ns in each period and 100 ps linear edges, the ramp runs from 0.1 V at 5 ns to 3.2 V at 55 ns, and the output swings from 0 to 3.3 V.

The fit cases hold the files of the model bench's clock and offset runs, for tests/model_measure.test. The clock has 100 ps linear edges, crossings every 2.5 ns from 1.25 ns, rising first, and one 47 ns window for each of the common modes 0.1, 0.8, 1.6, 2.4 and 3.2 V. Each offset sweep rises by 1 V/mV through 1.65 V at the trip point. The compare cases hold one prbs run of the model bench, 40 bits of PRBS7 at 400 Mb/s and 1.2 V common mode with 100 ps linear edges, and a parameter file for the model whose delays at ±350 mV are 0.8 times those at ±100 mV.

The datasheet cases are run folders of a sign-off, written by hand for tests/datasheet.test in the form that signoff writes. Each holds report.json and spec/table.md, and all but datasheet_no_values hold spec/values.csv. The run has the corners tt and slow_hot and five rows, one of them stretch and one never measured, whose limit only the table gives.

The model cases are written by hand for tests/lvds_rx_model.test. Every one but model_replay holds an lvds_rx_params.txt for the real-number model, and model_replay holds the sample files of the replay bench. model_fit gives its keys out of the usual order, with a blank line, a tab between words and two comments (one with no space after the #), and every other parameter file but model_old_format and model_pinned is a damaged copy of it. model_pinned is read by the testbench's second receiver through its PARAMS parameter. The replay samples are read with the fit of model_fit.

| Case | Content |
|---|---|
| ideal | output delayed by 0.9 ns |
| bit_flipped | as ideal, with bit 80 (the 61st counted bit) flipped |
| stuck_low | output held at 0 V |
| stuck_high | output held at 3.3 V |
| inverted | as ideal, inverted |
| jitter_plus_first | delay 0.6 ns, edges moved by +0.25 and -0.25 ns in turn |
| jitter_minus_first | delay 0.6 ns, edges moved by -0.25 and +0.25 ns in turn |
| jitter_wrap | delay 2.5 ns (1 UI), edges moved by +0.25 and -0.25 ns in turn, so the crossings straddle the phase wrap |
| late | output delayed by 2.75 ns (1.1 UI), keys reordered in exponent form |
| short | as ideal, record cut at 371 ns before the last counted bit |
| no_wave | meta file alone |
| no_key | as ideal, vdd missing from the meta file |
| meta_garbled | as ideal, meta line cut short |
| wave_garbled | as ideal, one character of line 200 corrupted |
| wave_columns | as ideal, last line cut after the time |
| wave_backwards | as ideal, lines 200 and 201 swapped |
| ramp_ideal | rising delay 1.0 ns, falling delay 1.2 ns |
| ramp_growing | rising delay 1.0 ns, falling delay from 1.0 ns up by 40 ps a period |
| ramp_shrinking | rising delay 1.0 ns, falling delay from 1.48 ns down by 40 ps a period |
| ramp_missing | as ramp_ideal, the output pulse of the period starting at 26.5 ns left out |
| ramp_outside | as ramp_ideal, the ramp starting after the record ends |
| ramp_no_out | meta and input files alone |
| ramp_garbled | as ramp_ideal, one character of output line 20 corrupted |
| fit_ideal | rising delay 1.0 to 1.4 ns and falling delay 0.9 to 1.3 ns, offsets 2, 1, -1, 0.5 and 3 mV |
| fit_garbled | as fit_ideal, one character of clock line 300 corrupted |
| fit_no_offset | as fit_ideal, the offset sweep at 1.6 V missing |
| fit_two_trips | as fit_ideal, the sweep at 2.4 V falling back low from 1.5 mV |
| compare_ideal | transistors 1.0 ns rising and 0.9 ns falling, the model fitted alike |
| compare_slow_rise | as compare_ideal, the model's rising delay doubled to 2.0 ns |
| compare_inverted | as compare_ideal, the transistors' output inverted |
| datasheet_run | delays 0.9, 1.1 and 1.0 ns at tt and 1.3 and 1.2 ns at slow_hot, duty cycles 46.0 and 54.5 % at tt and 45.2 and 52.0 % at slow_hot, a summing level of 0.5 V at tt behind a quoted where field, no model_delay value |
| datasheet_garbled | as datasheet_run, one character of values.csv line 3 corrupted |
| datasheet_no_values | report.json and spec/table.md alone |
| model_fit | rising delay 1.05 to 1.41 ns and falling delay 0.71 to 0.97 ns at 100 mV, 0.90 to 1.20 ns and 0.61 to 0.83 ns at 350 mV, offsets 4, 8, 16, 12 and 6 mV at 0.1, 0.8, 1.6, 2.4 and 3.2 V |
| model_no_key | as model_fit, offset_mv missing |
| model_repeated_key | as model_fit, rise_small_ns given twice |
| model_unknown_key | as model_fit, with a delay_ns line |
| model_four_numbers | as model_fit, four numbers in cm_v |
| model_six_numbers | as model_fit, six numbers in offset_mv |
| model_garbled | as model_fit, one character of the third rise_small_ns number corrupted |
| model_not_increasing | as model_fit, 1.6 and 2.4 V swapped in cm_v |
| model_repeated_point | as model_fit, 1.6 V twice in cm_v |
| model_zero_delay | as model_fit, a falling delay of 0 at 1.6 V and 350 mV |
| model_vid_one_number | as model_fit, one number in vid_v |
| model_vid_not_increasing | as model_fit, the two vid_v numbers swapped |
| model_vid_zero | as model_fit, a first vid_v of 0 |
| model_vid_negative | as model_fit, a first vid_v of -0.1 V |
| model_old_format | the fit of model_fit in the former format, with rise_ns and fall_ns and no amplitudes |
| model_pinned | the delays of model_fit 1 ns longer and its offsets, keys in the usual order without comments |
| model_replay | ±100 mV edges of 100 ps at 1.2 and 0.45 V common mode with one time given twice (wave.txt), and copies with line 5 corrupted, lines 4 and 5 swapped and one sample only |

# CPU time of the sign-off run of commit 307a661

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run` with an empty HOME on 8 cores (38.8 minutes, 11378 s of user and 94 s
of system time, 191 CPU minutes). `make levels` ran on one core for its first 3.3 minutes. The benches that this
commit did not change took 1.2 to 1.3 times their CPU time in the run of commit aa400b4 (ota1_dc 148 s against
115 s, ota2_ac 111 s against 88 s, noise 45 s against 34 s), so the machine ran slower than in that run; the
whole-circuit benches took 1.32 (top_dc) to 1.38 (top_tone) times theirs.

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | ss_cold_dcsign_-1 | 276.8 | 265.0 | 276.5 | 1.587 |
| mash/top_dc | tt | 274.2 | 265.3 | 273.9 | 1.588 |
| mash/top_dc | tt_dcsign_-1 | 272.6 | 265.1 | 272.4 | 1.587 |
| mash/top_dc | ss_cold_dcsign_1 | 271.2 | 260.9 | 270.8 | 1.562 |
| mash/top_dc | tt_dcsign_1_sample_1 | 269.2 | 260.2 | 268.8 | 1.558 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 268.8 | 259.7 | 268.5 | 1.555 |
| mash/top_dc | tt_dcsign_1_sample_2 | 268.1 | 259.8 | 267.6 | 1.556 |
| mash/top_dc | tt_dcsign_1_sample_4 | 265.6 | 256.2 | 265.2 | 1.534 |
| mash/top_dc | tt_dcsign_1 | 265.3 | 257.0 | 265.1 | 1.539 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 263.7 | 255.9 | 263.3 | 1.532 |
| mash/top_dc | ff_hot_dcsign_-1 | 262.2 | 252.7 | 262.0 | 1.513 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 259.2 | 251.9 | 258.9 | 1.508 |
| mash/top_dc | ff_hot_dcsign_1 | 256.8 | 249.1 | 256.6 | 1.492 |
| mash/top_dc | tt_dcsign_-1_sample_2 | 256.5 | 249.2 | 256.3 | 1.492 |
| mash/top_dc | tt_dcsign_1_sample_3 | 254.6 | 245.6 | 254.4 | 1.471 |
| mash/top_dc | total | 3984.9 | 3853.9 | 3980.3 |  |
| mash/top_tone | ss_cold | 1033.9 | 909.0 | 921.3 | 1.575 |
| mash/top_tone | tt | 1012.4 | 875.6 | 888.9 | 1.517 |
| mash/top_tone | ff_hot | 1007.5 | 882.6 | 894.5 | 1.530 |
| mash/top_tone | total | 3053.8 | 2667.2 | 2704.7 |  |
| mash/model | ss_cold | 213.6 |  |  |  |
| mash/model | tt | 209.7 |  |  |  |
| mash/model | ff_hot | 208.7 |  |  |  |
| mash/model | tt_sample_4 | 159.6 |  |  |  |
| mash/model | tt_sample_5 | 159.1 |  |  |  |
| mash/model | tt_sample_1 | 158.7 |  |  |  |
| mash/model | tt_sample_2 | 157.0 |  |  |  |
| mash/model | tt_sample_3 | 148.6 |  |  |  |
| mash/model | tt_sample_8 | 132.1 |  |  |  |
| mash/model | tt_sample_6 | 128.6 |  |  |  |
| mash/model | tt_sample_7 | 127.3 |  |  |  |
| mash/model | total | 1803.0 |  |  |  |
| mash/top_tone_low | ss_cold_level_dbfs_-30 | 631.5 | 617.6 | 631.0 |  |
| mash/top_tone_low | total | 631.5 | 617.6 | 631.0 |  |
| mash/faults | ch_ten_units | 581.0 |  |  |  |
| mash/faults | bias_no_startup | 1.2 |  |  |  |
| mash/faults | dcf_y2_late | 0.6 |  |  |  |
| mash/faults | total | 582.8 |  |  |  |
| mash/agreement | tt | 113.4 |  |  |  |
| mash/agreement | ff_hot | 110.7 |  |  |  |
| mash/agreement | ss_cold | 108.9 |  |  |  |
| mash/agreement | total | 333.1 |  |  |  |
| mash/quantizer1_block | ss_cold | 94.6 | 90.0 |  |  |
| mash/quantizer1_block | tt | 94.3 | 90.0 |  |  |
| mash/quantizer1_block | ff_hot | 92.8 | 89.3 |  |  |
| mash/quantizer1_block | total | 281.7 | 269.3 |  |  |
| mash/quantizer2_block | ss_cold | 76.3 | 72.1 |  |  |
| mash/quantizer2_block | tt | 75.5 | 71.8 |  |  |
| mash/quantizer2_block | ff_hot | 74.6 | 71.2 |  |  |
| mash/quantizer2_block | total | 226.4 | 215.1 |  |  |
| mash/ota1_dc | ss_cold | 65.3 |  |  |  |
| mash/ota1_dc | tt | 42.9 |  |  |  |
| mash/ota1_dc | ff_hot | 39.7 |  |  |  |
| mash/ota1_dc | total | 147.9 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 21.2 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 19.5 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 18.9 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 18.3 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 17.3 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 15.5 |  |  |  |
| mash/ota2_ac | total | 110.7 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 19.8 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 15.8 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 15.4 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 13.6 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 13.3 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 12.3 |  |  |  |
| mash/ota1_ac | total | 90.2 |  |  |  |
| mash/logic_flow | tt | 73.8 |  |  |  |
| mash/logic_flow | total | 73.8 |  |  |  |
| mash/ota1_slew | ff_hot | 20.3 |  |  |  |
| mash/ota1_slew | ss_cold | 18.9 |  |  |  |
| mash/ota1_slew | tt | 18.9 |  |  |  |
| mash/ota1_slew | total | 58.2 |  |  |  |
| integrator1/integrator1_step | ff_hot | 16.7 |  |  |  |
| integrator1/integrator1_step | tt | 15.0 |  |  |  |
| integrator1/integrator1_step | ss_cold | 14.2 |  |  |  |
| integrator1/integrator1_step | total | 45.8 |  |  |  |
| mash/noise | tt | 15.1 |  |  |  |
| mash/noise | ss_cold | 14.8 |  |  |  |
| mash/noise | ff_hot | 14.7 |  |  |  |
| mash/noise | total | 44.7 |  |  |  |
| mash/clockgen_block | tt | 7.9 |  |  |  |
| mash/clockgen_block | ss_cold | 7.5 |  |  |  |
| mash/clockgen_block | ff_hot | 7.2 |  |  |  |
| mash/clockgen_block | total | 22.7 |  |  |  |
| mash/dacdrv_block | tt | 2.7 |  |  |  |
| mash/dacdrv_block | ff_hot | 2.7 |  |  |  |
| mash/dacdrv_block | ss_cold | 2.5 |  |  |  |
| mash/dacdrv_block | total | 7.9 |  |  |  |
| integrator1/faults | ci1_unit_missing | 3.8 |  |  |  |
| integrator1/faults | total | 3.8 |  |  |  |
| mash/bias_start | ss_cold | 0.6 |  |  |  |
| mash/bias_start | ff_hot | 0.4 |  |  |  |
| mash/bias_start | tt | 0.4 |  |  |  |
| mash/bias_start | total | 1.4 |  |  |  |
| mash/logic_bench | tt | 0.8 |  |  |  |
| mash/logic_bench | total | 0.8 |  |  |  |
| all | total | 11504.8 |  |  |  |

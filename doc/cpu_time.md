# CPU time of the sign-off run of the tree of commit d8e1cea

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run` with an empty HOME on 8 cores and nothing else running (38.5 minutes,
13499 s of user and 100 s of system time, 227 CPU minutes). The run checked out the tree of commit d8e1cea before it
was committed, with the same benches, configuration, cells and measurement code. The benches that commit d8e1cea did not
change took 0.85 to 1.01 times their CPU time in the run of commit 307a661 (ota1_dc 141 s against 148 s, model 1611 s
against 1803 s); top_tone_tol is new (1903 s), and top_dc, whose Newton tolerance is ten times tighter, took 1.10
times its time there.

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | tt_dcsign_-1_sample_2 | 318.7 | 310.2 | 318.5 | 1.857 |
| mash/top_dc | ff_hot_dcsign_-1 | 314.7 | 307.4 | 314.5 | 1.840 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 299.6 | 291.5 | 299.4 | 1.745 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 295.5 | 285.6 | 295.2 | 1.710 |
| mash/top_dc | tt_dcsign_1_sample_3 | 294.5 | 285.7 | 294.3 | 1.711 |
| mash/top_dc | ss_cold_dcsign_1 | 293.6 | 285.6 | 293.4 | 1.710 |
| mash/top_dc | tt_dcsign_-1 | 293.4 | 286.2 | 293.1 | 1.714 |
| mash/top_dc | tt_dcsign_1_sample_2 | 293.4 | 284.7 | 293.2 | 1.705 |
| mash/top_dc | ss_cold_dcsign_-1 | 293.3 | 284.5 | 293.0 | 1.704 |
| mash/top_dc | tt_dcsign_1 | 291.7 | 284.4 | 291.6 | 1.703 |
| mash/top_dc | tt_dcsign_1_sample_1 | 284.6 | 273.2 | 284.5 | 1.636 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 284.4 | 276.6 | 284.2 | 1.656 |
| mash/top_dc | tt | 283.7 | 271.2 | 283.5 | 1.624 |
| mash/top_dc | ff_hot_dcsign_1 | 282.3 | 274.4 | 282.1 | 1.643 |
| mash/top_dc | tt_dcsign_1_sample_4 | 279.3 | 270.7 | 279.1 | 1.621 |
| mash/top_dc | total | 4402.7 | 4271.9 | 4399.5 |  |
| mash/top_tone | ss_cold | 1023.5 | 880.2 | 891.8 | 1.525 |
| mash/top_tone | ff_hot | 1009.6 | 868.4 | 879.2 | 1.505 |
| mash/top_tone | tt | 999.6 | 871.8 | 882.7 | 1.511 |
| mash/top_tone | total | 3032.6 | 2620.4 | 2653.7 |  |
| mash/top_tone_tol | ss_cold_level_dbfs_-30 | 646.4 |  |  |  |
| mash/top_tone_tol | tt_level_dbfs_-30 | 644.4 |  |  |  |
| mash/top_tone_tol | ff_hot_level_dbfs_-30 | 612.5 |  |  |  |
| mash/top_tone_tol | total | 1903.3 |  |  |  |
| mash/model | ss_cold | 188.8 |  |  |  |
| mash/model | ff_hot | 184.7 |  |  |  |
| mash/model | tt | 184.5 |  |  |  |
| mash/model | tt_sample_5 | 137.5 |  |  |  |
| mash/model | tt_sample_8 | 137.4 |  |  |  |
| mash/model | tt_sample_4 | 133.0 |  |  |  |
| mash/model | tt_sample_6 | 132.4 |  |  |  |
| mash/model | tt_sample_1 | 130.4 |  |  |  |
| mash/model | tt_sample_2 | 128.8 |  |  |  |
| mash/model | tt_sample_3 | 127.1 |  |  |  |
| mash/model | tt_sample_7 | 125.9 |  |  |  |
| mash/model | total | 1610.5 |  |  |  |
| mash/top_tone_low | ss_cold_level_dbfs_-30 | 635.5 | 623.8 | 635.3 |  |
| mash/top_tone_low | total | 635.5 | 623.8 | 635.3 |  |
| mash/faults | ch_ten_units | 568.0 |  |  |  |
| mash/faults | bias_no_startup | 1.5 |  |  |  |
| mash/faults | dcf_y2_late | 0.7 |  |  |  |
| mash/faults | total | 570.2 |  |  |  |
| mash/agreement | tt | 113.0 |  |  |  |
| mash/agreement | ff_hot | 109.2 |  |  |  |
| mash/agreement | ss_cold | 108.5 |  |  |  |
| mash/agreement | total | 330.7 |  |  |  |
| mash/quantizer1_block | ff_hot | 96.1 | 92.9 |  |  |
| mash/quantizer1_block | tt | 94.9 | 91.0 |  |  |
| mash/quantizer1_block | ss_cold | 94.4 | 91.2 |  |  |
| mash/quantizer1_block | total | 285.4 | 275.0 |  |  |
| mash/quantizer2_block | tt | 79.2 | 75.4 |  |  |
| mash/quantizer2_block | ff_hot | 78.8 | 75.8 |  |  |
| mash/quantizer2_block | ss_cold | 78.2 | 74.8 |  |  |
| mash/quantizer2_block | total | 236.1 | 226.0 |  |  |
| mash/ota1_dc | ss_cold | 61.3 |  |  |  |
| mash/ota1_dc | tt | 45.2 |  |  |  |
| mash/ota1_dc | ff_hot | 34.1 |  |  |  |
| mash/ota1_dc | total | 140.5 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 19.3 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 17.4 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 17.1 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 16.8 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 14.6 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 14.4 |  |  |  |
| mash/ota2_ac | total | 99.6 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 16.8 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 15.4 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 14.5 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 13.5 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 11.9 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 11.8 |  |  |  |
| mash/ota1_ac | total | 83.9 |  |  |  |
| mash/logic_flow | tt | 72.3 |  |  |  |
| mash/logic_flow | total | 72.3 |  |  |  |
| mash/ota1_slew | ff_hot | 18.2 |  |  |  |
| mash/ota1_slew | tt | 18.1 |  |  |  |
| mash/ota1_slew | ss_cold | 17.6 |  |  |  |
| mash/ota1_slew | total | 53.9 |  |  |  |
| mash/noise | ss_cold | 12.8 |  |  |  |
| mash/noise | tt | 12.6 |  |  |  |
| mash/noise | ff_hot | 12.6 |  |  |  |
| mash/noise | total | 37.9 |  |  |  |
| integrator1/integrator1_step | ff_hot | 12.2 |  |  |  |
| integrator1/integrator1_step | ss_cold | 11.3 |  |  |  |
| integrator1/integrator1_step | tt | 10.8 |  |  |  |
| integrator1/integrator1_step | total | 34.3 |  |  |  |
| mash/clockgen_block | tt | 7.3 |  |  |  |
| mash/clockgen_block | ss_cold | 7.3 |  |  |  |
| mash/clockgen_block | ff_hot | 7.0 |  |  |  |
| mash/clockgen_block | total | 21.6 |  |  |  |
| mash/dacdrv_block | ss_cold | 2.6 |  |  |  |
| mash/dacdrv_block | ff_hot | 2.5 |  |  |  |
| mash/dacdrv_block | tt | 2.5 |  |  |  |
| mash/dacdrv_block | total | 7.5 |  |  |  |
| integrator1/faults | ci1_unit_missing | 2.5 |  |  |  |
| integrator1/faults | total | 2.5 |  |  |  |
| mash/bias_start | tt | 0.3 |  |  |  |
| mash/bias_start | ss_cold | 0.3 |  |  |  |
| mash/bias_start | ff_hot | 0.3 |  |  |  |
| mash/bias_start | total | 0.9 |  |  |  |
| mash/logic_bench | tt | 0.4 |  |  |  |
| mash/logic_bench | total | 0.4 |  |  |  |
| all | total | 13562.5 |  |  |  |

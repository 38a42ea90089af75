# CPU time of the sign-off run of commit 74fc6ef

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run`.

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | tt | 283.6 | 276.4 | 283.3 | 1.655 |
| mash/top_dc | tt_dcsign_1_sample_3 | 282.0 | 272.5 | 281.7 | 1.632 |
| mash/top_dc | tt_dcsign_1_sample_2 | 280.8 | 269.6 | 280.5 | 1.615 |
| mash/top_dc | ff_hot_dcsign_1 | 280.2 | 271.7 | 280.0 | 1.627 |
| mash/top_dc | tt_dcsign_-1_sample_2 | 277.0 | 267.8 | 276.7 | 1.603 |
| mash/top_dc | tt_dcsign_1_sample_4 | 275.3 | 266.8 | 275.0 | 1.597 |
| mash/top_dc | ff_hot_dcsign_-1 | 275.3 | 265.4 | 275.0 | 1.589 |
| mash/top_dc | ss_cold_dcsign_-1 | 273.4 | 263.5 | 273.2 | 1.578 |
| mash/top_dc | tt_dcsign_1 | 270.2 | 260.6 | 269.9 | 1.560 |
| mash/top_dc | tt_dcsign_1_sample_1 | 268.8 | 261.6 | 268.6 | 1.567 |
| mash/top_dc | ss_cold_dcsign_1 | 267.4 | 260.1 | 267.2 | 1.557 |
| mash/top_dc | tt_dcsign_-1 | 258.2 | 249.6 | 257.9 | 1.495 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 256.9 | 249.0 | 256.7 | 1.491 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 251.1 | 243.9 | 250.9 | 1.461 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 244.9 | 237.8 | 244.7 | 1.424 |
| mash/top_dc | total | 4044.9 | 3916.3 | 4041.3 |  |
| mash/top_tone | tt | 998.0 | 831.0 | 841.8 | 1.440 |
| mash/top_tone | ss_cold | 998.0 | 843.9 | 854.8 | 1.463 |
| mash/top_tone | ff_hot | 969.6 | 807.5 | 820.2 | 1.399 |
| mash/top_tone | total | 2965.6 | 2482.4 | 2516.8 |  |
| mash/model | tt_sample_5 | 219.9 |  |  |  |
| mash/model | tt_sample_8 | 212.8 |  |  |  |
| mash/model | tt_sample_7 | 210.7 |  |  |  |
| mash/model | tt_sample_1 | 210.6 |  |  |  |
| mash/model | ss_cold | 207.4 |  |  |  |
| mash/model | tt_sample_6 | 201.9 |  |  |  |
| mash/model | ff_hot | 201.4 |  |  |  |
| mash/model | tt_sample_4 | 199.4 |  |  |  |
| mash/model | tt_sample_2 | 198.0 |  |  |  |
| mash/model | tt | 197.9 |  |  |  |
| mash/model | tt_sample_3 | 192.9 |  |  |  |
| mash/model | total | 2252.8 |  |  |  |
| mash/faults | ch_ten_units | 573.9 |  |  |  |
| mash/faults | bias_no_startup | 1.0 |  |  |  |
| mash/faults | dcf_y2_late | 0.4 |  |  |  |
| mash/faults | total | 575.3 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 72.2 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 68.0 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 64.6 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 62.0 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 57.5 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 55.4 |  |  |  |
| mash/ota2_ac | total | 379.7 |  |  |  |
| mash/agreement | ff_hot | 111.0 |  |  |  |
| mash/agreement | ss_cold | 103.6 |  |  |  |
| mash/agreement | tt | 100.7 |  |  |  |
| mash/agreement | total | 315.3 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 51.7 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 50.4 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 47.1 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 44.7 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 41.5 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 40.5 |  |  |  |
| mash/ota1_ac | total | 276.0 |  |  |  |
| mash/quantizer1_block | tt | 90.6 | 85.6 |  |  |
| mash/quantizer1_block | ss_cold | 87.6 | 84.1 |  |  |
| mash/quantizer1_block | ff_hot | 84.3 | 80.4 |  |  |
| mash/quantizer1_block | total | 262.5 | 250.2 |  |  |
| mash/ota1_dc | ss_cold | 103.1 |  |  |  |
| mash/ota1_dc | ff_hot | 81.6 |  |  |  |
| mash/ota1_dc | tt | 70.4 |  |  |  |
| mash/ota1_dc | total | 255.1 |  |  |  |
| mash/quantizer2_block | ss_cold | 88.5 | 85.0 |  |  |
| mash/quantizer2_block | ff_hot | 84.5 | 81.2 |  |  |
| mash/quantizer2_block | tt | 78.8 | 74.5 |  |  |
| mash/quantizer2_block | total | 251.9 | 240.6 |  |  |
| mash/noise | tt | 45.7 |  |  |  |
| mash/noise | ff_hot | 44.3 |  |  |  |
| mash/noise | ss_cold | 42.0 |  |  |  |
| mash/noise | total | 131.9 |  |  |  |
| mash/logic_flow | tt | 77.1 |  |  |  |
| mash/logic_flow | total | 77.1 |  |  |  |
| integrator1/integrator1_step | tt | 10.4 |  |  |  |
| integrator1/integrator1_step | ss_cold | 10.1 |  |  |  |
| integrator1/integrator1_step | ff_hot | 9.9 |  |  |  |
| integrator1/integrator1_step | total | 30.3 |  |  |  |
| mash/clockgen_block | ff_hot | 8.4 |  |  |  |
| mash/clockgen_block | tt | 8.4 |  |  |  |
| mash/clockgen_block | ss_cold | 7.6 |  |  |  |
| mash/clockgen_block | total | 24.4 |  |  |  |
| mash/dacdrv_block | ff_hot | 3.6 |  |  |  |
| mash/dacdrv_block | tt | 2.8 |  |  |  |
| mash/dacdrv_block | ss_cold | 2.7 |  |  |  |
| mash/dacdrv_block | total | 9.2 |  |  |  |
| integrator1/faults | ci1_unit_missing | 2.9 |  |  |  |
| integrator1/faults | total | 2.9 |  |  |  |
| mash/bias_start | ss_cold | 0.4 |  |  |  |
| mash/bias_start | ff_hot | 0.4 |  |  |  |
| mash/bias_start | tt | 0.4 |  |  |  |
| mash/bias_start | total | 1.3 |  |  |  |
| mash/logic_bench | tt | 0.6 |  |  |  |
| mash/logic_bench | total | 0.6 |  |  |  |
| all | total | 11856.9 |  |  |  |

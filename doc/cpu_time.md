# CPU time of the sign-off run of commit c3d5f69

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run`.

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | tt_dcsign_1_sample_3 | 299.3 | 291.4 | 299.0 | 1.745 |
| mash/top_dc | tt_dcsign_1_sample_1 | 276.5 | 269.2 | 276.2 | 1.612 |
| mash/top_dc | tt_dcsign_1_sample_2 | 276.2 | 268.0 | 275.9 | 1.605 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 271.0 | 263.3 | 270.8 | 1.577 |
| mash/top_dc | tt_dcsign_1_sample_4 | 268.8 | 260.5 | 268.6 | 1.560 |
| mash/top_dc | tt | 263.5 | 255.5 | 263.3 | 1.530 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 260.9 | 253.9 | 260.5 | 1.520 |
| mash/top_dc | ss_cold_dcsign_-1 | 257.4 | 249.9 | 257.2 | 1.497 |
| mash/top_dc | tt_dcsign_-1_sample_2 | 256.4 | 249.4 | 256.2 | 1.493 |
| mash/top_dc | ss_cold_dcsign_1 | 249.9 | 242.3 | 249.7 | 1.451 |
| mash/top_dc | ff_hot_dcsign_1 | 241.6 | 234.4 | 241.3 | 1.404 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 241.0 | 234.4 | 240.8 | 1.403 |
| mash/top_dc | ff_hot_dcsign_-1 | 232.5 | 225.9 | 232.3 | 1.353 |
| mash/top_dc | tt_dcsign_1 | 231.8 | 224.7 | 231.6 | 1.346 |
| mash/top_dc | tt_dcsign_-1 | 229.4 | 222.4 | 229.2 | 1.332 |
| mash/top_dc | total | 3856.3 | 3745.3 | 3852.9 |  |
| mash/model | tt_sample_8 | 154.5 |  |  |  |
| mash/model | tt_sample_6 | 152.7 |  |  |  |
| mash/model | tt_sample_1 | 152.5 |  |  |  |
| mash/model | tt_sample_7 | 150.2 |  |  |  |
| mash/model | ss_cold | 149.2 |  |  |  |
| mash/model | tt_sample_5 | 149.0 |  |  |  |
| mash/model | tt_sample_4 | 146.4 |  |  |  |
| mash/model | ff_hot | 146.0 |  |  |  |
| mash/model | tt_sample_3 | 145.4 |  |  |  |
| mash/model | tt | 141.9 |  |  |  |
| mash/model | tt_sample_2 | 141.1 |  |  |  |
| mash/model | total | 1629.1 |  |  |  |
| mash/top_tone | tt | 756.0 | 748.5 | 755.6 | 1.297 |
| mash/top_tone | total | 756.0 | 748.5 | 755.6 |  |
| mash/faults | ch_ten_units | 447.7 |  |  |  |
| mash/faults | bias_no_startup | 1.0 |  |  |  |
| mash/faults | dcf_y2_late | 0.6 |  |  |  |
| mash/faults | total | 449.3 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 56.5 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 54.8 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 53.2 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 52.4 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 52.3 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 50.9 |  |  |  |
| mash/ota2_ac | total | 320.1 |  |  |  |
| mash/agreement | tt | 90.4 |  |  |  |
| mash/agreement | ff_hot | 88.5 |  |  |  |
| mash/agreement | ss_cold | 87.7 |  |  |  |
| mash/agreement | total | 266.6 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 46.2 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 45.7 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 45.3 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 42.6 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 41.7 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 40.7 |  |  |  |
| mash/ota1_ac | total | 262.2 |  |  |  |
| mash/quantizer1_block | ss_cold | 83.0 | 79.6 |  |  |
| mash/quantizer1_block | ff_hot | 81.5 | 78.0 |  |  |
| mash/quantizer1_block | tt | 79.9 | 76.0 |  |  |
| mash/quantizer1_block | total | 244.4 | 233.6 |  |  |
| mash/ota1_dc | ss_cold | 95.9 |  |  |  |
| mash/ota1_dc | tt | 69.5 |  |  |  |
| mash/ota1_dc | ff_hot | 67.2 |  |  |  |
| mash/ota1_dc | total | 232.7 |  |  |  |
| mash/quantizer2_block | ss_cold | 74.6 | 71.5 |  |  |
| mash/quantizer2_block | tt | 71.5 | 68.4 |  |  |
| mash/quantizer2_block | ff_hot | 69.8 | 66.8 |  |  |
| mash/quantizer2_block | total | 215.9 | 206.7 |  |  |
| mash/noise | ss_cold | 40.6 |  |  |  |
| mash/noise | ff_hot | 39.8 |  |  |  |
| mash/noise | tt | 37.9 |  |  |  |
| mash/noise | total | 118.3 |  |  |  |
| mash/logic_flow | tt | 68.4 |  |  |  |
| mash/logic_flow | total | 68.4 |  |  |  |
| integrator1/integrator1_step | tt | 9.6 |  |  |  |
| integrator1/integrator1_step | ss_cold | 9.5 |  |  |  |
| integrator1/integrator1_step | ff_hot | 9.3 |  |  |  |
| integrator1/integrator1_step | total | 28.4 |  |  |  |
| mash/clockgen_block | ff_hot | 7.5 |  |  |  |
| mash/clockgen_block | tt | 7.2 |  |  |  |
| mash/clockgen_block | ss_cold | 7.1 |  |  |  |
| mash/clockgen_block | total | 21.8 |  |  |  |
| mash/dacdrv_block | tt | 2.6 |  |  |  |
| mash/dacdrv_block | ss_cold | 2.6 |  |  |  |
| mash/dacdrv_block | ff_hot | 2.5 |  |  |  |
| mash/dacdrv_block | total | 7.6 |  |  |  |
| integrator1/faults | ci1_unit_missing | 2.1 |  |  |  |
| integrator1/faults | total | 2.1 |  |  |  |
| mash/bias_start | ff_hot | 0.3 |  |  |  |
| mash/bias_start | ss_cold | 0.3 |  |  |  |
| mash/bias_start | tt | 0.3 |  |  |  |
| mash/bias_start | total | 0.9 |  |  |  |
| mash/logic_bench | tt | 0.4 |  |  |  |
| mash/logic_bench | total | 0.4 |  |  |  |
| all | total | 8480.4 |  |  |  |

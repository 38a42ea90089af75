# CPU time of the sign-off run of commit 6dc2ca9

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run`. On the same day the benches that did not change since commit 74fc6ef
ran 1.3 to 1.9 times as long as in its run, and top_dc at tt (dcsign=1) ran at 3.50 to 3.54 CPU s a cycle alike for
commit 74fc6ef, commit c3f8ea2, and commit e6e0153 with the old divider and with the sixteen decoupling units of
commit 6dc2ca9, four runs side by side (design notes, Sign-off run of commit 6dc2ca9).

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | ss_cold_dcsign_1 | 760.8 | 741.2 | 760.5 | 4.439 |
| mash/top_dc | ss_cold_dcsign_-1 | 760.3 | 741.2 | 760.0 | 4.438 |
| mash/top_dc | ff_hot_dcsign_1 | 750.3 | 727.6 | 750.0 | 4.357 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 741.5 | 720.7 | 741.2 | 4.315 |
| mash/top_dc | ff_hot_dcsign_-1 | 733.3 | 712.6 | 732.9 | 4.267 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 731.8 | 710.8 | 731.4 | 4.256 |
| mash/top_dc | tt_dcsign_1_sample_2 | 728.1 | 704.0 | 727.7 | 4.216 |
| mash/top_dc | tt_dcsign_1 | 726.0 | 703.5 | 725.7 | 4.213 |
| mash/top_dc | tt_dcsign_1_sample_3 | 724.9 | 705.5 | 724.4 | 4.224 |
| mash/top_dc | tt_dcsign_1_sample_1 | 724.4 | 701.2 | 724.0 | 4.199 |
| mash/top_dc | tt_dcsign_-1_sample_2 | 722.9 | 703.4 | 722.6 | 4.212 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 718.5 | 695.7 | 718.1 | 4.166 |
| mash/top_dc | tt_dcsign_-1 | 715.8 | 693.3 | 715.4 | 4.152 |
| mash/top_dc | tt | 714.1 | 694.4 | 713.7 | 4.158 |
| mash/top_dc | tt_dcsign_1_sample_4 | 703.8 | 681.9 | 703.3 | 4.083 |
| mash/top_dc | total | 10956.4 | 10637.0 | 10950.7 |  |
| mash/top_tone | tt | 2077.7 | 1806.8 | 1838.5 | 3.131 |
| mash/top_tone | ss_cold | 2018.7 | 1800.6 | 1825.2 | 3.121 |
| mash/top_tone | ff_hot | 1897.5 | 1697.9 | 1721.3 | 2.943 |
| mash/top_tone | total | 5994.0 | 5305.3 | 5385.0 |  |
| mash/model | ss_cold | 288.5 |  |  |  |
| mash/model | tt | 281.0 |  |  |  |
| mash/model | tt_sample_7 | 279.2 |  |  |  |
| mash/model | ff_hot | 272.7 |  |  |  |
| mash/model | tt_sample_5 | 270.4 |  |  |  |
| mash/model | tt_sample_6 | 268.8 |  |  |  |
| mash/model | tt_sample_3 | 266.9 |  |  |  |
| mash/model | tt_sample_2 | 265.9 |  |  |  |
| mash/model | tt_sample_1 | 250.7 |  |  |  |
| mash/model | tt_sample_4 | 249.3 |  |  |  |
| mash/model | tt_sample_8 | 248.2 |  |  |  |
| mash/model | total | 2941.6 |  |  |  |
| mash/agreement | ss_cold | 246.7 |  |  |  |
| mash/agreement | tt | 244.2 |  |  |  |
| mash/agreement | ff_hot | 243.7 |  |  |  |
| mash/agreement | total | 734.7 |  |  |  |
| mash/faults | ch_ten_units | 656.9 |  |  |  |
| mash/faults | bias_no_startup | 1.8 |  |  |  |
| mash/faults | dcf_y2_late | 0.9 |  |  |  |
| mash/faults | total | 659.6 |  |  |  |
| mash/quantizer1_block | ss_cold | 163.2 | 157.4 |  |  |
| mash/quantizer1_block | tt | 161.8 | 155.7 |  |  |
| mash/quantizer1_block | ff_hot | 159.6 | 153.8 |  |  |
| mash/quantizer1_block | total | 484.6 | 466.9 |  |  |
| mash/quantizer2_block | tt | 142.8 | 136.7 |  |  |
| mash/quantizer2_block | ss_cold | 134.0 | 128.4 |  |  |
| mash/quantizer2_block | ff_hot | 122.3 | 116.8 |  |  |
| mash/quantizer2_block | total | 399.2 | 381.9 |  |  |
| mash/ota1_dc | ss_cold | 130.7 |  |  |  |
| mash/ota1_dc | tt | 95.1 |  |  |  |
| mash/ota1_dc | ff_hot | 81.8 |  |  |  |
| mash/ota1_dc | total | 307.5 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 47.0 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 46.4 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 42.9 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 39.1 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 36.8 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 35.9 |  |  |  |
| mash/ota2_ac | total | 248.2 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 45.2 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 40.2 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 36.9 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 36.7 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 35.3 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 34.0 |  |  |  |
| mash/ota1_ac | total | 228.3 |  |  |  |
| mash/logic_flow | tt | 120.5 |  |  |  |
| mash/logic_flow | total | 120.5 |  |  |  |
| mash/ota1_slew | ff_hot | 31.5 |  |  |  |
| mash/ota1_slew | tt | 31.2 |  |  |  |
| mash/ota1_slew | ss_cold | 31.2 |  |  |  |
| mash/ota1_slew | total | 93.8 |  |  |  |
| mash/noise | tt | 31.7 |  |  |  |
| mash/noise | ff_hot | 28.3 |  |  |  |
| mash/noise | ss_cold | 27.7 |  |  |  |
| mash/noise | total | 87.7 |  |  |  |
| integrator1/integrator1_step | ss_cold | 23.7 |  |  |  |
| integrator1/integrator1_step | ff_hot | 22.3 |  |  |  |
| integrator1/integrator1_step | tt | 21.7 |  |  |  |
| integrator1/integrator1_step | total | 67.8 |  |  |  |
| mash/clockgen_block | ss_cold | 11.8 |  |  |  |
| mash/clockgen_block | tt | 11.4 |  |  |  |
| mash/clockgen_block | ff_hot | 10.9 |  |  |  |
| mash/clockgen_block | total | 34.1 |  |  |  |
| mash/dacdrv_block | ff_hot | 4.6 |  |  |  |
| mash/dacdrv_block | tt | 3.8 |  |  |  |
| mash/dacdrv_block | ss_cold | 3.8 |  |  |  |
| mash/dacdrv_block | total | 12.2 |  |  |  |
| integrator1/faults | ci1_unit_missing | 3.7 |  |  |  |
| integrator1/faults | total | 3.7 |  |  |  |
| mash/bias_start | ss_cold | 0.4 |  |  |  |
| mash/bias_start | tt | 0.4 |  |  |  |
| mash/bias_start | ff_hot | 0.4 |  |  |  |
| mash/bias_start | total | 1.2 |  |  |  |
| mash/logic_bench | tt | 1.0 |  |  |  |
| mash/logic_bench | total | 1.0 |  |  |  |
| all | total | 23376.0 |  |  |  |

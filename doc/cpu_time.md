# CPU time of the sign-off run of commit aa400b4

The rest of this file is the output of `python3 doc/cpu_table.py build/signoff/mash build/signoff/integrator1` in the
clean clone of that run, after `bash .ci/run` with nothing else running on the machine (28.9 minutes, 8612 s of
user and 74 s of system time, 145 CPU minutes, on 8 cores). top_tone_low, new in this commit, took 476 s.

Wall seconds from each tool's .cmd file to the end of its log, summed over the tools of a run. Every tool runs on one core, so they stand for CPU seconds.

| bench | run | wall s | ngspice analysis s | ngspice elapsed s | CPU s/cycle |
|---|---|---:|---:|---:|---:|
| mash/top_dc | ss_cold_dcsign_1 | 219.6 | 213.6 | 219.4 | 1.279 |
| mash/top_dc | ss_cold_dcsign_-1 | 211.6 | 205.8 | 211.4 | 1.232 |
| mash/top_dc | tt_dcsign_1 | 203.7 | 196.6 | 203.5 | 1.177 |
| mash/top_dc | tt_dcsign_1_sample_1 | 203.0 | 197.0 | 202.8 | 1.180 |
| mash/top_dc | ff_hot_dcsign_1 | 202.2 | 194.7 | 202.0 | 1.166 |
| mash/top_dc | tt_dcsign_1_sample_2 | 201.8 | 195.4 | 201.7 | 1.170 |
| mash/top_dc | tt_dcsign_-1_sample_1 | 201.5 | 195.4 | 201.4 | 1.170 |
| mash/top_dc | ff_hot_dcsign_-1 | 201.4 | 195.0 | 201.2 | 1.168 |
| mash/top_dc | tt_dcsign_1_sample_3 | 198.5 | 192.3 | 198.3 | 1.152 |
| mash/top_dc | tt_dcsign_-1 | 196.8 | 189.5 | 196.6 | 1.134 |
| mash/top_dc | tt_dcsign_1_sample_4 | 196.8 | 190.0 | 196.7 | 1.138 |
| mash/top_dc | tt_dcsign_-1_sample_2 | 196.4 | 190.4 | 196.2 | 1.140 |
| mash/top_dc | tt_dcsign_-1_sample_3 | 195.9 | 189.9 | 195.7 | 1.137 |
| mash/top_dc | tt_dcsign_-1_sample_4 | 194.8 | 188.7 | 194.6 | 1.130 |
| mash/top_dc | tt | 193.3 | 187.5 | 193.1 | 1.123 |
| mash/top_dc | total | 3017.3 | 2921.9 | 3014.4 |  |
| mash/top_tone | ss_cold | 759.8 | 654.1 | 663.2 | 1.134 |
| mash/top_tone | tt | 736.7 | 629.8 | 639.1 | 1.091 |
| mash/top_tone | ff_hot | 708.8 | 611.1 | 619.9 | 1.059 |
| mash/top_tone | total | 2205.2 | 1895.0 | 1922.2 |  |
| mash/model | ss_cold | 152.8 |  |  |  |
| mash/model | tt | 152.0 |  |  |  |
| mash/model | ff_hot | 141.6 |  |  |  |
| mash/model | tt_sample_7 | 113.8 |  |  |  |
| mash/model | tt_sample_6 | 110.0 |  |  |  |
| mash/model | tt_sample_5 | 109.3 |  |  |  |
| mash/model | tt_sample_3 | 108.0 |  |  |  |
| mash/model | tt_sample_8 | 107.9 |  |  |  |
| mash/model | tt_sample_2 | 105.2 |  |  |  |
| mash/model | tt_sample_1 | 102.9 |  |  |  |
| mash/model | tt_sample_4 | 101.6 |  |  |  |
| mash/model | total | 1304.9 |  |  |  |
| mash/top_tone_low | ss_cold_level_dbfs_-30 | 475.9 | 465.9 | 475.6 |  |
| mash/top_tone_low | total | 475.9 | 465.9 | 475.6 |  |
| mash/faults | ch_ten_units | 445.5 |  |  |  |
| mash/faults | bias_no_startup | 0.8 |  |  |  |
| mash/faults | dcf_y2_late | 0.4 |  |  |  |
| mash/faults | total | 446.7 |  |  |  |
| mash/agreement | tt | 102.7 |  |  |  |
| mash/agreement | ff_hot | 100.4 |  |  |  |
| mash/agreement | ss_cold | 99.7 |  |  |  |
| mash/agreement | total | 302.8 |  |  |  |
| mash/quantizer1_block | ss_cold | 73.6 | 70.6 |  |  |
| mash/quantizer1_block | ff_hot | 72.8 | 69.8 |  |  |
| mash/quantizer1_block | tt | 72.3 | 69.3 |  |  |
| mash/quantizer1_block | total | 218.8 | 209.7 |  |  |
| mash/quantizer2_block | ss_cold | 65.4 | 62.5 |  |  |
| mash/quantizer2_block | tt | 63.3 | 60.3 |  |  |
| mash/quantizer2_block | ff_hot | 62.3 | 59.5 |  |  |
| mash/quantizer2_block | total | 191.0 | 182.4 |  |  |
| mash/ota1_dc | ss_cold | 49.9 |  |  |  |
| mash/ota1_dc | tt | 34.8 |  |  |  |
| mash/ota1_dc | ff_hot | 30.6 |  |  |  |
| mash/ota1_dc | total | 115.3 |  |  |  |
| mash/ota2_ac | ss_cold_phase_2 | 16.6 |  |  |  |
| mash/ota2_ac | tt_phase_1 | 15.9 |  |  |  |
| mash/ota2_ac | ss_cold_phase_1 | 15.5 |  |  |  |
| mash/ota2_ac | ff_hot_phase_1 | 14.4 |  |  |  |
| mash/ota2_ac | tt_phase_2 | 13.3 |  |  |  |
| mash/ota2_ac | ff_hot_phase_2 | 12.5 |  |  |  |
| mash/ota2_ac | total | 88.2 |  |  |  |
| mash/ota1_ac | tt_phase_1 | 15.0 |  |  |  |
| mash/ota1_ac | ss_cold_phase_2 | 14.1 |  |  |  |
| mash/ota1_ac | ff_hot_phase_1 | 11.9 |  |  |  |
| mash/ota1_ac | tt_phase_2 | 11.9 |  |  |  |
| mash/ota1_ac | ss_cold_phase_1 | 11.8 |  |  |  |
| mash/ota1_ac | ff_hot_phase_2 | 11.3 |  |  |  |
| mash/ota1_ac | total | 75.9 |  |  |  |
| mash/logic_flow | tt | 62.5 |  |  |  |
| mash/logic_flow | total | 62.5 |  |  |  |
| mash/ota1_slew | tt | 15.9 |  |  |  |
| mash/ota1_slew | ff_hot | 15.1 |  |  |  |
| mash/ota1_slew | ss_cold | 15.0 |  |  |  |
| mash/ota1_slew | total | 46.0 |  |  |  |
| mash/noise | tt | 11.4 |  |  |  |
| mash/noise | ff_hot | 11.3 |  |  |  |
| mash/noise | ss_cold | 11.0 |  |  |  |
| mash/noise | total | 33.8 |  |  |  |
| integrator1/integrator1_step | ss_cold | 10.7 |  |  |  |
| integrator1/integrator1_step | ff_hot | 10.6 |  |  |  |
| integrator1/integrator1_step | tt | 10.3 |  |  |  |
| integrator1/integrator1_step | total | 31.6 |  |  |  |
| mash/clockgen_block | tt | 7.0 |  |  |  |
| mash/clockgen_block | ff_hot | 6.8 |  |  |  |
| mash/clockgen_block | ss_cold | 6.8 |  |  |  |
| mash/clockgen_block | total | 20.6 |  |  |  |
| mash/dacdrv_block | ff_hot | 2.4 |  |  |  |
| mash/dacdrv_block | ss_cold | 2.4 |  |  |  |
| mash/dacdrv_block | tt | 2.3 |  |  |  |
| mash/dacdrv_block | total | 7.1 |  |  |  |
| integrator1/faults | ci1_unit_missing | 2.1 |  |  |  |
| integrator1/faults | total | 2.1 |  |  |  |
| mash/bias_start | tt | 0.3 |  |  |  |
| mash/bias_start | ff_hot | 0.3 |  |  |  |
| mash/bias_start | ss_cold | 0.3 |  |  |  |
| mash/bias_start | total | 0.8 |  |  |  |
| mash/logic_bench | tt | 0.4 |  |  |  |
| mash/logic_bench | total | 0.4 |  |  |  |
| all | total | 8646.9 |  |  |  |

# Crossings

Each block's shortest testbench is run on the schematic at the crossings of the specification's
ranges that the locked corners leave out. The rows are the locked rows that these benches feed and
the block rows of the crossings configuration. This file is written by scripts/crossings.py
(`make crossings`), run of 2026-12-23. The step row is locked at 1.8 V and
25 C, so at ff_hot_low and ff_cold_high the step bench runs at ff, 1.8 V and 25 C.

| Crossing | Conditions |
|---|---|
| ff_hot_low | ff, 1.62 V, 125 C |
| ff_cold_high | ff, 1.98 V, -40 C |
| ff_res_high | ff, 1.8 V, 25 C, resistors high |
| ss_res_low | ss, 1.8 V, 25 C, resistors low |

| Bench | Block | Crossing | Rows | Figures |
|---|---|---|---|---|
| bitcell | bitcell | ff_hot_low | Bitcell write margin at -40 C, normal mode: 766.79 mV (at least 0), met on the schematic | wm_n_temp0_mv=766.79, wm_n_temp1_mv=781.3, wm_n_temp2_mv=789.3, wm_n_temp3_mv=801.8, wm_n_temp4_mv=812.8, wm_n_temp5_mv=827.31, wm_n_temp6_mv=842.81, wm_n_25_mv=801.8, wm_n_m40_mv=766.79, cold_loss_mv=35.007, wm_pg_k2_mv=770.8, wm_pg_k3_mv=755.3, wm_pg_k4_mv=739.8, track_pg_pred_mv=11.49, track_pu_pred_mv=15.618 |
| bitcell | bitcell | ff_cold_high | Bitcell write margin at -40 C, normal mode: 1028.8 mV (at least 0), met on the schematic | wm_n_temp0_mv=1028.8, wm_n_temp1_mv=1042.8, wm_n_temp2_mv=1050.8, wm_n_temp3_mv=1062.8, wm_n_temp4_mv=1072.9, wm_n_temp5_mv=1069.9, wm_n_temp6_mv=1076.4, wm_n_25_mv=1062.8, wm_n_m40_mv=1028.8, cold_loss_mv=34.008, wm_pg_k2_mv=1025.8, wm_pg_k3_mv=1007.3, wm_pg_k4_mv=988.82, track_pg_pred_mv=21.492, track_pu_pred_mv=27.867 |
| bitcell | bitcell | ff_res_high | Bitcell write margin at -40 C, normal mode: 895.8 mV (at least 0), met on the schematic | wm_n_temp0_mv=895.8, wm_n_temp1_mv=910.31, wm_n_temp2_mv=918.31, wm_n_temp3_mv=930.81, wm_n_temp4_mv=942.32, wm_n_temp5_mv=957.32, wm_n_temp6_mv=972.82, wm_n_25_mv=930.81, wm_n_m40_mv=895.8, cold_loss_mv=35.008, wm_pg_k2_mv=896.81, wm_pg_k3_mv=879.81, wm_pg_k4_mv=862.82, track_pg_pred_mv=15.989, track_pu_pred_mv=21.242 |
| bitcell | bitcell | ss_res_low | Bitcell write margin at -40 C, normal mode: 765.8 mV (at least 0), met on the schematic | wm_n_temp0_mv=765.8, wm_n_temp1_mv=780.3, wm_n_temp2_mv=788.8, wm_n_temp3_mv=802.8, wm_n_temp4_mv=815.81, wm_n_temp5_mv=832.81, wm_n_temp6_mv=850.82, wm_n_25_mv=802.8, wm_n_m40_mv=765.8, cold_loss_mv=37.007, wm_pg_k2_mv=768.81, wm_pg_k3_mv=751.81, wm_pg_k4_mv=735.3, track_pg_pred_mv=13.989, track_pu_pred_mv=19.243 |
| read_snm | bitcell | ff_hot_low | Read static noise margin: 252.05 mV (at least 120), met on the schematic | snm_mv=252.05 |
| read_snm | bitcell | ff_cold_high | Read static noise margin: 394.25 mV (at least 120), met on the schematic | snm_mv=394.25 |
| read_snm | bitcell | ff_res_high | Read static noise margin: 329.4 mV (at least 120), met on the schematic | snm_mv=329.4 |
| read_snm | bitcell | ss_res_low | Read static noise margin: 401.83 mV (at least 120), met on the schematic | snm_mv=401.83 |
| column | precharge, column mux, sense amplifier, write driver | ff_hot_low | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1242.2 mV (at least 100), met on the schematic | bit_errors=0, split_mv=1242.2, t_sense_ns=0.31601, t_split_ns=0.04602, t_write_ns=0.4055 |
| column | precharge, column mux, sense amplifier, write driver | ff_cold_high | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1958.6 mV (at least 100), met on the schematic | bit_errors=0, split_mv=1958.6, t_sense_ns=0.20395, t_split_ns=0.01972, t_write_ns=0.25778 |
| column | precharge, column mux, sense amplifier, write driver | ff_res_high | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1663.9 mV (at least 100), met on the schematic | bit_errors=0, split_mv=1663.9, t_sense_ns=0.25303, t_split_ns=0.03087, t_write_ns=0.31052 |
| column | precharge, column mux, sense amplifier, write driver | ss_res_low | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 959.66 mV (at least 100), met on the schematic | bit_errors=0, split_mv=959.66, t_sense_ns=0.3998, t_split_ns=0.06666, t_write_ns=0.46836 |
| control | control and decoder | ff_hot_low | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | t_wl_ns=1.1123, t_sae_ns=1.5417, t_wlen_ns=0.59905, t_pcb_ns=0.41223, wl_write_ns=2.5014, wl_read_ns=0.37564, wl_test_ns=10.092, t_wlen_sae_ns=0.94265, pcb_after_wl_ns=0.14276, pcb_before_wl_ns=0.27356, wrong_wl=0, idd_ua=51.72, idd_control_ua=43.127, idd_decoder_ua=8.5925 |
| control | control and decoder | ff_cold_high | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | t_wl_ns=0.75014, t_sae_ns=1.0667, t_wlen_ns=0.40814, t_pcb_ns=0.29052, wl_write_ns=1.5237, wl_read_ns=0.26068, wl_test_ns=10.139, t_wlen_sae_ns=0.65851, pcb_after_wl_ns=0.08956, pcb_before_wl_ns=0.15422, wrong_wl=0, idd_ua=61.724, idd_control_ua=51.601, idd_decoder_ua=10.123 |
| control | control and decoder | ff_res_high | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | t_wl_ns=0.91466, t_sae_ns=1.289, t_wlen_ns=0.49406, t_pcb_ns=0.34614, wl_write_ns=1.9368, wl_read_ns=0.31486, wl_test_ns=10.121, t_wlen_sae_ns=0.79498, pcb_after_wl_ns=0.11363, pcb_before_wl_ns=0.20517, wrong_wl=0, idd_ua=56.355, idd_control_ua=47.074, idd_decoder_ua=9.281 |
| control | control and decoder | ss_res_low | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | t_wl_ns=1.2361, t_sae_ns=1.8867, t_wlen_ns=0.68159, t_pcb_ns=0.46307, wl_write_ns=2.7866, wl_read_ns=0.51454, wl_test_ns=10.26, t_wlen_sae_ns=1.2051, pcb_after_wl_ns=0.14499, pcb_before_wl_ns=0.33476, wrong_wl=0, idd_ua=56.113, idd_control_ua=46.793, idd_decoder_ua=9.3203 |
| step | ladder, buffers and step generator | ff_hot_low | Test step error against its nominal fraction of VDD, every code and both buffers: 0.09556 mV (at most 8), met on the schematic | err_pg1_mv=0.015258, err_pg2_mv=0.030093, err_pg3_mv=0.043633, err_pg4_mv=0.056758, err_pg5_mv=0.069735, err_pg6_mv=0.082657, err_pg7_mv=0.09556, test_pg_ua=72.901, err_pu1_mv=-0.01029, err_pu2_mv=-0.025537, err_pu3_mv=-0.039495, err_pu4_mv=-0.053074, err_pu5_mv=-0.066535, err_pu6_mv=-0.079958, err_pu7_mv=-0.093373, test_pu_ua=801.93, step_error_mv=0.09556, normal_ua=0.0013399 |
| step | ladder, buffers and step generator | ff_cold_high | Test step error against its nominal fraction of VDD, every code and both buffers: 0.09556 mV (at most 8), met on the schematic | err_pg1_mv=0.015258, err_pg2_mv=0.030093, err_pg3_mv=0.043633, err_pg4_mv=0.056758, err_pg5_mv=0.069735, err_pg6_mv=0.082657, err_pg7_mv=0.09556, test_pg_ua=72.901, err_pu1_mv=-0.01029, err_pu2_mv=-0.025537, err_pu3_mv=-0.039495, err_pu4_mv=-0.053074, err_pu5_mv=-0.066535, err_pu6_mv=-0.079958, err_pu7_mv=-0.093373, test_pu_ua=801.93, step_error_mv=0.09556, normal_ua=0.0013399 |
| step | ladder, buffers and step generator | ff_res_high | Test step error against its nominal fraction of VDD, every code and both buffers: 0.085289 mV (at most 8), met on the schematic | err_pg1_mv=0.014659, err_pg2_mv=0.027717, err_pg3_mv=0.039626, err_pg4_mv=0.051166, err_pg5_mv=0.062577, err_pg6_mv=0.073942, err_pg7_mv=0.085289, test_pg_ua=64.826, err_pu1_mv=-0.0087417, err_pu2_mv=-0.022323, err_pu3_mv=-0.034708, err_pu4_mv=-0.046747, err_pu5_mv=-0.058682, err_pu6_mv=-0.07059, err_pu7_mv=-0.0825, test_pu_ua=713.28, step_error_mv=0.085289, normal_ua=0.0013398 |
| step | ladder, buffers and step generator | ss_res_low | Test step error against its nominal fraction of VDD, every code and both buffers: 0.26022 mV (at most 8), met on the schematic | err_pg1_mv=0.032183, err_pg2_mv=0.071886, err_pg3_mv=0.10973, err_pg4_mv=0.14697, err_pg5_mv=0.184, err_pg6_mv=0.22095, err_pg7_mv=0.25786, test_pg_ua=86.428, err_pu1_mv=-0.033265, err_pu2_mv=-0.073113, err_pu3_mv=-0.11113, err_pu4_mv=-0.14859, err_pu5_mv=-0.18586, err_pu6_mv=-0.22306, err_pu7_mv=-0.26022, test_pu_ua=963.5, step_error_mv=0.26022, normal_ua=0.00025452 |
| loop | step buffers | ff_hot_low | Pass-gate test buffer phase margin, unity gain, real load, worst code: 67.131 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 61.436 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 67.131 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 61.436 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 61.542 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 62.334 dB (at least 60), met on the schematic | pm_pg1_deg=88.848, gain_pg1_db=61.542, pm_pg7_deg=67.131, gain_pg7_db=98.034, pm_pg_deg=67.131, gain_pg_db=61.542, pm_pu1_deg=84.658, gain_pu1_db=62.334, pm_pu7_deg=61.436, gain_pu7_db=81.856, pm_pu_deg=61.436, gain_pu_db=62.334 |
| loop | step buffers | ff_cold_high | Pass-gate test buffer phase margin, unity gain, real load, worst code: 47.492 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 59.614 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 47.492 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 59.614 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 81.669 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 81.025 dB (at least 60), met on the schematic | pm_pg1_deg=95.333, gain_pg1_db=81.669, pm_pg7_deg=47.492, gain_pg7_db=118.12, pm_pg_deg=47.492, gain_pg_db=81.669, pm_pu1_deg=79.188, gain_pu1_db=81.025, pm_pu7_deg=59.614, gain_pu7_db=94.482, pm_pu_deg=59.614, gain_pu_db=81.025 |
| loop | step buffers | ff_res_high | Pass-gate test buffer phase margin, unity gain, real load, worst code: 69.785 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 65.905 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 69.785 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 65.905 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 75.572 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 74.113 dB (at least 60), met on the schematic | pm_pg1_deg=92.643, gain_pg1_db=75.572, pm_pg7_deg=69.785, gain_pg7_db=112.47, pm_pg_deg=69.785, gain_pg_db=75.572, pm_pu1_deg=83.539, gain_pu1_db=74.113, pm_pu7_deg=65.905, gain_pu7_db=89.755, pm_pu_deg=65.905, gain_pu_db=74.113 |
| loop | step buffers | ss_res_low | Pass-gate test buffer phase margin, unity gain, real load, worst code: 58.083 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 53.141 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 58.083 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 53.141 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 71.208 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 70.984 dB (at least 60), met on the schematic | pm_pg1_deg=88.254, gain_pg1_db=71.208, pm_pg7_deg=58.083, gain_pg7_db=110.11, pm_pg_deg=58.083, gain_pg_db=71.208, pm_pu1_deg=82.059, gain_pu1_db=70.984, pm_pu7_deg=53.141, gain_pu7_db=96.042, pm_pu_deg=53.141, gain_pu_db=70.984 |

Rows missed or runs failed: 0.

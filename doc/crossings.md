# Crossings

Each block's shortest testbench is run on the schematic at the crossings of the specification's
ranges that the locked corners leave out. The rows are the locked rows that these benches feed and
the block rows of the crossings configuration. This file is written by scripts/crossings.py
(`make crossings`), run of 2026-12-22.

| Crossing | Conditions |
|---|---|
| ff_hot_low | ff, 1.62 V, 125 C |
| ff_cold_high | ff, 1.98 V, -40 C |
| ff_res_high | ff, 1.8 V, 25 C, resistors high |
| ss_res_low | ss, 1.8 V, 25 C, resistors low |

| Bench | Block | Crossing | Rows | Figures |
|---|---|---|---|---|
| bitcell | bitcell | ff_hot_low | Bitcell write margin at -40 C, normal mode: 766.79 mV (at least 0), met on the schematic | wm=0.6938..0.8018, wm_n_25_mv=801.8, wm_n_m40_mv=766.79, cold_loss_mv=35.007, wm_pg_k2_mv=770.8, wm_pg_k4_mv=739.8, s_pg=0.91844, k_pg=2, k_pu=2, track_pg_pred_mv=4.0085, track_pu_pred_mv=1.2566 |
| bitcell | bitcell | ff_cold_high | Bitcell write margin at -40 C, normal mode: 1028.8 mV (at least 0), met on the schematic | wm=0.93332..1.0628, wm_n_25_mv=1062.8, wm_n_m40_mv=1028.8, cold_loss_mv=34.008, wm_pg_k2_mv=1025.8, wm_pg_k4_mv=988.82, s_pg=0.89698, k_pg=2, k_pu=2, track_pg_pred_mv=2.992, track_pu_pred_mv=7.242 |
| bitcell | bitcell | ff_res_high | Bitcell write margin at -40 C, normal mode: 895.8 mV (at least 0), met on the schematic | wm=0.81231..0.93081, wm_n_25_mv=930.81, wm_n_m40_mv=895.8, cold_loss_mv=35.008, wm_pg_k2_mv=896.81, wm_pg_k4_mv=862.82, s_pg=0.90663, k_pg=2, k_pu=2, track_pg_pred_mv=1.0097, track_pu_pred_mv=2.4917 |
| bitcell | bitcell | ss_res_low | Bitcell write margin at -40 C, normal mode: 765.8 mV (at least 0), met on the schematic | wm=0.68481..0.8028, wm_n_25_mv=802.8, wm_n_m40_mv=765.8, cold_loss_mv=37.007, wm_pg_k2_mv=768.81, wm_pg_k4_mv=735.3, s_pg=0.89999, k_pg=2, k_pu=2, track_pg_pred_mv=3.0089, track_pu_pred_mv=0.4932 |
| read_snm | bitcell | ff_hot_low | Read static noise margin: 252.05 mV (at least 120), met on the schematic | snm_mv=252.05 |
| read_snm | bitcell | ff_cold_high | Read static noise margin: 394.25 mV (at least 120), met on the schematic | snm_mv=394.25 |
| read_snm | bitcell | ff_res_high | Read static noise margin: 329.4 mV (at least 120), met on the schematic | snm_mv=329.4 |
| read_snm | bitcell | ss_res_low | Read static noise margin: 401.83 mV (at least 120), met on the schematic | snm_mv=401.83 |
| column | precharge, column mux, sense amplifier, write driver | ff_hot_low | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1057.5 mV (at least 100), met on the schematic | t_sae0=4.5893e-08, t_sae1=6.5893e-08, t_dout0=4.6178e-08, t_dout1=6.6073e-08, bl_read0=0.64343, blb_read0=1.703, bl_read1=1.7025, blb_read1=0.64495, t_wl0=4.5606e-08, t_split0=4.566e-08, t_wl_write=5.6057e-09, t_flip=6.0201e-09, q_read0=1.0062e-06, q_read1=1.62, cell_00=6.6842e-08, cell_11=1.62, cell_01=6.6842e-08, cell_10=1.62, bit_errors=0, split_mv=1057.5, t_sense_ns=0.28557, t_split_ns=0.05434, t_write_ns=0.41442 |
| column | precharge, column mux, sense amplifier, write driver | ff_cold_high | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1971.6 mV (at least 100), met on the schematic | t_sae0=4.585e-08, t_sae1=6.5849e-08, t_dout0=4.6033e-08, t_dout1=6.5957e-08, bl_read0=0.092887, blb_read0=2.0662, bl_read1=2.0655, blb_read1=0.093861, t_wl0=4.5549e-08, t_split0=4.5574e-08, t_wl_write=5.5495e-09, t_flip=5.8112e-09, q_read0=9.4462e-09, q_read1=1.98, cell_00=1.6112e-09, cell_11=1.98, cell_01=1.6112e-09, cell_10=1.98, bit_errors=0, split_mv=1971.6, t_sense_ns=0.18344, t_split_ns=0.02417, t_write_ns=0.26175 |
| column | precharge, column mux, sense amplifier, write driver | ff_res_high | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 1552.4 mV (at least 100), met on the schematic | t_sae0=4.5866e-08, t_sae1=6.5866e-08, t_dout0=4.6096e-08, t_dout1=6.6006e-08, bl_read0=0.33232, blb_read0=1.8879, bl_read1=1.8871, blb_read1=0.33474, t_wl0=4.5579e-08, t_split0=4.5616e-08, t_wl_write=5.579e-09, t_flip=5.8946e-09, q_read0=4.9653e-09, q_read1=1.8, cell_00=1.7764e-09, cell_11=1.8, cell_01=1.7764e-09, cell_10=1.8, bit_errors=0, split_mv=1552.4, t_sense_ns=0.22982, t_split_ns=0.03697, t_write_ns=0.31561 |
| column | precharge, column mux, sense amplifier, write driver | ss_res_low | Wrong bits written and read through one column: 0 (at most 0), met on the schematic; Bitline split at sense enable: 767.83 mV (at least 100), met on the schematic | t_sae0=4.5917e-08, t_sae1=6.5916e-08, t_dout0=4.6279e-08, t_dout1=6.6132e-08, bl_read0=1.1184, blb_read0=1.8892, bl_read1=1.8883, blb_read1=1.1204, t_wl0=4.5656e-08, t_split0=4.5733e-08, t_wl_write=5.656e-09, t_flip=6.1321e-09, q_read0=5.0888e-09, q_read1=1.8, cell_00=2.183e-09, cell_11=1.8, cell_01=2.183e-09, cell_10=1.8, bit_errors=0, split_mv=767.83, t_sense_ns=0.3626, t_split_ns=0.07702, t_write_ns=0.47613 |
| control | control and decoder | ff_hot_low | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | twl=1.1002e-09, tsae=1.3567e-09, twlen=5.3662e-10, tpcb=3.6382e-10, t_wl_ns=1.1002, t_sae_ns=1.3567, t_wlen_ns=0.53661, t_pcb_ns=0.36382, wlw=2.455e-09, wlr=3.6293e-10, wlt=1.0144e-08, wlsae=8.2012e-10, wl_write_ns=2.455, wl_read_ns=0.36293, wl_test_ns=10.144, t_wlen_sae_ns=0.82012, pcbgap=2.4612e-10, pcblead=3.4385e-10, pcb_after_wl_ns=0.24612, pcb_before_wl_ns=0.34385, peak=5.6893e-08..1.6578, wrong_wl=0, ictl=-4.6807e-05, idec=-5.3419e-06, ihdr=-3.8593e-06, idd_ua=56.008, idd_control_ua=46.807, idd_decoder_ua=9.2012 |
| control | control and decoder | ff_cold_high | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | twl=7.4343e-10, tsae=9.1683e-10, twlen=3.636e-10, tpcb=2.5055e-10, t_wl_ns=0.74343, t_sae_ns=0.91683, t_wlen_ns=0.3636, t_pcb_ns=0.25055, wlw=1.4928e-09, wlr=2.4839e-10, wlt=1.0172e-08, wlsae=5.5323e-10, wl_write_ns=1.4928, wl_read_ns=0.24839, wl_test_ns=10.172, t_wlen_sae_ns=0.55323, pcbgap=1.6669e-10, pcblead=2.0905e-10, pcb_after_wl_ns=0.16669, pcb_before_wl_ns=0.20905, peak=5.5861e-09..2.0229, wrong_wl=0, ictl=-5.5573e-05, idec=-6.1981e-06, ihdr=-4.6452e-06, idd_ua=66.416, idd_control_ua=55.573, idd_decoder_ua=10.843 |
| control | control and decoder | ff_res_high | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | twl=9.0576e-10, tsae=1.1168e-09, twlen=4.4014e-10, tpcb=3.0051e-10, t_wl_ns=0.90576, t_sae_ns=1.1168, t_wlen_ns=0.44014, t_pcb_ns=0.30051, wlw=1.906e-09, wlr=3.0091e-10, wlt=1.0163e-08, wlsae=6.7669e-10, wl_write_ns=1.906, wl_read_ns=0.30091, wl_test_ns=10.163, t_wlen_sae_ns=0.67669, pcbgap=2.0395e-10, pcblead=2.6804e-10, pcb_after_wl_ns=0.20395, pcb_before_wl_ns=0.26804, peak=5.5879e-09..1.8416, wrong_wl=0, ictl=-5.0968e-05, idec=-5.6958e-06, ihdr=-4.2504e-06, idd_ua=60.915, idd_control_ua=50.968, idd_decoder_ua=9.9461 |
| control | control and decoder | ss_res_low | Wrong wordlines raised by the control and decoder: 0 (at most 0), met on the schematic | twl=1.2237e-09, tsae=1.6175e-09, twlen=6.0901e-10, tpcb=4.0619e-10, t_wl_ns=1.2237, t_sae_ns=1.6175, t_wlen_ns=0.60901, t_pcb_ns=0.40619, wlw=2.7516e-09, wlr=5.0151e-10, wlt=1.0308e-08, wlsae=1.0085e-09, wl_write_ns=2.7516, wl_read_ns=0.50151, wl_test_ns=10.308, t_wlen_sae_ns=1.0085, pcbgap=2.7343e-10, pcblead=4.0495e-10, pcb_after_wl_ns=0.27343, pcb_before_wl_ns=0.40495, peak=4.3486e-09..1.8404, wrong_wl=0, ictl=-5.0415e-05, idec=-5.6908e-06, ihdr=-4.3515e-06, idd_ua=60.457, idd_control_ua=50.415, idd_decoder_ua=10.042 |
| step | ladder, buffers and step generator | ff_hot_low | FAILED: no figures (signoff sim exit 0) | |
| step | ladder, buffers and step generator | ff_cold_high | FAILED: no figures (signoff sim exit 0) | |
| step | ladder, buffers and step generator | ff_res_high | FAILED: no figures (signoff sim exit 0) | |
| step | ladder, buffers and step generator | ss_res_low | FAILED: no figures (signoff sim exit 0) | |
| loop | step buffers | ff_hot_low | Pass-gate test buffer phase margin, unity gain, real load, worst code: 67.131 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 61.436 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 67.131 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 61.436 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 61.542 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 62.334 dB (at least 60), met on the schematic | gdc=61.542..98.034, fu=8.5855e+05..7.7276e+06, phu=-118.56..-91.152, pm_pg1_deg=88.848, gain_pg1_db=61.542, fu_pg1_mhz=1.1141, pm_pg7_deg=67.131, gain_pg7_db=98.034, fu_pg7_mhz=7.7276, pm_pg_deg=67.131, gain_pg_db=61.542, pm_pu1_deg=84.658, gain_pu1_db=62.334, fu_pu1_mhz=0.85855, pm_pu7_deg=61.436, gain_pu7_db=81.856, fu_pu7_mhz=4.3387, pm_pu_deg=61.436, gain_pu_db=62.334 |
| loop | step buffers | ff_cold_high | Pass-gate test buffer phase margin, unity gain, real load, worst code: 47.492 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 59.614 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 47.492 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 59.614 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 81.669 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 81.025 dB (at least 60), met on the schematic | gdc=81.025..118.12, fu=3.4278e+06..2.7813e+07, phu=-132.51..-84.667, pm_pg1_deg=95.333, gain_pg1_db=81.669, fu_pg1_mhz=4.0662, pm_pg7_deg=47.492, gain_pg7_db=118.12, fu_pg7_mhz=27.813, pm_pg_deg=47.492, gain_pg_db=81.669, pm_pu1_deg=79.188, gain_pu1_db=81.025, fu_pu1_mhz=3.4278, pm_pu7_deg=59.614, gain_pu7_db=94.482, fu_pu7_mhz=8.4066, pm_pu_deg=59.614, gain_pu_db=81.025 |
| loop | step buffers | ff_res_high | Pass-gate test buffer phase margin, unity gain, real load, worst code: 69.785 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 65.904 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 69.785 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 65.904 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 75.572 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 74.113 dB (at least 60), met on the schematic | gdc=74.113..112.47, fu=1.4824e+06..1.3114e+07, phu=-114.1..-87.357, pm_pg1_deg=92.643, gain_pg1_db=75.572, fu_pg1_mhz=1.8969, pm_pg7_deg=69.785, gain_pg7_db=112.47, fu_pg7_mhz=13.114, pm_pg_deg=69.785, gain_pg_db=75.572, pm_pu1_deg=83.539, gain_pu1_db=74.113, fu_pu1_mhz=1.4824, pm_pu7_deg=65.904, gain_pu7_db=89.755, fu_pu7_mhz=4.8976, pm_pu_deg=65.904, gain_pu_db=74.113 |
| loop | step buffers | ss_res_low | Pass-gate test buffer phase margin, unity gain, real load, worst code: 58.083 deg (at least 45), met on the schematic; Pull-up test buffer phase margin, unity gain, real load, worst code: 53.141 deg (at least 45), met on the schematic; Pass-gate buffer phase margin, worst code: 58.083 deg (at least 45), met on the schematic; Pull-up buffer phase margin, worst code: 53.141 deg (at least 45), met on the schematic; Pass-gate buffer loop gain, worst code: 71.208 dB (at least 60), met on the schematic; Pull-up buffer loop gain, worst code: 70.984 dB (at least 60), met on the schematic | gdc=70.984..110.11, fu=1.9219e+06..1.621e+07, phu=-126.86..-91.746, pm_pg1_deg=88.254, gain_pg1_db=71.208, fu_pg1_mhz=2.6335, pm_pg7_deg=58.083, gain_pg7_db=110.11, fu_pg7_mhz=16.21, pm_pg_deg=58.083, gain_pg_db=71.208, pm_pu1_deg=82.059, gain_pu1_db=70.984, fu_pu1_mhz=1.9219, pm_pu7_deg=53.141, gain_pu7_db=96.042, fu_pu7_mhz=8.8434, pm_pu_deg=53.141, gain_pu_db=70.984 |

Rows missed or runs failed: 4.

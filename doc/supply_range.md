# Tracking across the tester supply

This file is written by scripts/supply_range.py (`make supply_range`), run of 2026-12-23 on commit 7fb7bcc. Each run is `signoff sim signoff/peat.toml tracking
--corner C --at vdd=V` with the marginal cells below, in build/signoff/supply_V_C. At each supply the
marginal cell of every cause is sized at tt so that its normal margin at -40 C is near +9 mV. Two sizing
runs at tt (build/signoff/supply_size_V_N) give a straight line for each cause, and the tt run with the
sizes read off it is the check. Where the check missed by more than 4 mV, one more step on the line
through the two points nearest the target gave the cells used (supply_V_tt_step is then the tt run). The
1.8 V cells are those of the tracking bench. Codes are k_PG = 4 and k_PU = 3 at every supply.

## Marginal cells

| Supply | Pass-gate source | Bitline contact | Node contact | WM_N(-40 C) at tt, mV (pass gate, bitline, node) |
|---|---|---|---|---|
| 1.62 V | 0.8408 V | 385.7 kOhm | 701.5 kOhm | 8.9, 8.7, 8.5 |
| 1.8 V | 0.9900 V | 255.3 kOhm | 414.4 kOhm | 9.0, 9.1, 8.8 |
| 1.98 V | 1.1426 V | 186.9 kOhm | 274.7 kOhm | 8.9, 8.9, 9.2 |

Sizing and check runs at tt, normal margin at -40 C:

| Supply | Pass-gate source | Bitline contact | Node contact | WM_N(-40 C), mV (pass gate, bitline, node) |
|---|---|---|---|---|
| 1.62 V | 0.820 V | 360.0 kOhm | 650.0 kOhm | 25.6, 55.4, 100.2 |
| 1.62 V | 0.860 V | 400.0 kOhm | 750.0 kOhm | -6.3, -16.9, -76.7 |
| 1.98 V | 1.100 V | 150.0 kOhm | 200.0 kOhm | 43.1, 198.7, 380.1 |
| 1.98 V | 1.160 V | 190.0 kOhm | 280.0 kOhm | -5.0, -6.9, -17.2 |

## Signed differences

Each figure is a test margin at 25 C minus the normal margin at -40 C at the same supply, in mV. PG is the
pass-gate test, PU the pull-up test and harsher the smaller of the two. A positive harsher figure on a
marginal cell is an escape: a cell that fails at -40 C could write in both test modes.

| Corner | Cell | Cold loss 1.62 / 1.8 / 1.98 V | PG 1.62 / 1.8 / 1.98 V | PU 1.62 / 1.8 / 1.98 V | Harsher 1.62 / 1.8 / 1.98 V |
|---|---|---|---|---|---|
| tt | nominal | +36.9 / +37.1 / +36.8 | -24.3 / -30.7 / -38.0 | -4.8 / -9.6 / -14.7 | -24.3 / -30.7 / -38.0 |
| tt | pass_gate | +37.4 / +38.4 / +39.2 | -20.0 / -24.8 / -30.0 | -10.3 / -14.0 / -17.8 | -20.0 / -24.8 / -30.0 |
| tt | bitline_contact | +24.2 / +87.2 / +142.1 | -81.8 / -21.2 / +29.0 | -26.1 / +31.2 / +80.5 | -81.8 / -21.2 / +29.0 |
| tt | node_contact | -67.5 / +39.2 / +111.6 | -164.5 / -46.5 / +33.1 | -117.9 / -16.8 / +50.0 | -164.5 / -46.5 / +33.1 |
| fs_cold | nominal | +36.8 / +36.9 / +36.4 | -24.0 / -30.9 / -38.4 | -4.6 / -9.6 / -15.0 | -24.0 / -30.9 / -38.4 |
| fs_cold | pass_gate | +36.1 / +37.1 / +37.6 | -19.8 / -24.8 / -30.2 | -13.6 / -18.0 / -22.7 | -19.8 / -24.8 / -30.2 |
| fs_cold | bitline_contact | +42.7 / +109.1 / +163.6 | -70.6 / -6.7 / +44.6 | -7.5 / +53.1 / +102.1 | -70.6 / -6.7 / +44.6 |
| fs_cold | node_contact | -27.3 / +77.0 / +144.7 | -7.2 / -22.7 / +56.4 | -77.6 / +20.9 / +83.1 | -77.6 / -22.7 / +56.4 |
| sf_hot | nominal | +36.3 / +37.0 / +17.8 | -24.9 / -30.7 / -7.7 | -5.7 / -9.8 / -33.5 | -24.9 / -30.7 / -33.5 |
| sf_hot | pass_gate | +37.6 / +39.4 / +40.2 | -20.8 / -24.9 / -30.1 | -7.0 / -9.8 / -13.7 | -20.8 / -24.9 / -30.1 |
| sf_hot | bitline_contact | +5.2 / +66.5 / +120.8 | -91.2 / -35.6 / +13.1 | -45.2 / +10.5 / +59.3 | -91.2 / -35.6 / +13.1 |
| sf_hot | node_contact | -98.6 / +5.5 / +79.6 | -183.0 / -68.9 / +9.3 | -149.0 / -50.6 / +17.9 | -183.0 / -68.9 / +9.3 |
| ss_cold | nominal | +37.4 / +36.9 / +36.2 | -23.0 / -30.5 / -38.4 | -4.5 / -10.1 / -15.8 | -23.0 / -30.5 / -38.4 |
| ss_cold | pass_gate | +39.2 / +39.7 / +39.8 | -16.4 / -21.8 / -27.6 | -9.9 / -14.6 / -19.4 | -16.4 / -21.8 / -27.6 |
| ss_cold | bitline_contact | +41.5 / +104.5 / +164.3 | -56.5 / +0.5 / +54.7 | -8.7 / +48.6 / +102.8 | -56.5 / +0.5 / +54.7 |
| ss_cold | node_contact | -32.2 / +66.1 / +141.8 | -125.9 / -12.8 / +68.4 | -82.5 / +10.0 / +80.2 | -125.9 / -12.8 / +68.4 |

| Corner | escape_mv 1.62 V | escape_mv 1.8 V | escape_mv 1.98 V |
|---|---|---|---|
| tt | -20.0 | -21.2 | +33.1 |
| fs_cold | -19.8 | -6.7 | +56.4 |
| sf_hot | -20.8 | -24.9 | +13.1 |
| ss_cold | -16.4 | +0.5 | +68.4 |

# Crossings run

The four sign-off corners hold process, supply and temperature together. Before the corners count as closed, every block testbench under benches/blocks was run once at the crossings that the specification's ranges allow. `make crossings` runs them (scripts/crossings.sh, two runs at a time) and writes one log per testbench and corner with a summary under build/crossings.

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| slow_cold | ss | 3.0 | -40 | wcs |
| slow_cold_high | ss | 3.6 | -40 | wcs |
| fast_hot_low | ff | 3.0 | 105 | bcs |
| fast_cold_high | ff | 3.6 | -40 | bcs |
| sf_typical | sf | 3.3 | 27 | typ |
| fs_typical | fs | 3.3 | 27 | typ |
| slow_bcs | ss | 3.0 | 105 | bcs |
| fast_wcs | ff | 3.6 | 105 | wcs |

## Result

All 48 runs (six testbenches at eight corners) completed without an ngspice error, and no block stopped working or missed a figure that a row depends on. No new row or corner of our own was needed, so nothing from this run stands in signoff/pending. The figures below are from the schematic, from `make crossings` on the final design of this round (the same cells that the sign-off run judges). The first run of this kind, made before the last changes to the comparator and divider, also passed all 48.

- The gains of stages 1 and 4 stay at 1.61 to 1.71 and the bias ratios within 2.5% of 60 at every crossing, so the total gain and the mode switch hold.
- fs at typical gives the lowest stage gain (1.61 in fast mode at stage 4), because its fast NMOS diodes take more of the branch. The falling threshold does not depend on the gain to first order.
- fast_hot_low and slow_bcs are the slowest crossings for the chain (4.9 ns) and the comparator (3.2 ns). The comparator takes 3.21 ns at slow_hot in the same testbench. The whole detector's response was not simulated at these crossings, only at the four sign-off corners.
- The divider ratio holds to 0.1 mV, and the hysteresis switch stays under 730 ohm at every crossing.

## Figures

### Bias

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| tail_ratio | 60.8 | 61.3 | 60.7 | 61.5 | 61.1 | 61.1 | 60.5 | 61.1 |
| bleed_ratio | 59.9 | 60.3 | 59.3 | 60.3 | 59.8 | 59.8 | 59.2 | 59.6 |
| tail_startup_us | 3.1 | 2.64 | 3.08 | 2.51 | 2.78 | 2.77 | 3.1 | 2.56 |
| vbp_settle_to_fast_ns | 842 | 854 | 1021 | 857 | 919 | 917 | 1010 | 1031 |
| vbp_settle_to_micro_us | 4.48 | 4.48 | 6.52 | 4.51 | 5.37 | 5.33 | 6.45 | 6.51 |

### Preamplifier stages

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| gain_s1_fast | 1.71 | 1.71 | 1.65 | 1.7 | 1.69 | 1.63 | 1.66 | 1.65 |
| gain_s4_fast | 1.67 | 1.67 | 1.64 | 1.67 | 1.68 | 1.61 | 1.65 | 1.64 |
| gain_s1_micro | 1.7 | 1.69 | 1.65 | 1.7 | 1.68 | 1.65 | 1.65 | 1.65 |
| gain_s4_micro | 1.67 | 1.66 | 1.65 | 1.67 | 1.67 | 1.64 | 1.64 | 1.65 |
| weak_diode_ratio_s1_micro | 0.0336 | 0.0337 | 0.0647 | 0.035 | 0.044 | 0.0449 | 0.0648 | 0.0649 |

### Preamplifier chain

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| delay_ns_fast | 3.79 | 3.78 | 4.85 | 3.76 | 4.25 | 4.15 | 4.87 | 4.84 |
| delay_ns_micro | 64.8 | 64.6 | 113 | 64.3 | 86.4 | 85.6 | 113 | 113 |
| hold_out_v_fast | -0.257 | -0.257 | -0.289 | -0.247 | -0.277 | -0.26 | -0.295 | -0.288 |
| hold_out_v_micro | -0.112 | -0.112 | -0.179 | -0.111 | -0.143 | -0.142 | -0.181 | -0.179 |

### Comparator

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| delay_fast_rise_ns | 2.57 | 2.63 | 3.1 | 2.52 | 2.77 | 2.85 | 3.21 | 3.16 |
| delay_micro_rise_ns | 70.4 | 72.6 | 66.6 | 67.3 | 67.8 | 71.7 | 72 | 68.5 |
| trip_fast_mv | 0.976 | 0.725 | 1.45 | 0.574 | 1.02 | 1.08 | 1.57 | 1.16 |
| trip_micro_mv | 0.125 | -0.025 | 0.175 | -0.125 | 0.075 | 0.075 | 0.275 | -0.169 |
| hysteresis_fast_mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| hysteresis_micro_mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Divider

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| divider_falling_v | 1.0800 | 1.0800 | 1.0800 | 1.0800 | 1.0800 | 1.0800 | 1.0800 | 1.0800 |
| divider_rising_v | 1.1000 | 1.1000 | 1.0999 | 1.1000 | 1.1000 | 1.1000 | 1.0999 | 1.1000 |
| divider_ua | 0.102 | 0.102 | 0.237 | 0.17 | 0.148 | 0.148 | 0.237 | 0.142 |
| tap_step_error_5ns_mv | 1.82 | 1.82 | -0.887 | -0.668 | 0.629 | 0.629 | -0.887 | 1.67 |
| switch_ron_ohm | 410 | 388 | 627 | 331 | 500 | 465 | 725 | 561 |

### Output driver

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| reset_rise_ns | 0.435 | 0.357 | 0.526 | 0.285 | 0.442 | 0.412 | 0.621 | 0.441 |
| reset_fall_ns | 0.742 | 0.674 | 0.804 | 0.613 | 0.699 | 0.743 | 0.904 | 0.725 |
| hystb_lag_rise_ns | 0.607 | 0.522 | 0.534 | 0.326 | 0.476 | 0.543 | 0.693 | 0.519 |
| micro_edge_rise_ns | 3.75 | 4.6 | 6.52 | 5.74 | 5.38 | 5.23 | 5.27 | 7.73 |

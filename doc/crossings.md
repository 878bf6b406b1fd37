# Crossings run

The four sign-off corners hold process, supply and temperature together. Before the corners count as closed, every block testbench under benches/blocks was run at the crossings that the specification's ranges allow. `make crossings` runs them (scripts/crossings.sh, two runs at a time) and writes one log per testbench and corner with a summary under build/crossings.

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

`make crossings` also runs the whole-detector integration decks (power_up, power_up_healthy, rail_collapse, iref_open, ref_lost, fast_setup and mode_toggle) through `signoff sim` with scripts/crossings.toml, the sign-off configuration with the crossings as more corners, and counts a run that took ngspice's transient fallback as failed. In `scripts/crossings.sh 8` at commit 6b43c0b (divider, bias cell, core and output driver extracted, watch as its schematic, as in the sign-off run) all 56 of those runs started from a converged operating point, with no transient fallback, and every row that they feed was met at every crossing: fast_setup 6.92 to 9.42 ns (worst at slow_bcs, limit 10 ns), mode_toggle_hold under 1 uV, and 0 ns on every power-up, collapse, iref-open and lost-reference row. The 72 block testbench runs of the same call passed too.

## Result

All 48 runs of the first six testbenches at the eight crossings completed without an ngspice error, and no block stopped working or missed a figure that a row depends on. The figures below for those testbenches are from the schematic, from `make crossings` on the design before the reference watch (the same cells that the sign-off run judges, but for the comparator's permit). The first run of this kind, made before the last changes to the comparator and divider, also passed all 48.

With the reference watch, three testbenches were run again at the eight crossings, one `scripts/blockbench.sh DECK CORNER` each, schematic: comparator.sp (its permit switch added; it holds watch_ok at vdd), watch.sp and watch_reference.sp. All 24 runs completed without an ngspice error. The comparator's figures are the same as before the permit to the digits shown. Two findings of the watch stand as limits and are not rows:

- At fast_wcs (ff, 3.6 V, 105 C, worst-case passives) a 1 us vdd ramp with the reference present couples level_gate high enough that the pin sense and its clear conduct at the end of the ramp. The clear empties the slow copy, and watch_ok comes back 54.5 us later (power_up_lowest_v is 0 V there against vdd at every other crossing and corner). The hold is on the safe side, and the cause and the attempt are in the design failure notes.
- At fast_hot_low and slow_bcs (3.0 V and 105 C with best-case passives, the fastest slow copy against the lowest level) a 0 to 0.80 V reference ramp of 300 us gives 54 us of permit while the filter copy is below the tap, against 9 to 11 us at slow_hot and fast_hot (the late reference limit, W5).

No new row or corner of our own was added for them, so nothing from these runs stands in signoff/pending. The datasheet states both.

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

### Reference watch

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| supply_na | 173.2 | 194.5 | 317.3 | 277.5 | 238.9 | 239.3 | 316.4 | 253.7 |
| level_v | 0.5737 | 0.6873 | 0.5627 | 0.6847 | 0.6248 | 0.6252 | 0.5632 | 0.6633 |
| level_ratio | 0.1913 | 0.1909 | 0.1876 | 0.1902 | 0.1893 | 0.1895 | 0.1878 | 0.1842 |
| lost_ns | 4.908 | 3.672 | 6.21 | 3.881 | 4.849 | 4.901 | 6.275 | 5.062 |
| late_us | 88 | 89.05 | 27.82 | 47.21 | 52 | 51.99 | 27.49 | 56.32 |
| late_ref_short_mv | 0.004 | 0.0038 | 0.0218 | 0.0064 | 0.0082 | 0.0082 | 0.0234 | 0.0361 |
| outage_us | 87.8 | 87.9 | 27.71 | 45.88 | 51.7 | 51.66 | 27.38 | 55.33 |
| power_up_us | 0.6728 | 0.5942 | 0.5002 | 0.5928 | 0.5751 | 0.5816 | 0.5825 | 0.5001 |
| power_up_lowest_v | 3 | 3.6 | 3 | 3.6 | 3.3 | 3.3 | 3 | -5.9e-06 |
| absent_peak_v | 0.06051 | 0.06226 | 0.00013 | 0.04699 | 0.04954 | 0.04681 | 0.04444 | 0.00015 |

| Figure | slow_cold | slow_cold_high | fast_hot_low | fast_cold_high | sf_typical | fs_typical | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| bad_late_100u_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_late_300u_us | 0 | 0 | 54.23 | 0 | 0 | 0 | 54.72 | 0 |
| bad_late_1m_us | 157.5 | 8.598 | 243.4 | 66.93 | 143.3 | 142.4 | 243.4 | 78.37 |
| bad_behind_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_lost_10u_us | 2.057 | 0.3856 | 2.734 | 0.8756 | 1.663 | 1.651 | 2.721 | 0.9342 |
| bad_lost_100u_us | 25.68 | 11.67 | 29.09 | 13.3 | 20.35 | 20.42 | 28.95 | 13.9 |
| bad_lost_1m_us | 267.4 | 126.5 | 285.7 | 132.7 | 206.4 | 206.1 | 285.2 | 140.7 |

power_up_lowest_v is the lowest watch_ok from 2 us to 200 us after the vdd ramp with the reference present, and absent_peak_v the highest with the reference absent. The bad_ figures are the time with watch_ok high while the filter copy is below the tap (watch notes).

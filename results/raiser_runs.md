# Runs of the raise path on 2026-12-23

These are the runs behind the figures that README and the datasheet give for the quick raiser. No whole sign-off
of the macro with the raiser has finished: the one started in CI on a clean clone of commit e4ef51d was stopped
during its system bench, because that bench had already shown the failures listed in signoff/pending and
section 3 below, and because the whole run needs about 80 minutes on 8 cores.

## 1. Benches run one at a time

Each line is what one `signoff sim signoff/ducdrop.toml BENCH --corner CORNER` printed, run on the working tree
of 2026-12-23 between commits ca61972 and b212311, with the circuits of b212311 except where noted: the
over-voltage tap was then at 1.15 V (1.17 V from commit e4ef51d), and the raiser, raise_comp, ov_stop and
raise_string lines of the block benches come from the first cuts of those cells where the later ones did not
change them (the raise_string line of 0.92 to 1.12 V is that of the first cut; the cell in the repository spans
0.98 to 1.16 V, 12.0 mV a code, with a lag of 27.7, 37.5 and 24.5 ps at typical, slow_cold and fast_hot in
`signoff sim signoff/ducdrop.toml raise_string --corner typical,slow_cold,fast_hot` on a copy of the project).
The system line is its run at fast_hot with the re-ranged string; the CI run of section 2 gives the system bench
at typical and under mismatch on commit e4ef51d.

```
system fast_hot: reading_v=1.1998, word=16, undershoot_untrimmed_mv=7.7423, undershoot_mv=8.9862, downhop_ns=5.8991, landing_v=0.89114, lowest_v=0.89114, raise_peak_v=1.2056, raise_held_v=1.1995, uphop_settle_ns=7.9989, uphop_peak_v=1.2056, uphop_settle_each_ns=7.9514..7.9989, uphop_peak_each_v=1.2024..1.2056, uphop_final_v=1.2001, code=4, raise_code=11, done_clocks=21.301, function=1, tap_error_mv=0.33072..0.87301
select_pulses typical: reading_v=1.1999, word=16, search_done=1, code=6, lowest_v=0.89796, activations=1, activations_short=0, activations_least=1, late_ns=51.432, settle_ns=8.0597, settle_each_ns=0..8.0597, before_low_v=0.89954, before_high_v=0.9008, glitch_error_pct=0.11134, glitch_error_each_pct=0.0080921..0.11134, glitch_activations=0, uphop_settle_ns=9.8536
uphop typical: reading_v=1.1999, word=16, search_done=1, downhop_settle_ns=8.0217, downhop_landing_v=0.89894, low_before_v=0.90062, uphop_ns=9.9515, peak_v=1.2086, pass_gate_min_v=1.016
raise_safety fast_hot: peak_v=1.2623, arm_low_v=0.013067
startup typical: sequences=3, holds=2, vref_hold_na=4.5859, settle_us=5.203, peak_v=1.2043, follower_oxide_v=0.93633, follower_vsd_v=1.0285
startup typical vin=1.62: sequences=3, holds=2, vref_hold_na=4.5847, settle_us=5.7253, peak_v=1.2052, follower_oxide_v=0.94639, follower_vsd_v=0.94182
startup typical vin=1.98: sequences=3, holds=2, vref_hold_na=4.587, settle_us=4.7788, peak_v=1.2035, follower_oxide_v=0.92648, follower_vsd_v=1.113
iq typical: i_vin=-0.00025165, i_vdd=-2.0042e-06, i_out=0.0001, level_v=0.90072, iq_ua=153.66, vin_ua=251.65, vdd_ua=2.0042, i_vin_high=-0.00024254, i_vdd_high=-2.0052e-06, i_out_high=0.00010013, level_high_v=1.1992, iq_high_ua=144.42, vin_high_ua=242.54, vdd_high_ua=2.0052
crosstemp typical: code=6, raise_code=11, landing_cold_v=0.89305, undershoot_cold_mv=7.6237, downhop_cold_ns=7.9081, uphop_settle_cold_ns=9.6291, uphop_peak_cold_v=1.2098, landing_hot_v=0.90627, undershoot_hot_mv=3.1926, downhop_hot_ns=8.3336, uphop_settle_hot_ns=10.291, uphop_peak_hot_v=1.2049
loop typical: case_crossover_hz=1.0668e+06..5.7744e+06, case_phase_deg=-119.46..-111.55, pm_high_2ma_deg=65.467, crossover_high_2ma_mhz=4.3229, pm_high_1ma_deg=68.452, crossover_high_1ma_mhz=2.9626, pm_high_0p1ma_deg=63.797, crossover_high_0p1ma_mhz=1.0668, pm_low_2ma_deg=60.537, crossover_low_2ma_mhz=5.7744, pm_low_1ma_deg=66.909, crossover_low_1ma_mhz=3.8932, pm_low_0p1ma_deg=66.615, crossover_low_0p1ma_mhz=1.3547, pm_deg=60.537, crossover_mhz=4.3229, crossover_max_mhz=5.7744
accuracy typical: reading_v=1.1999, word=16, vddint_1_100u=1.2, vddint_1_2m=1.1999, vddint_0_100u=0.90075, vddint_0_2m=0.90066, error_pct=0.08343
psrr typical: gain_db=-25.612, psrr_db=25.612
flag_offset typical: tap_now=0.58789..0.61207, ref_now=0.6, flag_now=6.7705e-08..1.2, offset_low_mv=1.997, offset_low_vddint_mv=2.9649, resolution_low_mv=0.0474, offset_high_mv=1.6476, offset_high_vddint_mv=2.5148, resolution_high_mv=0.0474
ota_offset typical: offset_1v2_mv=-0.11867, offset_0v9_mv=-0.089419
load_step typical: level_light_v=0.90072, level_heavy_v=0.90017, droop_mv=385.86, load_settle_ns=2520.4, overshoot_mv=322.51, release_settle_ns=2450.3, regulation_mv_per_ma=0.28964
model typical: hop_code=6, downhop_ns=7.9507, transistor_downhop_ns=8.0034, error_pct=0.658, landing_v=0.89656, transistor_landing_v=0.89811, undershoot_mv=0.927, transistor_undershoot_mv=1.373, uphop_ns=43.14, comp_offset_mv=10.616, comp_hop_ns=0.6477, comp_hop_law_ns=0.6424, comp_step0_mv=26.014, comp_step0_ns=0.6916, comp_step0_law_ns=0.4504, comp_step1_mv=55.913, comp_step1_ns=0.4754, comp_step1_law_ns=0.3945, comp_step2_mv=105.38, comp_step2_ns=0.3562, comp_step2_law_ns=0.3716, search_code=6, search_done=1
raiser typical: current_ma=19.306, current_vin_low_ma=19.069, current_vin_high_ma=19.224, vin_change_pct=1.2394, delay_on_ns=0.895, delay_off_ns=0.705, delay_ns=0.895, settle_ns=1.375, armed_static_ua=40.595, off_gate_v=3.2875e-08, off_leak_ua=0.00011124
raiser slow_cold: current_ma=18.884, current_vin_low_ma=18.884, current_vin_high_ma=19.252, vin_change_pct=1.9518, delay_on_ns=1.565, delay_off_ns=1.62, delay_ns=1.62, settle_ns=1.475, armed_static_ua=41.652, off_gate_v=5.9557e-09, off_leak_ua=-8.8417e-07
raiser fast_hot: current_ma=18.831, current_vin_low_ma=18.547, current_vin_high_ma=18.831, vin_change_pct=1.5284, delay_on_ns=0.65, delay_off_ns=0.49, delay_ns=0.65, settle_ns=0.97, armed_static_ua=40.295, off_gate_v=6.305e-06, off_leak_ua=0.024242
raise_comp typical: trip=0.59674, t_cross=2.2027e-08, t_above=2.2423e-08, i_armed=-0.00026698, above_low=1.7294e-07, offset_mv=-3.263, delay_ns=0.39601, armed_ua=266.98
raise_comp slow_cold: trip=0.58825, t_cross=2.2025e-08, t_above=2.2502e-08, i_armed=-0.00016808, above_low=1.4044e-08, offset_mv=-11.753, delay_ns=0.47656, armed_ua=168.08
raise_comp fast_hot: trip=0.60858, t_cross=2.2029e-08, t_above=2.2482e-08, i_armed=-0.00034477, above_low=8.568e-06, offset_mv=8.581, delay_ns=0.45261, armed_ua=344.77
ov_stop typical: t_cross=2.215e-08, t_over=2.2567e-08, early_max=0.00020937, nobias_max=4.9439e-05, delay_ns=0.41648, false_high=0, unbiased_high=0
ov_stop slow_cold: t_cross=2.2152e-08, t_over=2.3183e-08, early_max=9.0478e-05, nobias_max=3.8098e-05, delay_ns=1.031, false_high=0, unbiased_high=0
ov_stop fast_hot: t_cross=2.215e-08, t_over=2.2645e-08, early_max=0.00015098, nobias_max=7.1026e-05, delay_ns=0.49505, false_high=0, unbiased_high=0
raise_string typical: trip=0.91997..1.12, dev_max=0.00077371..0.0023301, dev_min=-0.0028674..-0.001327, int_start=0.89999..0.89999, int_end=1.2..1.2, thr0_v=0.91997, thr1_v=0.93331, thr7_v=1.0133, thr8_v=1.0267, thr15_v=1.12, step_mv=13.333, worst_dnl_steps=0.000995, worst_inl_steps=0.001715, lag_ps=43.965, current_ua=13.57, disarmed_na=0.51155
raise_string slow_cold: trip=0.91993..1.1199, dev_max=0.0022169..0.0052169, dev_min=-0.00048268..-0.00038283, int_start=0.89999..0.89999, int_end=1.2..1.2, thr0_v=0.91992, thr1_v=0.93326, thr7_v=1.0132, thr8_v=1.0266, thr15_v=1.1199, step_mv=13.329, worst_dnl_steps=0.00067522, worst_inl_steps=0.0018756, lag_ps=79.986, current_ua=12.425, disarmed_na=0.082278
raise_string fast_hot: trip=0.9203..1.12, dev_max=4.5319e-05..0.00075259, dev_min=-0.0052441..-0.002272, int_start=0.89999..0.89999, int_end=1.2..1.2, thr0_v=0.9203, thr1_v=0.93362, thr7_v=1.0135, thr8_v=1.0268, thr15_v=1.12, step_mv=13.31, worst_dnl_steps=0.00077136, worst_inl_steps=0.0020937, lag_ps=80.425, current_ua=14.909, disarmed_na=26.405
```

The supply-end bench (crosssupply) at typical reached its fourth hop deck before the 30-minute limit of that
run stopped it (the limit is now 90 minutes a run); the figures it had printed are:

```
code = 6, raise_code = 11, landing_vin162_v = 0.89811, undershoot_vin162_mv = 2.5368, downhop_vin162_ns = 8.056, uphop_settle_vin162_ns = 9.9142, uphop_peak_vin162_v = 1.2049, landing_vin198_v = 0.8981, undershoot_vin198_mv = 2.5608, downhop_vin198_ns = 8.0555, uphop_settle_vin198_ns = 9.9584, uphop_peak_vin198_v = 1.2067, landing_vdd108_v = 0.89236, undershoot_vdd108_mv = 8.2971, downhop_vdd108_ns = 9.4536, uphop_settle_vdd108_ns = 10.868, uphop_peak_vdd108_v = 1.2173
```

## 2. System bench of the CI run on commit e4ef51d

Each line gives the figures that the system bench printed in the sign-off run started by `.ci/run` on a clean
clone of commit e4ef51d with an empty HOME. slow_cold and mismatch sample 5 printed only their tester reading,
because ngspice's operating point failed (Design failures, section 8); samples 7 to 10 were stopped with the run.

```
system fast_hot: reading_v=1.19976, word=16, undershoot_untrimmed_mv=7.76451, undershoot_mv=8.98026, downhop_ns=5.89921, landing_v=0.891151, lowest_v=0.891151, raise_peak_v=1.20562, raise_held_v=1.19948, uphop_settle_ns=7.99912, uphop_peak_v=1.20562, uphop_settle_each_ns=7.95155..7.9879..7.99912, uphop_peak_each_v=1.20562..1.20239..1.20426, uphop_final_v=1.20013, code=4, raise_code=11, done_clocks=21.3011, function=1, tap_error_mv=0.331834..(24)
system typical: reading_v=1.19992, word=16, undershoot_untrimmed_mv=4.21071, undershoot_mv=2.54267, downhop_ns=8.01937, landing_v=0.898087, lowest_v=0.898087, raise_peak_v=1.20572, raise_held_v=1.19941, uphop_settle_ns=9.95645, uphop_peak_v=1.20572, uphop_settle_each_ns=9.89386..9.9419..9.95645, uphop_peak_each_v=1.20572..1.2036..1.20245, uphop_final_v=1.19977, code=6, raise_code=11, done_clocks=21.3011, function=1, tap_error_mv=0.603379..(24)
system typical_sample_1: reading_v=1.19416, word=18, undershoot_untrimmed_mv=9.90209, undershoot_mv=4.21284, downhop_ns=7.98571, landing_v=0.896198, lowest_v=0.896198, raise_peak_v=1.20948, raise_held_v=1.19944, uphop_settle_ns=9.69934, uphop_peak_v=1.20948, uphop_settle_each_ns=9.64276..9.68756..9.69934, uphop_peak_each_v=1.20948..1.20778..1.20657, uphop_final_v=1.20005, code=3, raise_code=12, done_clocks=21.3011, function=1, tap_error_mv=0.5355..(24)
system typical_sample_10: reading_v=1.18404, word=22
system typical_sample_2: reading_v=1.19492, word=18, undershoot_untrimmed_mv=17.033, undershoot_mv=0.894495, downhop_ns=7.98313, landing_v=0.903166, lowest_v=0.900196, raise_peak_v=1.21201, raise_held_v=1.20007, uphop_settle_ns=9.75605, uphop_peak_v=1.21201, uphop_settle_each_ns=9.69377..9.7429..9.75605, uphop_peak_each_v=1.21201..1.21031..1.20912, uphop_final_v=1.20082, code=10, raise_code=10, done_clocks=21.3011, function=1, tap_error_mv=0.489054..(24)
system typical_sample_3: reading_v=1.21071, word=12, undershoot_untrimmed_mv=11.8204, undershoot_mv=14.5348, downhop_ns=15.1327, landing_v=0.883545, lowest_v=0.883545, raise_peak_v=1.20319, raise_held_v=1.19758, uphop_settle_ns=61.2658, uphop_peak_v=1.20319, uphop_settle_each_ns=41.1572..61.2658..53.9802, uphop_peak_each_v=1.20319..1.19687..1.19736, uphop_final_v=1.19671, code=7, raise_code=8, done_clocks=21.3011, function=1, tap_error_mv=0.397882..(24)
system typical_sample_4: reading_v=1.20268, word=15, undershoot_untrimmed_mv=1.35591, undershoot_mv=13.2654, downhop_ns=7.97675, landing_v=0.885308, lowest_v=0.885308, raise_peak_v=1.20146, raise_held_v=1.19731, uphop_settle_ns=10.0897, uphop_peak_v=1.20146, uphop_settle_each_ns=10.0242..10.0762..10.0897, uphop_peak_each_v=1.20146..1.19733..1.19742, uphop_final_v=1.19737, code=6, raise_code=12, done_clocks=21.3011, function=1, tap_error_mv=0.329758..(24)
system typical_sample_5: reading_v=1.20515, word=14
system typical_sample_6: reading_v=1.19869, word=16, undershoot_untrimmed_mv=3.81346, undershoot_mv=4.88513, downhop_ns=7.9622, landing_v=0.89496, lowest_v=0.89496, raise_peak_v=1.20265, raise_held_v=1.19877, uphop_settle_ns=9.96566, uphop_peak_v=1.20265, uphop_settle_each_ns=9.90307..9.95027..9.96566, uphop_peak_each_v=1.20265..1.19873..1.19871, uphop_final_v=1.19859, code=6, raise_code=14, done_clocks=21.3011, function=1, tap_error_mv=0.650565..(24)
system typical_sample_7: reading_v=1.20155, word=15
system typical_sample_8: reading_v=1.1902, word=20
system typical_sample_9: reading_v=1.19692, word=17
uphop fast_hot: reading_v=1.19976, word=16
uphop typical: reading_v=1.19992, word=16
```

## 3. What these runs show

- At typical and fast_hot the macro hops, runs both searches and lands: function 1, up-hops within 1.5 % of
  1.2 V after at most 10.0 ns and peaking at most 1.206 V, down-hops within 8.0 ns of SelectHigh.
- Mismatch sample 3 keeps raise code 1000 and its up-hops at 1 and 2 mA land at 1.179 V, outside 1.5 % for up
  to 61.3 ns.
- At slow_cold and in mismatch sample 5 the operating point of the system bench failed, so those runs gave no
  figure.

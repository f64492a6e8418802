# Runs of the hop path for fused codes, 2026-12-23 to 2026-12-25

These are the runs behind the figures that README and the datasheet give for the hop path as it now stands:
thr_comp with the output stage that trips where its mirror balances and a PMOS beside its bias switch,
drop_driver supplied from VDDINT, and thr_string with its base leg at 25.5 um and base MIM at 14.05 um. Each
line is what one `signoff sim` printed, run on a copy of the working tree that became the commit of this
change, with the hop core drawn and extracted. The typical and fast_hot lines of the system, fused, model and
up-hop benches ran before `init = ["optran 1 1 1 10n 10u 0"]` was added to the configuration; that line acts
only where Newton's method, gmin stepping and source stepping all fail, and at those corners they did not fail.
The slow_cold lines ran with it, and their operating points came from the transient fallback.

Commits a00cfa9, e906f12 and 2615204, named below, were states of this work whose CI did not finish in time;
they are not in the repository's history, and neither is commit 2c25d1a, an earlier state of the work that
commit 058163f holds. Their circuits are those of 2c25d1a. e906f12 and 2615204 had its benches but for a later rewrite of how crosstemp.py edits the corner
header; a00cfa9 still had a select-pulse bench of its own beside the up-hop bench.

## 1. Drawn blocks

`signoff run signoff/thr_comp.toml` and `signoff run signoff/thr_string.toml` printed SIGNOFF PASS.

```
thr_comp typical: offset_mv=0.803, delay_ns=0.4055
thr_comp figures: thr_comp.area_um2=1755.6, thr_comp.wiring_fF=76.9
thr_string typical: lag_ps=12.654
thr_string slow_cold: lag_ps=13.991
thr_string fast_hot: lag_ps=15.050
```

The crossings, run on a copy of each block's configuration that adds them as corners (ss_bcs, ff_low, ff_wcs
and ss_198, as in the design review, section 7), gave:

```
thr_comp ss_bcs: offset_mv=1.696, delay_ns=0.44019
thr_comp ff_low: offset_mv=1.101, delay_ns=0.37961
thr_comp ff_wcs: offset_mv=-0.074, delay_ns=0.39404
thr_comp ss_198: offset_mv=1.696, delay_ns=0.43953
thr_string ss_bcs: lag_ps=42.585
thr_string ff_low: lag_ps=40.568
thr_string ff_wcs: lag_ps=41.832
thr_string ss_198: lag_ps=13.991
```

The thr_comp crossings ran with the base MIM at 14.2 um, which does not enter the comparator's bench.

## 2. Macro

```
system typical: reading_v=1.1999, word=16, undershoot_untrimmed_mv=2.3537, undershoot_mv=4.1765, downhop_ns=9.4026, landing_v=0.89682, lowest_v=0.89651, raise_peak_v=1.2057, raise_held_v=1.1994, uphop_settle_ns=9.9573, uphop_peak_v=1.2057, uphop_settle_each_ns=9.8949..9.9573, uphop_peak_each_v=1.2025..1.2057, uphop_final_v=1.1998, code=7, raise_code=11, done_clocks=21.301, function=1, tap_error_mv=0.44878..0.65934
system slow_cold: reading_v=1.1994, word=16, undershoot_untrimmed_mv=1.9573, undershoot_mv=0.48035, downhop_ns=13.037, landing_v=0.90034, lowest_v=0.90034, raise_peak_v=1.2033, raise_held_v=1.2002, uphop_settle_ns=216.75, uphop_peak_v=1.2033, uphop_settle_each_ns=13.011..216.75, uphop_peak_each_v=1.1976..1.2033, uphop_final_v=1.1976, code=7, raise_code=7, done_clocks=21.301, function=1, tap_error_mv=0.24269..0.55275
system fast_hot: reading_v=1.1998, word=16, undershoot_untrimmed_mv=7.8014, undershoot_mv=8.5603, downhop_ns=7.1965, landing_v=0.89179, lowest_v=0.89157, raise_peak_v=1.2056, raise_held_v=1.1995, uphop_settle_ns=8.0007, uphop_peak_v=1.2056, uphop_settle_each_ns=7.9531..8.0007, uphop_peak_each_v=1.2024..1.2056, uphop_final_v=1.2002, code=8, raise_code=11, done_clocks=21.301, function=1, tap_error_mv=0.38279..0.88364
fused typical: word=16, code=7, raise_code=11, landing_corner_v=0.89665, undershoot_corner_mv=3.9386, downhop_corner_ns=9.4381, uphop_settle_corner_ns=9.9088, uphop_peak_corner_v=1.2065
fused slow_cold: word=16, code=6, raise_code=10, landing_corner_v=0.891, undershoot_corner_mv=9.8638, downhop_corner_ns=13.097, uphop_settle_corner_ns=159.19, uphop_peak_corner_v=1.2346
fused fast_hot: word=16, code=8, raise_code=11, landing_corner_v=0.89165, undershoot_corner_mv=8.0196, downhop_corner_ns=7.2399, uphop_settle_corner_ns=7.9869, uphop_peak_corner_v=1.2062
model typical: hop_code=8, downhop_ns=9.319, transistor_downhop_ns=9.3862, error_pct=0.716, landing_v=0.90031, transistor_landing_v=0.89842, undershoot_mv=0.216, transistor_undershoot_mv=0.916, uphop_ns=43.6, comp_offset_mv=0.788, comp_hop_ns=0.5044, comp_hop_law_ns=0.5008, comp_step0_mv=14.012, comp_step0_ns=0.6162, comp_step0_law_ns=0.3514, comp_step1_mv=44.347, comp_step1_ns=0.3735, comp_step1_law_ns=0.3145, comp_step2_mv=93.836, comp_step2_ns=0.2884, comp_step2_law_ns=0.3055, search_code=7, search_done=1
uphop typical: reading_v=1.1999, word=16, search_done=1, downhop_settle_ns=9.4355, downhop_landing_v=0.89746, low_before_v=0.90061, uphop_ns=9.9525, peak_v=1.2086, pass_gate_min_v=1.0162
search_rtl typical: failures=0, unknown_outputs=0
psrr slow_cold: gain_db=-15.507, psrr_db=15.507
```

## 3. Neighbouring cases

The supply ends, hops into and out of up-hops, select glitches and the load step were run on the committed
circuit with the transient fallback in the configuration:

```
crosssupply typical: code=7, raise_code=11, landing_vin162_v=0.89678, undershoot_vin162_mv=3.7923, downhop_vin162_ns=9.4387, uphop_settle_vin162_ns=9.9158, uphop_peak_vin162_v=1.2053, landing_vin198_v=0.89649, undershoot_vin198_mv=4.1199, downhop_vin198_ns=9.4358, uphop_settle_vin198_ns=9.9606, uphop_peak_vin198_v=1.207, landing_vdd108_v=0.8954, undershoot_vdd108_mv=5.1949, downhop_vdd108_ns=9.8993, uphop_settle_vdd108_ns=10.87, uphop_peak_vdd108_v=1.2173, landing_vdd132_v=0.89725, undershoot_vdd132_mv=3.3394, downhop_vdd132_ns=9.1311, uphop_settle_vdd132_ns=9.2369, uphop_peak_vdd132_v=1.2053, uphop_settle_ns=10.87, uphop_peak_v=1.2173, downhop_ns=9.8993, undershoot_mv=5.1949
select_pulses typical: reading_v=1.1999, word=16, search_done=1, code=7, lowest_v=0.89517, activations=1, activations_short=0, activations_least=1, late_ns=52.808, settle_ns=9.4406, settle_each_ns=0..9.4406, before_low_v=0.89973, before_high_v=0.90145, glitch_error_pct=0.11106, glitch_error_each_pct=0.0051247..0.11106, glitch_activations=0, uphop_settle_ns=9.8517
select_pulses slow_cold: reading_v=1.1994, word=16, search_done=1, code=7, lowest_v=0.89921, activations=1, activations_short=0, activations_least=1, late_ns=93.395, settle_ns=13.16, settle_each_ns=0..13.16, before_low_v=0.89976, before_high_v=0.90108, glitch_error_pct=0.090365, glitch_error_each_pct=0.041039..0.090365, glitch_activations=0, uphop_settle_ns=12.952
load_step typical: level_light_v=0.90072, level_heavy_v=0.90017, droop_mv=387.84, load_settle_ns=2524.7, overshoot_mv=323.73, release_settle_ns=2450.6, regulation_mv_per_ma=0.2902
```

## 4. What these runs show

- With the word and both codes of a production trim at 27 C, VDD 1.2 V and VIN 1.8 V, the down-hop at each
  corner's own temperature and supplies enters 0.885 to 0.915 V and stays there after 9.44, 13.10 and
  7.24 ns at typical, slow_cold and fast_hot, against 20 ns.
- The search at 27 C keeps the dropper code that the search at the corner itself keeps at typical (0111) and
  fast_hot (1000). At slow_cold it keeps 0110, one code below the corner's own 0111, and that code lands at
  0.891 V at -20 C and VDD 1.08 V.
- The down-hop from SelectHigh takes 9.40 ns at typical, against 8.02 ns before the change, because the
  dropper's gate now falls with VDDINT; the 8 ns stretch row is missed.
- The up-hop at slow_cold settles within 1.5 % of 1.2 V only after 216.7 ns with the searched raise code and
  159.2 ns with the fused one, peaking at 1.235 V with the latter (signoff/pending).
- The logic bench passes every case with the model parameters of the typical model run above.
- At the supply ends of the typical corner, with codes searched at typical supplies, the down-hop takes 9.13
  to 9.90 ns; select pulses fire no hop under 2 ns and one after each longer pulse at typical and slow_cold, and
  the 90 ns pulse reaches 0.915 V after 93.4 ns at slow_cold, against 100 ns.

## Crosstemp bench with one production trim

Made by `signoff sim signoff/ducdrop.toml crosstemp flags raise_comp --corner typical` on a clean clone of
commit a00cfa9, 2026-12-24 (schematic of every block but the drawn hop core). The crosstemp bench trimmed and
searched once at 27 C, VDD 1.2 V and VIN 1.8 V and ran its seven hop decks at once. Every row met:

| Row | Figure | Limit |
|---|---|---|
| undershoot_code27_cold, undershoot_code27_hot | 3.53, 3.54 mV | at most 30 mV |
| uphop_code27_cold, uphop_code27_hot | 9.63, 10.29 ns | at most 20 ns |
| uphop_peak_code27_cold, uphop_peak_code27_hot | 1.2099, 1.2053 V | at most 1.218 V |
| crosssupply_uphop_settle, crosssupply_uphop_peak | 10.87 ns, 1.2173 V | at most 20 ns, 1.218 V |
| crosssupply_downhop, crosssupply_undershoot | 9.90 ns, 5.19 mV | at most 20 ns, 30 mV |
| fused_downhop_typical | 9.44 ns | at most 20 ns |
| flag_decisions | 0 | at most 0 |
| raise_comp_delay | 0.396 ns | at most 0.5 ns |

The whole sign-off was not run on this commit in this record.

## Up-hop bench with the select pulses

Made by `signoff sim signoff/ducdrop.toml uphop --corner typical -j 1` on a clean clone of commit e906f12,
2026-12-24 (schematic of every block but the drawn hop core), beside the crosstemp bench at typical and the fused
bench at slow_cold. The up-hop bench trimmed and searched once, ran the select pulses and glitches at 0.1 mA, then
the down-hop and up-hop at 2 mA, and took 2960 s. Every row met:

| Row | Figure | Limit |
|---|---|---|
| uphop | 9.95 ns | at most 300 ns |
| uphop_downhop_settle | 9.43 ns | at most 20 ns |
| select_pulses_lowest | 0.8952 V | at least 0.870 V |
| select_pulses_activations, select_pulses_short, select_pulses_each | 1, 0, 1 | at most 1, at most 0, at least 1 |
| select_pulses_late, select_pulses_settle | 52.8, 9.44 ns | at most 100, 20 ns |
| select_pulses_before_low, select_pulses_before_high | 0.8997, 0.9014 V | at least 0.885, at most 0.915 V |
| uphop_settle_light (stretch) | 9.85 ns | at most 300 ns |
| select_glitch, select_glitch_activations | 0.111 %, 0 | at most 1.5 %, at most 0 |

In the same three runs, the crosstemp bench met each of its rows with the figures of the section above and took
2655 s, and the fused bench at slow_cold met fused_downhop at 13.10 ns and took 2183 s.

The same bench at slow_cold and fast_hot (`signoff sim signoff/ducdrop.toml uphop --corner slow_cold -j 1` and
`--corner fast_hot`, the two at once on a clean clone of commit 2615204, whose benches are those of e906f12) met
every row again, in 2970 s and 2794 s:

| Row | slow_cold | fast_hot |
|---|---|---|
| uphop | 13.16 ns | 8.01 ns |
| uphop_downhop_settle | 13.11 ns | 7.22 ns |
| select_pulses_lowest | 0.8992 V | 0.8909 V |
| select_pulses_activations, select_pulses_short, select_pulses_each | 1, 0, 1 | 1, 0, 1 |
| select_pulses_late, select_pulses_settle | 93.4, 13.16 ns | 25.2, 7.23 ns |
| select_pulses_before_low, select_pulses_before_high | 0.8998, 0.9011 V | 0.8995, 0.9010 V |
| uphop_settle_light (stretch) | 12.95 ns | 7.92 ns |
| select_glitch, select_glitch_activations | 0.090 %, 0 | 0.106 %, 0 |

## Fused codes at the crossings and at heavier loads

Made on clean clones of commit 891b62a, 2026-12-25, whose circuits are those of 2c25d1a, with the hop core drawn
and extracted. Each fused run makes the production trim at 27 C, VDD 1.2 V and VIN 1.8 V on the corner's process
and passives, then hops with the fused word and codes at the temperature and supplies that `--at` sets:

```
$ signoff sim signoff/ducdrop.toml fused --corner slow_cold --at temp=85 --at vdd=1.32 --at vin=1.98 -j 1
fused slow_cold temp=85.0 vdd=1.32 vin=1.98: word=16, code=6, raise_code=10, landing_corner_v=0.89312, undershoot_corner_mv=7.5238, downhop_corner_ns=12.254, uphop_settle_corner_ns=11.394, uphop_peak_corner_v=1.2056
$ signoff sim signoff/ducdrop.toml fused --corner fast_hot --at temp=-20 --at vdd=1.08 --at vin=1.62 -j 1
fused fast_hot temp=-20.0 vdd=1.08 vin=1.62: word=16, code=8, raise_code=11, landing_corner_v=0.89011, undershoot_corner_mv=10.25, downhop_corner_ns=7.4742, uphop_settle_corner_ns=8.7196, uphop_peak_corner_v=1.2099
$ signoff sim signoff/ducdrop.toml fused --corner fast_hot --at vdd=1.08 --at vin=1.62 -j 1
fused fast_hot vdd=1.08 vin=1.62: word=16, code=8, raise_code=11, landing_corner_v=0.89037, undershoot_corner_mv=9.3151, downhop_corner_ns=7.7168, uphop_settle_corner_ns=9.3021, uphop_peak_corner_v=1.2053
$ signoff sim signoff/ducdrop.toml fused --corner typical --at temp=-20 --at vdd=1.08 --at vin=1.62 -j 1
fused typical temp=-20.0 vdd=1.08 vin=1.62: word=16, code=7, raise_code=11, landing_corner_v=0.89536, undershoot_corner_mv=5.2568, downhop_corner_ns=9.8973, uphop_settle_corner_ns=82.756, uphop_peak_corner_v=1.2227
```

The other loads ran as scratch decks: the fused bench's hop deck at slow_cold with its word 10000 and codes
0110 and 1010, the load changed from 0.1 mA to 1 and 2 mA, measured by the bench's own hop_figures. The
0.1 mA deck gives the fused bench's figures again.

| Load | Landing | Undershoot | Down-hop | Up-hop settle | Up-hop peak |
|---|---|---|---|---|---|
| 0.1 mA | 0.8910 V | 9.87 mV | 13.10 ns | 159.2 ns | 1.2346 V |
| 1 mA | 0.8915 V | 9.37 mV | 13.15 ns | 64.2 ns | 1.2319 V |
| 2 mA | 0.8919 V | 7.54 mV | 13.18 ns | 47.9 ns | 1.2299 V |

At 2 mA the operating point from the 0.1 mA first guess failed both gmin steppings and source stepping and
came from ngspice's transient fallback. These runs show that the fused-code down-hop stays within 20 ns at the
slow process when hot with high supplies, at the fast process when cold or hot with low supplies, at the
typical process when cold with low supplies, and at 1 and 2 mA at slow_cold. The up-hop with the fused raise
code misses 20 ns and 1.218 V at slow_cold at every load, and at the typical process at -20 C with VDD 1.08 V
and VIN 1.62 V, where it settles after 82.8 ns and peaks at 1.2227 V, although the crosstemp bench's -20 C hop
at typical supplies (9.63 ns, 1.2099 V) and its VDD 1.08 V hop at 27 C (10.87 ns, 1.2173 V) each meet both in
the clean-clone CI run of commit df09aad (fused_uphop in signoff/pending).


## Crossing with the up-hop bench's production trim

`signoff sim signoff/ducdrop.toml uphop --corner fast_hot --at vdd=1.08 --at vin=1.62 -j 1` on the working tree of
commit 03563f5, 2026-12-25 (hop core extracted): the production trim at 27 C, VDD 1.2 V and VIN 1.8 V with the
fast process kept word 10000 and codes 1000 and 1011, and with them held at 85 C, VDD 1.08 V and VIN 1.62 V every
one of the bench's 14 rows was met: fused-code down-hop 7.66 ns, worst fall 7.76 ns, lowest VDDINT 0.8895 V, 90 ns
pulse 25.6 ns, select glitches 0.072 % with no activation, one activation a fall, 2 mA up-hop 9.36 ns, 2 mA
down-hop 7.71 ns, and the 0.1 mA up-hop settled after 9.24 ns with a peak of 1.2043 V. The same command at
slow_cold with `--at vin=1.98`, started beside it, had kept word 10000 and codes 0110 and 1010 and had not ended
its pulse deck when this was written; its figures are not given here.

## Crossings with the up-hop bench's runs in three parts

`signoff sim signoff/ducdrop.toml uphop --corner slow_cold --at vin=1.98 -j 1` and `signoff sim
signoff/ducdrop.toml uphop --corner fast_hot --at vdd=1.08 --at vin=1.62 -j 1`, each on a copy of the working tree
of commit 522b886, side by side on 2026-12-26 (hop core extracted). Every one of the bench's 14 rows was met at
both crossings.

| Figure | slow_cold, VIN 1.98 V | fast_hot, VDD 1.08 V, VIN 1.62 V |
|---|---|---|
| production trim at 27 C: word, dropper and raise codes | 10000, 0110, 1010 | 10000, 1000, 1011 |
| fused-code down-hop (first fall) | 13.04 ns | 7.66 ns |
| worst fall after a select pulse | 13.04 ns | 7.73 ns |
| lowest VDDINT under the pulses | 0.8896 V | 0.8895 V |
| 90 ns pulse, fall until VDDINT is under 0.915 V | 93.46 ns (at most 100) | 25.55 ns |
| VDDINT before a pulse | 0.9009 to 0.9023 V | 0.8992 to 0.9005 V |
| select glitches, deviation and activations | 0.440 %, none | 0.072 %, none |
| up-hop at 2 mA to 1.185 V | 13.07 ns | 9.36 ns |
| down-hop at 2 mA after a settled 1.2 V | 13.14 ns | 7.71 ns |
| up-hop at 0.1 mA until within 1.5 % of 1.2 V, and its peak | 138.4 ns, 1.2418 V | 9.24 ns, 1.2041 V |

The fast crossing repeats the figures of the section above to within 0.03 ns and 0.2 mV. At the slow crossing the 0.1 mA
up-hop with the production trim's raise code settles after 138.4 ns and peaks at 1.2418 V; only the stretch row
of 300 ns bounds it (fused_uphop in signoff/pending).

# Longer sweeps at every corner

Made by `make sweeps` (`signoff sim sweeps/ducdrop_sweeps.toml uphop_pulses crosssupply startup -j 8`) in a clean
clone of commit d26841d on 2026-12-30, on an 8-core 2.0 GHz machine with nothing else running beside it. It took
2492 s. The up-hop bench with `--pulses` ran at the three corners, the crosstemp bench with `--supplies` at
typical and the start-up bench at each corner's own VIN and at the VIN ends of the other corners. Every row that
the sweeps add was met. The command exited 1 because the start-up bench's own row startup_vref_hold, run again
here, was missed at fast_hot with 12.13 nA against 10 nA, as in CI (startup_vref_hold in signoff/pending). Each
figure that the clean-clone CI run of commit ddcf51c also holds (results/signoff_split_uphop.md) is equal to it.
The table is the run's spec/table.md and the lines below it its spec/values.csv, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDDINT within 1.5% of 1.2 V after the VIN ramp ends, 2 mA, transistors | at most 10 | 8.2575 | us | slow_cold | 3.337 | 8.2575 | met on the schematic |
| highest VDDINT during the VIN ramp start-up, transistors | at most 1.32 | 1.2091 | V | fast_hot | 1.2006 | 1.2091 | met on the schematic |
| highest gate-source or gate-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.3 | 1.0873 | V | slow_cold | 0.85758 | 1.0873 | met on the schematic |
| highest source-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.4 | 1.2312 | V | fast_hot | 0.99519 | 1.2312 | met on the schematic |
| VREF current at the end of each hold with VIN up and VDD absent, bounded at a leakage level that moves a 2 kOhm reference by 20 uV | at most 10 | 12.133 | nA | fast_hot | 2.0722 | 12.133 | missed on the schematic |
| lowest VDDINT under SelectHigh pulses of 2 to 400 ns, transistors | at least 0.87 | 0.88994 | V | slow_cold | 0.88994 | 0.89517 | met on the schematic |
| most dropper activations after any one falling SelectHigh, transistors | at most 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| a SelectHigh high for 90 ns, falling before the 100 ns armed time: its fall to VDDINT below 0.915 V, transistors | at most 100 | 93.463 | ns | slow_cold | 25.212 | 93.463 | met on the schematic |
| worst time from a SelectHigh fall (or the end of the armed time, for a fall before it) until VDDINT stays in 0.885 to 0.915 V, 0.1 mA, word and codes of a production trim at 27 C, transistors | at most 20 | 13.045 | ns | slow_cold | 7.217 | 13.045 | met on the schematic |
| dropper activations after a 2 ns SelectHigh pulse, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| fewest dropper activations after a SelectHigh pulse of 20 ns or longer, transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| lowest VDDINT at the start of each SelectHigh pulse, transistors | at least 0.885 | 0.89886 | V | fast_hot | 0.89886 | 0.901 | met on the schematic |
| highest VDDINT at the start of each SelectHigh pulse, transistors | at most 0.915 | 0.90322 | V | slow_cold | 0.90049 | 0.90322 | met on the schematic |
| follower gate-source or gate-drain voltage over every start-up sequence at VIN 1.62 V | at most 1.3 | 0.9463 | V | typical vin=1.62 | 0.78034 | 0.9463 | met on the schematic |
| follower gate-source or gate-drain voltage over every start-up sequence at VIN 1.98 V | at most 1.3 | 1.0578 | V | slow_cold vin=1.98 | 0.92644 | 1.0578 | met on the schematic |
| follower source-drain voltage over every start-up sequence at VIN 1.62 V | at most 1.4 | 0.94182 | V | typical vin=1.62 | 0.88698 | 0.94182 | met on the schematic |
| follower source-drain voltage over every start-up sequence at VIN 1.98 V | at most 1.4 | 1.2668 | V | slow_cold vin=1.98 | 1.113 | 1.2668 | met on the schematic |
| largest deviation of VDDINT from its held level after SelectHigh pulses of 1 and 2 ns of either polarity at both levels, transistors | at most 1.5 | 0.30933 | % | slow_cold | 0.11006 | 0.30933 | met on the schematic |
| dropper or raiser activations after a SelectHigh pulse of 1 or 2 ns of either polarity, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| up-hop settling within 1.5 % of 1.2 V at VIN 1.62 and 1.98 V and VDD 1.08 and 1.32 V, word and codes of a production trim at VDD 1.2 V and VIN 1.8 V, 0.1 mA, transistors | at most 20 | 10.87 | ns | typical | 10.87 | 10.87 | met on the schematic |
| highest VDDINT after an up-hop at each supply end, word and codes of a production trim at typical supplies, transistors | at most 1.218 | 1.2173 | V | typical | 1.2173 | 1.2173 | met on the schematic |
| down-hop until VDDINT stays in 0.885 to 0.915 V at each supply end, word and codes of a production trim at typical supplies, transistors | at most 20 | 9.8993 | ns | typical | 9.8993 | 9.8993 | met on the schematic |
| undershoot below the settled 0.9 V at each supply end, word and codes of a production trim at typical supplies, transistors | at most 30 | 5.1949 | mV | typical | 5.1949 | 5.1949 | met on the schematic |
| stretch: time from a SelectHigh rise at 0.1 mA, 700 ns after a fall, until VDDINT stays within 1.5 % of 1.2 V, word and codes of a production trim at 27 C, transistors | at most 300 | 125.97 | ns | slow_cold | 7.9269 | 125.97 | met on the schematic (stretch) |

```
row,where,value,unit,netlist
startup_settle,typical,5.19392,us,schematic
startup_settle,slow_cold,8.25752,us,schematic
startup_settle,fast_hot,3.33699,us,schematic
startup_peak,typical,1.20385,V,schematic
startup_peak,slow_cold,1.20063,V,schematic
startup_peak,fast_hot,1.20908,V,schematic
startup_follower_oxide,typical,0.936272,V,schematic
startup_follower_oxide,slow_cold,1.08733,V,schematic
startup_follower_oxide,fast_hot,0.857582,V,schematic
startup_follower_vsd,typical,1.0285,V,schematic
startup_follower_vsd,slow_cold,0.995189,V,schematic
startup_follower_vsd,fast_hot,1.23121,V,schematic
startup_vref_hold,typical,4.57472,nA,schematic
startup_vref_hold,slow_cold,2.07219,nA,schematic
startup_vref_hold,fast_hot,12.1326,nA,schematic
select_pulses_lowest,typical,0.895167,V,schematic
select_pulses_lowest,slow_cold,0.889944,V,schematic
select_pulses_lowest,fast_hot,0.890873,V,schematic
select_pulses_activations,typical,1.0,,schematic
select_pulses_activations,slow_cold,1.0,,schematic
select_pulses_activations,fast_hot,1.0,,schematic
select_pulses_late,typical,52.8078,ns,schematic
select_pulses_late,slow_cold,93.463,ns,schematic
select_pulses_late,fast_hot,25.2125,ns,schematic
select_pulses_settle,typical,9.43274,ns,schematic
select_pulses_settle,slow_cold,13.045,ns,schematic
select_pulses_settle,fast_hot,7.21699,ns,schematic
select_pulses_short,typical,0.0,,schematic
select_pulses_short,slow_cold,0.0,,schematic
select_pulses_short,fast_hot,0.0,,schematic
select_pulses_each,typical,1.0,,schematic
select_pulses_each,slow_cold,1.0,,schematic
select_pulses_each,fast_hot,1.0,,schematic
select_pulses_before_low,typical,0.899589,V,schematic
select_pulses_before_low,slow_cold,0.901005,V,schematic
select_pulses_before_low,fast_hot,0.898859,V,schematic
select_pulses_before_high,typical,0.901467,V,schematic
select_pulses_before_high,slow_cold,0.903218,V,schematic
select_pulses_before_high,fast_hot,0.900493,V,schematic
startup_follower_oxide_vin_low,typical vin=1.62,0.946301,V,schematic
startup_follower_oxide_vin_low,fast_hot vin=1.62,0.780344,V,schematic
startup_follower_oxide_vin_high,typical vin=1.98,0.926442,V,schematic
startup_follower_oxide_vin_high,slow_cold vin=1.98,1.05784,V,schematic
startup_follower_vsd_vin_low,typical vin=1.62,0.94182,V,schematic
startup_follower_vsd_vin_low,fast_hot vin=1.62,0.886984,V,schematic
startup_follower_vsd_vin_high,typical vin=1.98,1.11296,V,schematic
startup_follower_vsd_vin_high,slow_cold vin=1.98,1.26677,V,schematic
select_glitch,typical,0.129137,%,schematic
select_glitch,slow_cold,0.309329,%,schematic
select_glitch,fast_hot,0.110062,%,schematic
select_glitch_activations,typical,0.0,,schematic
select_glitch_activations,slow_cold,0.0,,schematic
select_glitch_activations,fast_hot,0.0,,schematic
crosssupply_uphop_settle,typical,10.87,ns,schematic
crosssupply_uphop_peak,typical,1.2173,V,schematic
crosssupply_downhop,typical,9.8993,ns,schematic
crosssupply_undershoot,typical,5.1949,mV,schematic
uphop_settle_light_pulses,typical,9.85156,ns,schematic
uphop_settle_light_pulses,slow_cold,125.972,ns,schematic
uphop_settle_light_pulses,fast_hot,7.92692,ns,schematic
```

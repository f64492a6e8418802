# Sign-off run of the first cut

Made by `signoff run signoff/ducdrop.toml` on 2026-12-21, with the circuits of commit a54d379, on the schematic (no layout). The first table is that run's spec/table.md and the second its spec/values.csv, copied unchanged, less the rows not yet measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro hops, searches and lands (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| whole macro hops, searches and lands at every corner (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| down-hop 1.2 V to within 15 mV of 0.9 V at 0.1 mA after dropper trim, extracted core, transistors | at most 20 | 6.0199 | ns | slow_cold | 2.1246 | 6.0199 | met on the schematic |
| stretch: down-hop at typical after extraction | at most 8 | 3.3015 | ns | typical | 3.3015 | 3.3015 | met on the schematic (stretch) |
| undershoot below the settled 0.9 V after dropper trim at 0.1 mA, transistors | at most 30 | 7.8673 | mV | slow_cold | 0.41492 | 7.8673 | met on the schematic |
| undershoot after dropper trim under mismatch (search rerun on each sample), transistors | at most 30 | 17.83 | mV | typical sample 3 | 1.6696 | 17.83 | met on the schematic |
| undershoot at the reset code, before the search, printed beside the trimmed figure | no limit | 1.3359 | mV | typical | 1.3359 | 4.1688 | measured on the schematic (stretch) |
| undershoot at -20 C with the code searched at 27 C (printed) | at most 30 | 6.139 | mV | typical | 6.139 | 6.139 | met on the schematic (stretch) |
| undershoot at 85 C with the code searched at 27 C (printed) | at most 30 | 2.123 | mV | typical | 2.123 | 2.123 | met on the schematic (stretch) |
| up-hop 0.9 V to 95% of 1.2 V at 2 mA, transistors | at most 300 | 61.835 | ns | slow_cold | 48.211 | 61.835 | met on the schematic |
| VDDINT after output trim, worst of both levels at 0.1 and 2 mA, transistors | at most 1.5 | 0.19363 | % | slow_cold | 0.045683 | 0.19363 | met on the schematic |
| VDDINT after output trim under mismatch (trim redone on each sample), transistors | at most 1.5 | 0.29748 | % | typical sample 8 | 0.035318 | 0.29748 | met on the schematic |
| regulator loop phase margin, worst of both levels at 0.1 and 2 mA, transistors | at least 50 | 55.136 | deg | fast_hot | 55.136 | 61.501 | met on the schematic |
| VDDINT within 1.5% of 1.2 V after the VIN ramp ends, 2 mA, transistors | at most 10 | 6.2763 | us | slow_cold | 2.671 | 6.2763 | met on the schematic |
| highest VDDINT during the VIN ramp start-up, transistors | at most 1.32 | 1.2125 | V | fast_hot | 1.2014 | 1.2125 | met on the schematic |
| VIN plus core supply current less the load, both hop comparators disabled, transistors | at most 180 | 153.62 | uA | typical | 153.62 | 153.62 | met on the schematic |
| stretch: VIN rejection at 1 MHz, 2 mA, transistors | at least 30 | 17.227 | dB | slow_cold | 17.227 | 31.117 | missed on the schematic (stretch) |
| lowest VDDINT under SelectHigh pulses of 2 to 400 ns, transistors | at least 0.87 | 0.89006 | V | slow_cold | 0.89006 | 0.89411 | met on the schematic |
| most dropper activations after any one falling SelectHigh, transistors | at most 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| a SelectHigh high for 90 ns, falling before the 100 ns armed time: its fall to VDDINT below 0.915 V, transistors | at most 100 | 76.933 | ns | slow_cold | 15.595 | 76.933 | met on the schematic |
| highest gate-source or gate-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.3 | 1.0978 | V | slow_cold | 0.9474 | 1.0978 | met on the schematic |
| highest source-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.4 | 1.2837 | V | fast_hot | 1.2154 | 1.2837 | met on the schematic |

Each figure at each corner and mismatch sample:

```
row,where,value,unit,netlist
function_typical,typical,1.0,,schematic
function,typical,1.0,,schematic
function,slow_cold,1.0,,schematic
function,fast_hot,1.0,,schematic
downhop,typical,3.30152,ns,schematic
downhop,slow_cold,6.01988,ns,schematic
downhop,fast_hot,2.12457,ns,schematic
downhop_fast,typical,3.30152,ns,schematic
undershoot,typical,2.60232,mV,schematic
undershoot,slow_cold,7.86733,mV,schematic
undershoot,fast_hot,0.414922,mV,schematic
undershoot_mismatch,typical sample 1,9.63851,mV,schematic
undershoot_mismatch,typical sample 2,9.68094,mV,schematic
undershoot_mismatch,typical sample 3,17.8304,mV,schematic
undershoot_mismatch,typical sample 4,10.6855,mV,schematic
undershoot_mismatch,typical sample 5,4.4231,mV,schematic
undershoot_mismatch,typical sample 6,1.66961,mV,schematic
undershoot_mismatch,typical sample 7,10.3966,mV,schematic
undershoot_mismatch,typical sample 8,13.6874,mV,schematic
undershoot_mismatch,typical sample 9,12.9916,mV,schematic
undershoot_mismatch,typical sample 10,4.39199,mV,schematic
undershoot_untrimmed,typical,1.33588,mV,schematic
undershoot_untrimmed,slow_cold,4.1688,mV,schematic
undershoot_untrimmed,fast_hot,3.12406,mV,schematic
undershoot_code27_cold,typical,6.139,mV,schematic
undershoot_code27_hot,typical,2.123,mV,schematic
uphop,typical,49.8091,ns,schematic
uphop,slow_cold,61.8354,ns,schematic
uphop,fast_hot,48.211,ns,schematic
accuracy,typical,0.0858528,%,schematic
accuracy,slow_cold,0.193629,%,schematic
accuracy,fast_hot,0.045683,%,schematic
accuracy_mismatch,typical sample 1,0.0500333,%,schematic
accuracy_mismatch,typical sample 2,0.167938,%,schematic
accuracy_mismatch,typical sample 3,0.0851581,%,schematic
accuracy_mismatch,typical sample 4,0.133532,%,schematic
accuracy_mismatch,typical sample 5,0.119333,%,schematic
accuracy_mismatch,typical sample 6,0.103709,%,schematic
accuracy_mismatch,typical sample 7,0.060354,%,schematic
accuracy_mismatch,typical sample 8,0.297481,%,schematic
accuracy_mismatch,typical sample 9,0.186742,%,schematic
accuracy_mismatch,typical sample 10,0.0353181,%,schematic
phase_margin,typical,59.9153,deg,schematic
phase_margin,slow_cold,61.5012,deg,schematic
phase_margin,fast_hot,55.136,deg,schematic
startup_settle,typical,3.62701,us,schematic
startup_settle,slow_cold,6.27627,us,schematic
startup_settle,fast_hot,2.67101,us,schematic
startup_peak,typical,1.20493,V,schematic
startup_peak,slow_cold,1.20143,V,schematic
startup_peak,fast_hot,1.21245,V,schematic
quiescent,typical,153.625,uA,schematic
psrr,typical,28.9775,dB,schematic
psrr,slow_cold,17.2273,dB,schematic
psrr,fast_hot,31.1174,dB,schematic
select_pulses_lowest,typical,0.894105,V,schematic
select_pulses_lowest,slow_cold,0.890062,V,schematic
select_pulses_lowest,fast_hot,0.893106,V,schematic
select_pulses_activations,typical,1.0,,schematic
select_pulses_activations,slow_cold,1.0,,schematic
select_pulses_activations,fast_hot,1.0,,schematic
select_pulses_late,typical,41.208,ns,schematic
select_pulses_late,slow_cold,76.933,ns,schematic
select_pulses_late,fast_hot,15.595,ns,schematic
startup_follower_oxide,typical,0.947404,V,schematic
startup_follower_oxide,slow_cold,1.0978,V,schematic
startup_follower_oxide,fast_hot,0.960328,V,schematic
startup_follower_vsd,typical,1.26427,V,schematic
startup_follower_vsd,slow_cold,1.21536,V,schematic
startup_follower_vsd,fast_hot,1.28368,V,schematic
```

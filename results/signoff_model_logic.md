# Sign-off run with the model and the logic

Made by `signoff run signoff/ducdrop.toml` on 2026-12-22, with the circuits, benches, RTL, model and flow of commit 7cf43cf, in 17 min 7 s on 8 cores (107.3 CPU-minutes of user time). The four blocks of the hop core (thr_string, thr_comp, drop_driver, dropper) ran from their extracted netlists (capacitance only) and every other block from its schematic; signoff labels each such figure "on the schematic", because part of the netlist is a schematic. The model, search_rtl and flow rows carry no such label: the model bench's own figures come from the real-number model in Icarus, and its transistor down-hop from the same netlists as the other benches. The four planted faults of this configuration (crossed_flags, divider_ladder, lag_resistor_slip, probe_bit_low) each turned their row into a failure (168 s). The verdict was SIGNOFF OPEN: the rows that failed are the four offset budgets listed in signoff/pending. The first table is that run's spec/table.md and the second its spec/values.csv, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro hops, searches and lands (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| whole macro hops, searches and lands at every corner (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| down-hop 1.2 V to within 15 mV of 0.9 V at 0.1 mA after dropper trim, extracted core, transistors | at most 20 | 5.7327 | ns | slow_cold | 1.9897 | 5.7327 | met on the schematic |
| stretch: down-hop at typical after extraction | at most 8 | 3.0991 | ns | typical | 3.0991 | 3.0991 | met on the schematic (stretch) |
| undershoot below the settled 0.9 V after dropper trim at 0.1 mA, transistors | at most 30 | 6.9847 | mV | slow_cold | 1.5948 | 6.9847 | met on the schematic |
| undershoot after dropper trim under mismatch (search rerun on each sample), transistors | at most 30 | 14.872 | mV | typical sample 8 | 1.1804 | 14.872 | met on the schematic |
| undershoot at the reset code, before the search, printed beside the trimmed figure | no limit | 4.7663 | mV | typical | 4.7663 | 8.7554 | measured on the schematic (stretch) |
| undershoot at -20 C with the code searched at 27 C (printed) | at most 30 | 8.556 | mV | typical | 8.556 | 8.556 | met on the schematic (stretch) |
| undershoot at 85 C with the code searched at 27 C (printed) | at most 30 | 4.312 | mV | typical | 4.312 | 4.312 | met on the schematic (stretch) |
| up-hop 0.9 V to 95% of 1.2 V at 2 mA, transistors | at most 300 | 74.638 | ns | slow_cold | 49.331 | 74.638 | met on the schematic |
| VDDINT after output trim, worst of both levels at 0.1 and 2 mA, transistors | at most 1.5 | 0.19315 | % | slow_cold | 0.045831 | 0.19315 | met on the schematic |
| VDDINT after output trim under mismatch (trim redone on each sample), transistors | at most 1.5 | 0.20734 | % | typical sample 10 | 0.043326 | 0.20734 | met on the schematic |
| regulator loop phase margin, worst of both levels at 0.1 and 2 mA, transistors | at least 50 | 57.847 | deg | slow_cold | 57.847 | 60.75 | met on the schematic |
| VDDINT within 1.5% of 1.2 V after the VIN ramp ends, 2 mA, transistors | at most 10 | 8.2381 | us | slow_cold | 3.3362 | 8.2381 | met on the schematic |
| highest VDDINT during the VIN ramp start-up, transistors | at most 1.32 | 1.2127 | V | fast_hot | 1.2014 | 1.2127 | met on the schematic |
| VIN plus core supply current less the load, both hop comparators disabled, transistors | at most 180 | 153.63 | uA | typical | 153.63 | 153.63 | met on the schematic |
| stretch: VIN rejection at 1 MHz, 2 mA, transistors | at least 30 | 15.924 | dB | slow_cold | 15.924 | 28.792 | missed on the schematic (stretch) |
| real-number model down-hop time against transistors, parameters from block simulations | at most 15 | 1.016 | % | typical | 1.016 | 1.016 | met on the schematic |
| self-checking bench of the search RTL around the real-number model | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs left unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the search logic after the kit's OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup or hold slack at the slow corner | at least 0 | 0.3083 | ns | typical | 0.3083 | 0.3083 | met |
| worst setup or hold slack at the fast corner | at least 0 | 0.1004 | ns | typical | 0.1004 | 0.1004 | met |
| lowest VDDINT under SelectHigh pulses of 2 to 400 ns, transistors | at least 0.87 | 0.88988 | V | slow_cold | 0.88988 | 0.89508 | met on the schematic |
| most dropper activations after any one falling SelectHigh, transistors | at most 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| a SelectHigh high for 90 ns, falling before the 100 ns armed time: its fall to VDDINT below 0.915 V, transistors | at most 100 | 86.327 | ns | slow_cold | 19.997 | 86.327 | met on the schematic |
| worst time from a SelectHigh fall (or the end of the armed time, for a fall before it) until VDDINT stays in 0.885 to 0.915 V, 0.1 mA, searched code, transistors | at most 20 | 8.286 | ns | slow_cold | 2.9057 | 8.286 | met on the schematic |
| dropper activations after a 2 ns SelectHigh pulse, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| fewest dropper activations after a SelectHigh pulse of 20 ns or longer, transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| lowest VDDINT at the start of each SelectHigh pulse, transistors | at least 0.885 | 0.89933 | V | fast_hot | 0.89933 | 0.90093 | met on the schematic |
| highest VDDINT at the start of each SelectHigh pulse, transistors | at most 0.915 | 0.90298 | V | slow_cold | 0.90019 | 0.90298 | met on the schematic |
| time from a SelectHigh fall at 2 mA, after a settled 1.2 V level, until VDDINT stays in 0.885 to 0.915 V, searched code, transistors | at most 20 | 6.0997 | ns | slow_cold | 2.2464 | 6.0997 | met on the schematic |
| stretch: time from a SelectHigh rise at 0.1 mA until VDDINT stays within 1.5 % of 1.2 V, transistors | at most 300 | 893.04 | ns | slow_cold | 717.48 | 893.04 | missed on the schematic (stretch) |
| highest gate-source or gate-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.3 | 1.0878 | V | slow_cold vin=1.62 | 0.78045 | 1.0878 | met on the schematic |
| highest source-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.4 | 1.3139 | V | slow_cold vin=1.98 | 0.88748 | 1.3139 | met on the schematic |
| VREF current at the end of each hold with VIN up and VDD absent, bounded at a leakage level that moves a 2 kOhm reference by 20 uV | at most 10 | 6.069 | nA | fast_hot | 1.1552 | 6.069 | met on the schematic |
| down-hop to within 15 mV of 0.9 V at 0.1 mA under mismatch, output trim and search redone on each sample, transistors | at most 20 | 10.162 | ns | typical sample 8 | 3.0792 | 10.162 | met on the schematic |
| VDDINT dip below the 0.9 V level when the load steps from 0.1 to 2 mA in 10 ns (printed) | no limit | 390.37 | mV | typical | 378.58 | 393.99 | measured on the schematic (stretch) |
| VDDINT rise above the 0.9 V level when the load falls from 2 to 0.1 mA in 10 ns (printed) | no limit | 326.07 | mV | typical | 322.95 | 332.02 | measured on the schematic (stretch) |
| time from the 0.1 to 2 mA step until VDDINT stays within 1.5 % of its new level (printed) | no limit | 2521.4 | ns | typical | 2250 | 2814.1 | measured on the schematic (stretch) |
| time from the 2 to 0.1 mA step until VDDINT stays within 1.5 % of its new level (printed) | no limit | 2452.7 | ns | typical | 2202 | 2729.6 | measured on the schematic (stretch) |
| input offset of the low-flag StrongARM against its VREF copy, 3 sigma, transistors | at least -3, at most 3 | 8.2026 | mV | typical, 3sigma of 10 samples | -5.4496 | 8.2026 | missed on the schematic |
| input offset of the high-flag StrongARM against its VREF copy, 3 sigma, transistors | at least -3, at most 3 | 5.8584 | mV | typical, 3sigma of 10 samples | -5.6705 | 5.8584 | missed on the schematic |
| ldo_ota input error referred to VDDINT at the 1.2 V level, 1 mA, 3 sigma, transistors | at least -4.5, at most 4.5 | -16.444 | mV | typical, 3sigma of 10 samples | -16.444 | 13.668 | missed on the schematic |
| ldo_ota input error referred to VDDINT at the 0.9 V level, 1 mA, 3 sigma, transistors | at least -4.5, at most 4.5 | -12.345 | mV | typical, 3sigma of 10 samples | -12.345 | 10.259 | missed on the schematic |
| mean input offset of the low-flag StrongARM (printed beside its 3 sigma) | no limit | 1.3765 | mV | typical, mean of 10 samples | 1.3765 | 1.3765 | measured on the schematic (stretch) |
| mean input offset of the high-flag StrongARM (printed beside its 3 sigma) | no limit | 0.093975 | mV | typical, mean of 10 samples | 0.093975 | 0.093975 | measured on the schematic (stretch) |
| mean ldo_ota error referred to VDDINT at the 1.2 V level (printed beside its 3 sigma) | no limit | -1.3883 | mV | typical, mean of 10 samples | -1.3883 | -1.3883 | measured on the schematic (stretch) |
| mean ldo_ota error referred to VDDINT at the 0.9 V level (printed beside its 3 sigma) | no limit | -1.043 | mV | typical, mean of 10 samples | -1.043 | -1.043 | measured on the schematic (stretch) |

```
row,where,value,unit,netlist
function_typical,typical,1.0,,schematic
function,typical,1.0,,schematic
function,slow_cold,1.0,,schematic
function,fast_hot,1.0,,schematic
downhop,typical,3.09905,ns,schematic
downhop,slow_cold,5.73271,ns,schematic
downhop,fast_hot,1.98974,ns,schematic
downhop_fast,typical,3.09905,ns,schematic
undershoot,typical,3.2038,mV,schematic
undershoot,slow_cold,6.98467,mV,schematic
undershoot,fast_hot,1.59481,mV,schematic
undershoot_mismatch,typical sample 1,1.32063,mV,schematic
undershoot_mismatch,typical sample 2,1.18043,mV,schematic
undershoot_mismatch,typical sample 3,4.72361,mV,schematic
undershoot_mismatch,typical sample 4,1.30473,mV,schematic
undershoot_mismatch,typical sample 5,1.62047,mV,schematic
undershoot_mismatch,typical sample 6,1.28902,mV,schematic
undershoot_mismatch,typical sample 7,6.43401,mV,schematic
undershoot_mismatch,typical sample 8,14.8723,mV,schematic
undershoot_mismatch,typical sample 9,1.48668,mV,schematic
undershoot_mismatch,typical sample 10,5.71679,mV,schematic
undershoot_untrimmed,typical,4.76625,mV,schematic
undershoot_untrimmed,slow_cold,6.7088,mV,schematic
undershoot_untrimmed,fast_hot,8.75542,mV,schematic
undershoot_code27_cold,typical,8.556,mV,schematic
undershoot_code27_hot,typical,4.312,mV,schematic
uphop,typical,55.676,ns,schematic
uphop,slow_cold,74.6376,ns,schematic
uphop,fast_hot,49.3306,ns,schematic
accuracy,typical,0.0860045,%,schematic
accuracy,slow_cold,0.193146,%,schematic
accuracy,fast_hot,0.0458313,%,schematic
accuracy_mismatch,typical sample 1,0.0820969,%,schematic
accuracy_mismatch,typical sample 2,0.188146,%,schematic
accuracy_mismatch,typical sample 3,0.132451,%,schematic
accuracy_mismatch,typical sample 4,0.0433258,%,schematic
accuracy_mismatch,typical sample 5,0.144257,%,schematic
accuracy_mismatch,typical sample 6,0.11629,%,schematic
accuracy_mismatch,typical sample 7,0.141251,%,schematic
accuracy_mismatch,typical sample 8,0.0879484,%,schematic
accuracy_mismatch,typical sample 9,0.156161,%,schematic
accuracy_mismatch,typical sample 10,0.20734,%,schematic
phase_margin,typical,60.7502,deg,schematic
phase_margin,slow_cold,57.8472,deg,schematic
phase_margin,fast_hot,59.9698,deg,schematic
startup_settle,typical,5.20612,us,schematic
startup_settle,slow_cold,8.23814,us,schematic
startup_settle,fast_hot,3.33618,us,schematic
startup_peak,typical,1.20485,V,schematic
startup_peak,slow_cold,1.20138,V,schematic
startup_peak,fast_hot,1.21272,V,schematic
quiescent,typical,153.626,uA,schematic
psrr,typical,26.8839,dB,schematic
psrr,slow_cold,15.9237,dB,schematic
psrr,fast_hot,28.7917,dB,schematic
model_agreement,typical,1.016,%,schematic
logic_bench,typical,0.0,,configured
logic_reset,typical,0.0,,configured
logic_route,typical,0.0,,configured
logic_slack_slow,typical,0.3083,ns,configured
logic_slack_fast,typical,0.1004,ns,configured
select_pulses_lowest,typical,0.893562,V,schematic
select_pulses_lowest,slow_cold,0.889883,V,schematic
select_pulses_lowest,fast_hot,0.895077,V,schematic
select_pulses_activations,typical,1.0,,schematic
select_pulses_activations,slow_cold,1.0,,schematic
select_pulses_activations,fast_hot,1.0,,schematic
select_pulses_late,typical,46.5443,ns,schematic
select_pulses_late,slow_cold,86.3274,ns,schematic
select_pulses_late,fast_hot,19.9969,ns,schematic
select_pulses_settle,typical,4.56406,ns,schematic
select_pulses_settle,slow_cold,8.28604,ns,schematic
select_pulses_settle,fast_hot,2.90565,ns,schematic
select_pulses_short,typical,0.0,,schematic
select_pulses_short,slow_cold,0.0,,schematic
select_pulses_short,fast_hot,0.0,,schematic
select_pulses_each,typical,1.0,,schematic
select_pulses_each,slow_cold,1.0,,schematic
select_pulses_each,fast_hot,1.0,,schematic
select_pulses_before_low,typical,0.899702,V,schematic
select_pulses_before_low,slow_cold,0.900926,V,schematic
select_pulses_before_low,fast_hot,0.899334,V,schematic
select_pulses_before_high,typical,0.900799,V,schematic
select_pulses_before_high,slow_cold,0.902982,V,schematic
select_pulses_before_high,fast_hot,0.900194,V,schematic
uphop_downhop_settle,typical,3.4193,ns,schematic
uphop_downhop_settle,slow_cold,6.09974,ns,schematic
uphop_downhop_settle,fast_hot,2.24643,ns,schematic
uphop_settle_light,typical,808.864,ns,schematic
uphop_settle_light,slow_cold,893.04,ns,schematic
uphop_settle_light,fast_hot,717.478,ns,schematic
startup_follower_oxide,typical vin=1.62,0.946595,V,schematic
startup_follower_oxide,typical vin=1.98,0.926588,V,schematic
startup_follower_oxide,slow_cold vin=1.62,1.08778,V,schematic
startup_follower_oxide,slow_cold vin=1.98,1.05795,V,schematic
startup_follower_oxide,fast_hot vin=1.62,0.780449,V,schematic
startup_follower_oxide,fast_hot vin=1.98,0.86044,V,schematic
startup_follower_vsd,typical vin=1.62,0.921603,V,schematic
startup_follower_vsd,typical vin=1.98,1.09379,V,schematic
startup_follower_vsd,slow_cold vin=1.62,0.998228,V,schematic
startup_follower_vsd,slow_cold vin=1.98,1.31395,V,schematic
startup_follower_vsd,fast_hot vin=1.62,0.887481,V,schematic
startup_follower_vsd,fast_hot vin=1.98,1.23367,V,schematic
startup_vref_hold,typical,2.14303,nA,schematic
startup_vref_hold,slow_cold,1.15518,nA,schematic
startup_vref_hold,fast_hot,6.069,nA,schematic
downhop_mismatch,typical sample 1,3.08858,ns,schematic
downhop_mismatch,typical sample 2,3.08703,ns,schematic
downhop_mismatch,typical sample 3,3.08433,ns,schematic
downhop_mismatch,typical sample 4,3.07922,ns,schematic
downhop_mismatch,typical sample 5,3.09242,ns,schematic
downhop_mismatch,typical sample 6,3.09061,ns,schematic
downhop_mismatch,typical sample 7,3.10337,ns,schematic
downhop_mismatch,typical sample 8,10.1621,ns,schematic
downhop_mismatch,typical sample 9,3.09107,ns,schematic
downhop_mismatch,typical sample 10,3.08063,ns,schematic
load_step_droop,typical,390.369,mV,schematic
load_step_droop,slow_cold,393.989,mV,schematic
load_step_droop,fast_hot,378.583,mV,schematic
load_step_overshoot,typical,326.068,mV,schematic
load_step_overshoot,slow_cold,322.948,mV,schematic
load_step_overshoot,fast_hot,332.017,mV,schematic
load_step_settle,typical,2521.39,ns,schematic
load_step_settle,slow_cold,2814.09,ns,schematic
load_step_settle,fast_hot,2250.01,ns,schematic
load_step_release_settle,typical,2452.73,ns,schematic
load_step_release_settle,slow_cold,2729.55,ns,schematic
load_step_release_settle,fast_hot,2202.01,ns,schematic
flag_offset_low,"typical, 3sigma of 10 samples",-5.449552531137552,mV,schematic
flag_offset_low,"typical, 3sigma of 10 samples",8.202572531137552,mV,schematic
flag_offset_high,"typical, 3sigma of 10 samples",-5.670488531955944,mV,schematic
flag_offset_high,"typical, 3sigma of 10 samples",5.858438531955945,mV,schematic
ota_offset_1v2,"typical, 3sigma of 10 samples",-16.444353016784596,mV,schematic
ota_offset_1v2,"typical, 3sigma of 10 samples",13.667668816784595,mV,schematic
ota_offset_0v9,"typical, 3sigma of 10 samples",-12.34462093200232,mV,schematic
ota_offset_0v9,"typical, 3sigma of 10 samples",10.25863233200232,mV,schematic
flag_offset_low_mean,"typical, mean of 10 samples",1.3765100000000001,mV,schematic
flag_offset_high_mean,"typical, mean of 10 samples",0.09397500000000003,mV,schematic
ota_offset_1v2_mean,"typical, mean of 10 samples",-1.3883421,mV,schematic
ota_offset_0v9_mean,"typical, mean of 10 samples",-1.0429943,mV,schematic
```

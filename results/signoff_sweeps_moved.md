# Sign-off run with the longer sweeps left to make sweeps

Made by `HOME=<empty folder> CI=true bash .ci/run` in a clean clone of commit d26841d on 2026-12-30, on an 8-core
2.0 GHz machine, with nothing else running beside it. The run exited 0 after 6372 s;
`signoff run signoff/ducdrop.toml` took 5738 s for its spec check and 429 s for the five planted faults, each of
which turned its row into a failure. Each run folder's first and last file times add up to 45,372 s for the spec
check: system 27,036 s (13 runs), up-hop 5545 s (3 runs, each a search and then two ngspice runs at once),
accuracy 1802 s, crosstemp 1734 s, ota_offset 1587 s, flag_offset 1484 s and the rest under 1000 s each. The first
eight system runs took 34.2 to 35.1 minutes and the other five 34.4 to 35.3. The up-hop runs started at 37.1, 37.5
and 66.0 minutes; their searches took 25.1, 28.8 and 25.7 minutes (typical, slow_cold, fast_hot) and the two runs
after each search 4.1, 4.3 and 4.4. The last up-hop run ended at 96.1 minutes and the last run of the spec check,
an ota_offset sample, at 97.9. The four blocks of the hop core (thr_string, thr_comp, drop_driver, dropper) ran
from their extracted netlists (capacitance only) and every other block from its schematic; signoff labels each
such figure "on the schematic", because part of the netlist is a schematic. The verdict was SIGNOFF OPEN: the rows
that failed are the seven listed in signoff/pending. The four block configurations each ended SIGNOFF PASS, and
the project's 180 tests passed.

Against the run of commit ddcf51c (results/signoff_split_uphop.md) the select-pulse, glitch and supply-end rows
and the start-up follower at the VIN ends of the other corners were not run, and every figure that both runs hold
is equal but two. The fused-code down-hop is now the corner run's hop from a 1.2 V held 3 us, not the first fall
of the pulse runs: 9.44, 13.10 and 7.24 ns (typical, slow_cold, fast_hot) against 9.39, 13.05 and 7.19 ns. The
stretch row of the 0.1 mA up-hop, now 3 us after that fall rather than 700 ns, settles after 9.91, 159.2 and
7.99 ns against 9.85, 126.0 and 7.93 ns. The first table is this run's spec/table.md and the second its
spec/values.csv, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro hops, searches and lands (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| whole macro hops, searches and lands at every corner (1 = works), transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| down-hop 1.2 V to within 15 mV of 0.9 V at 0.1 mA after dropper trim, extracted core, transistors | at most 20 | 13.04 | ns | slow_cold | 7.1965 | 13.04 | met on the schematic |
| stretch: down-hop at typical after extraction | at most 8 | 9.4026 | ns | typical | 9.4026 | 9.4026 | missed on the schematic (stretch) |
| undershoot below the settled 0.9 V after dropper trim at 0.1 mA, transistors | at most 30 | 8.5578 | mV | fast_hot | 0.47293 | 8.5578 | met on the schematic |
| undershoot after dropper trim under mismatch (search rerun on each sample), transistors | at most 30 | 13.873 | mV | typical sample 3 | 0.40054 | 13.873 | met on the schematic |
| undershoot at the reset code, before the search, printed beside the trimmed figure | no limit | 2.3537 | mV | typical | 1.9478 | 7.8023 | measured on the schematic (stretch) |
| undershoot at -20 C with the code searched at 27 C (printed) | at most 30 | 3.5376 | mV | typical | 3.5376 | 3.5376 | met on the schematic (stretch) |
| undershoot at 85 C with the code searched at 27 C (printed) | at most 30 | 3.5536 | mV | typical | 3.5536 | 3.5536 | met on the schematic (stretch) |
| up-hop 0.9 V to 95% of 1.2 V at 2 mA, transistors | at most 300 | 13.031 | ns | slow_cold | 8.0155 | 13.031 | met on the schematic |
| VDDINT after output trim, worst of both levels at 0.1 and 2 mA, transistors | at most 1.5 | 0.2 | % | slow_cold | 0.023333 | 0.2 | met on the schematic |
| VDDINT after output trim under mismatch (trim redone on each sample), transistors | at most 1.5 | 0.32996 | % | typical sample 8 | 0.040833 | 0.32996 | met on the schematic |
| regulator loop phase margin, worst of both levels at 0.1 and 2 mA, transistors | at least 50 | 57.771 | deg | slow_cold | 57.771 | 60.538 | met on the schematic |
| VDDINT within 1.5% of 1.2 V after the VIN ramp ends, 2 mA, transistors | at most 10 | 8.2575 | us | slow_cold | 3.337 | 8.2575 | met on the schematic |
| highest VDDINT during the VIN ramp start-up, transistors | at most 1.32 | 1.2091 | V | fast_hot | 1.2006 | 1.2091 | met on the schematic |
| VIN plus core supply current less the load, both hop comparators disabled, transistors | at most 180 | 149.72 | uA | typical | 149.72 | 149.72 | met on the schematic |
| stretch: VIN rejection at 1 MHz, 2 mA, transistors | at least 30 | 15.507 | dB | slow_cold | 15.507 | 27.352 | missed on the schematic (stretch) |
| real-number model down-hop time against transistors, parameters from block simulations | at most 15 | 0.716 | % | typical | 0.716 | 0.716 | met on the schematic |
| self-checking bench of the search RTL around the real-number model | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs left unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the search logic after the kit's OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup or hold slack at the slow corner | at least 0 | 0.3119 | ns | typical | 0.3119 | 0.3119 | met |
| worst setup or hold slack at the fast corner | at least 0 | 0.1016 | ns | typical | 0.1016 | 0.1016 | met |
| down-hop until VDDINT stays in 0.885 to 0.915 V at 0.1 mA at the corner's temperature and supplies, with the trim word and both codes of a production trim at 27 C, VDD 1.2 V and VIN 1.8 V, transistors | at most 20 | 13.097 | ns | slow_cold | 7.2399 | 13.097 | met on the schematic |
| flags read wrong after hops at the end codes, which land far below and far above each level, analog core, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| highest VDDINT when Arm falls 4, 5 or 6 ns after a SelectHigh rise, transistors | at most 1.32 | 1.2631 | V | fast_hot | 1.2631 | 1.2631 | met on the schematic |
| regulator loop phase margin at typical, worst of both levels at 0.1 and 2 mA, transistors | at least 50 | 60.538 | deg | typical | 60.538 | 60.538 | met on the schematic |
| time from a SelectHigh fall at 2 mA, after a settled 1.2 V level, until VDDINT stays in 0.885 to 0.915 V, word and codes of a production trim at 27 C, transistors | at most 20 | 13.123 | ns | slow_cold | 7.2207 | 13.123 | met on the schematic |
| stretch: time from a SelectHigh rise at 0.1 mA, 3 us after the fused-code down-hop, until VDDINT stays within 1.5 % of 1.2 V, word and codes of a production trim at 27 C, transistors | at most 300 | 159.2 | ns | slow_cold | 7.9869 | 159.2 | met on the schematic (stretch) |
| highest gate-source or gate-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.3 | 1.0873 | V | slow_cold | 0.85758 | 1.0873 | met on the schematic |
| highest source-drain voltage of the lv pass-gate follower over every start-up sequence | at most 1.4 | 1.2312 | V | fast_hot | 0.99519 | 1.2312 | met on the schematic |
| VREF current at the end of each hold with VIN up and VDD absent, bounded at a leakage level that moves a 2 kOhm reference by 20 uV | at most 10 | 12.133 | nA | fast_hot | 2.0722 | 12.133 | missed on the schematic |
| down-hop to within 15 mV of 0.9 V at 0.1 mA under mismatch, output trim and search redone on each sample, transistors | at most 20 | 16.909 | ns | typical sample 3 | 9.321 | 16.909 | met on the schematic |
| time from a SelectHigh rise until VDDINT stays within 1.5 % of 1.2 V, worst of 0.1, 1 and 2 mA, searched codes, transistors | at most 20 | 216.82 | ns | slow_cold | 8.0007 | 216.82 | missed on the schematic |
| up-hop settling within 1.5 % of 1.2 V under mismatch, output trim and both searches redone on each sample, transistors | at most 20 | 123.13 | ns | typical sample 10 | 9.5248 | 123.13 | missed on the schematic |
| highest VDDINT after a SelectHigh rise at 0.1, 1 and 2 mA, searched codes, transistors | at most 1.218 | 1.2057 | V | typical | 1.2033 | 1.2057 | met on the schematic |
| up-hop settling within 1.5 % of 1.2 V at -20 C with the codes searched at 27 C (printed) | at most 20 | 9.63 | ns | typical | 9.63 | 9.63 | met on the schematic (stretch) |
| up-hop settling within 1.5 % of 1.2 V at 85 C with the codes searched at 27 C (printed) | at most 20 | 10.293 | ns | typical | 10.293 | 10.293 | met on the schematic (stretch) |
| highest VDDINT after an up-hop at -20 C with the codes searched at 27 C (printed) | at most 1.218 | 1.2099 | V | typical | 1.2099 | 1.2099 | met on the schematic (stretch) |
| highest VDDINT after an up-hop at 85 C with the codes searched at 27 C (printed) | at most 1.218 | 1.2053 | V | typical | 1.2053 | 1.2053 | met on the schematic (stretch) |
| raiser current at VDDINT 1.1 V with its gate at the driver's on-level, transistors | at least 15 | 18.831 | mA | fast_hot | 18.831 | 19.306 | met on the schematic |
| change of the raiser current over VIN 1.62 to 1.98 V at VDDINT 1.1 V, transistors | at most 5 | 1.9518 | % | slow_cold | 1.2394 | 1.9518 | met on the schematic |
| slower edge from the raise_driver input at VDD/2 to the raiser gate halfway, raiser as load, transistors | at most 1 | 0.895 | ns | typical | 0.895 | 0.895 | met on the schematic |
| inp rising at 100 mV/ns through the filtered VREF to above at VDD/2, hop_ctrl input load, transistors | at most 0.5 | 0.39601 | ns | typical | 0.39601 | 0.39601 | met on the schematic |
| tap rising at 80 mV/ns through VREF, 0.5 ns after enable, to over at VDD/2, transistors | at most 0.6 | 0.49505 | ns | fast_hot | 0.41648 | 0.49505 | met on the schematic |
| over-voltage stop flagging before its input crosses VREF, at enable, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| raise string output behind its ratio of VDDINT under a 100 mV/ns rise, worst of three codes, transistors | at most 50 | 37.525 | ps | slow_cold | 24.502 | 37.525 | met on the schematic |
| raise threshold step, VDDINT at which the string output crosses VREF, a code (printed) | no limit | 12.005 | mV | typical | 11.957 | 12.063 | measured on the schematic (stretch) |
| VDDINT dip below the 0.9 V level when the load steps from 0.1 to 2 mA in 10 ns (printed) | no limit | 387.84 | mV | typical | 377.12 | 391.23 | measured on the schematic (stretch) |
| VDDINT rise above the 0.9 V level when the load falls from 2 to 0.1 mA in 10 ns (printed) | no limit | 323.73 | mV | typical | 320.67 | 329.3 | measured on the schematic (stretch) |
| time from the 0.1 to 2 mA step until VDDINT stays within 1.5 % of its new level (printed) | no limit | 2524.7 | ns | typical | 2270.5 | 2809 | measured on the schematic (stretch) |
| time from the 2 to 0.1 mA step until VDDINT stays within 1.5 % of its new level (printed) | no limit | 2450.6 | ns | typical | 2198.6 | 2729.9 | measured on the schematic (stretch) |
| input offset of the low-flag StrongARM against its VREF copy, 3 sigma, transistors | at least -3, at most 3 | 8.4936 | mV | typical, 3sigma of 10 samples | -3.3863 | 8.4936 | missed on the schematic |
| input offset of the high-flag StrongARM against its VREF copy, 3 sigma, transistors | at least -3, at most 3 | 10.499 | mV | typical, 3sigma of 10 samples | -7.844 | 10.499 | missed on the schematic |
| ldo_ota input error referred to VDDINT at the 1.2 V level, 1 mA, 3 sigma, transistors | at least -4.5, at most 4.5 | 27.378 | mV | typical, 3sigma of 10 samples | -22.988 | 27.378 | missed on the schematic |
| ldo_ota input error referred to VDDINT at the 0.9 V level, 1 mA, 3 sigma, transistors | at least -4.5, at most 4.5 | 20.55 | mV | typical, 3sigma of 10 samples | -17.258 | 20.55 | missed on the schematic |
| mean input offset of the low-flag StrongARM (printed beside its 3 sigma) | no limit | 2.5536 | mV | typical, mean of 10 samples | 2.5536 | 2.5536 | measured on the schematic (stretch) |
| mean input offset of the high-flag StrongARM (printed beside its 3 sigma) | no limit | 1.3275 | mV | typical, mean of 10 samples | 1.3275 | 1.3275 | measured on the schematic (stretch) |
| mean ldo_ota error referred to VDDINT at the 1.2 V level (printed beside its 3 sigma) | no limit | 2.1949 | mV | typical, mean of 10 samples | 2.1949 | 2.1949 | measured on the schematic (stretch) |
| mean ldo_ota error referred to VDDINT at the 0.9 V level (printed beside its 3 sigma) | no limit | 1.6462 | mV | typical, mean of 10 samples | 1.6462 | 1.6462 | measured on the schematic (stretch) |

```
row,where,value,unit,netlist
function_typical,typical,1.0,,schematic
function,typical,1.0,,schematic
function,slow_cold,1.0,,schematic
function,fast_hot,1.0,,schematic
downhop,typical,9.40258,ns,schematic
downhop,slow_cold,13.0397,ns,schematic
downhop,fast_hot,7.19646,ns,schematic
downhop_fast,typical,9.40258,ns,schematic
undershoot,typical,4.17651,mV,schematic
undershoot,slow_cold,0.472935,mV,schematic
undershoot,fast_hot,8.55779,mV,schematic
undershoot_mismatch,typical sample 1,6.67382,mV,schematic
undershoot_mismatch,typical sample 2,1.97075,mV,schematic
undershoot_mismatch,typical sample 3,13.8731,mV,schematic
undershoot_mismatch,typical sample 4,8.22654,mV,schematic
undershoot_mismatch,typical sample 5,7.87373,mV,schematic
undershoot_mismatch,typical sample 6,4.05738,mV,schematic
undershoot_mismatch,typical sample 7,0.725433,mV,schematic
undershoot_mismatch,typical sample 8,0.400544,mV,schematic
undershoot_mismatch,typical sample 9,2.11983,mV,schematic
undershoot_mismatch,typical sample 10,2.07257,mV,schematic
undershoot_untrimmed,typical,2.35365,mV,schematic
undershoot_untrimmed,slow_cold,1.94779,mV,schematic
undershoot_untrimmed,fast_hot,7.8023,mV,schematic
undershoot_code27_cold,typical,3.5376,mV,schematic
undershoot_code27_hot,typical,3.5536,mV,schematic
uphop,typical,9.95177,ns,schematic
uphop,slow_cold,13.0314,ns,schematic
uphop,fast_hot,8.0155,ns,schematic
accuracy,typical,0.0797667,%,schematic
accuracy,slow_cold,0.2,%,schematic
accuracy,fast_hot,0.0233333,%,schematic
accuracy_mismatch,typical sample 1,0.0408333,%,schematic
accuracy_mismatch,typical sample 2,0.135189,%,schematic
accuracy_mismatch,typical sample 3,0.274167,%,schematic
accuracy_mismatch,typical sample 4,0.210267,%,schematic
accuracy_mismatch,typical sample 5,0.256844,%,schematic
accuracy_mismatch,typical sample 6,0.1125,%,schematic
accuracy_mismatch,typical sample 7,0.287744,%,schematic
accuracy_mismatch,typical sample 8,0.329956,%,schematic
accuracy_mismatch,typical sample 9,0.0665444,%,schematic
accuracy_mismatch,typical sample 10,0.27,%,schematic
phase_margin,typical,60.5383,deg,schematic
phase_margin,slow_cold,57.7708,deg,schematic
phase_margin,fast_hot,59.7646,deg,schematic
startup_settle,typical,5.19392,us,schematic
startup_settle,slow_cold,8.25752,us,schematic
startup_settle,fast_hot,3.33699,us,schematic
startup_peak,typical,1.20385,V,schematic
startup_peak,slow_cold,1.20063,V,schematic
startup_peak,fast_hot,1.20908,V,schematic
quiescent,typical,149.717,uA,schematic
psrr,typical,25.6082,dB,schematic
psrr,slow_cold,15.5071,dB,schematic
psrr,fast_hot,27.3519,dB,schematic
model_agreement,typical,0.716,%,schematic
logic_bench,typical,0.0,,configured
logic_reset,typical,0.0,,configured
logic_route,typical,0.0,,configured
logic_slack_slow,typical,0.3119,ns,configured
logic_slack_fast,typical,0.1016,ns,configured
fused_downhop,typical,9.4381,ns,schematic
fused_downhop,slow_cold,13.097,ns,schematic
fused_downhop,fast_hot,7.2399,ns,schematic
flag_decisions,typical,0.0,,schematic
raise_safety,fast_hot,1.263057,V,schematic
phase_margin_typical,typical,60.5383,deg,schematic
uphop_downhop_settle,typical,9.44004,ns,schematic
uphop_downhop_settle,slow_cold,13.1231,ns,schematic
uphop_downhop_settle,fast_hot,7.22068,ns,schematic
uphop_settle_light,typical,9.9088,ns,schematic
uphop_settle_light,slow_cold,159.2,ns,schematic
uphop_settle_light,fast_hot,7.9869,ns,schematic
startup_follower_oxide,typical,0.936272,V,schematic
startup_follower_oxide,slow_cold,1.08733,V,schematic
startup_follower_oxide,fast_hot,0.857582,V,schematic
startup_follower_vsd,typical,1.0285,V,schematic
startup_follower_vsd,slow_cold,0.995189,V,schematic
startup_follower_vsd,fast_hot,1.23121,V,schematic
startup_vref_hold,typical,4.57472,nA,schematic
startup_vref_hold,slow_cold,2.07219,nA,schematic
startup_vref_hold,fast_hot,12.1326,nA,schematic
downhop_mismatch,typical sample 1,9.37055,ns,schematic
downhop_mismatch,typical sample 2,9.37129,ns,schematic
downhop_mismatch,typical sample 3,16.9089,ns,schematic
downhop_mismatch,typical sample 4,9.32104,ns,schematic
downhop_mismatch,typical sample 5,9.37088,ns,schematic
downhop_mismatch,typical sample 6,9.33837,ns,schematic
downhop_mismatch,typical sample 7,9.40486,ns,schematic
downhop_mismatch,typical sample 8,9.45306,ns,schematic
downhop_mismatch,typical sample 9,9.41375,ns,schematic
downhop_mismatch,typical sample 10,9.457,ns,schematic
uphop_settle,typical,9.95729,ns,schematic
uphop_settle,slow_cold,216.824,ns,schematic
uphop_settle,fast_hot,8.00068,ns,schematic
uphop_settle_mismatch,typical sample 1,10.0194,ns,schematic
uphop_settle_mismatch,typical sample 2,9.52482,ns,schematic
uphop_settle_mismatch,typical sample 3,56.9499,ns,schematic
uphop_settle_mismatch,typical sample 4,10.3951,ns,schematic
uphop_settle_mismatch,typical sample 5,44.3728,ns,schematic
uphop_settle_mismatch,typical sample 6,41.0177,ns,schematic
uphop_settle_mismatch,typical sample 7,9.94248,ns,schematic
uphop_settle_mismatch,typical sample 8,9.62927,ns,schematic
uphop_settle_mismatch,typical sample 9,9.71901,ns,schematic
uphop_settle_mismatch,typical sample 10,123.133,ns,schematic
uphop_peak,typical,1.20574,V,schematic
uphop_peak,slow_cold,1.20327,V,schematic
uphop_peak,fast_hot,1.2056,V,schematic
uphop_code27_cold,typical,9.63,ns,schematic
uphop_code27_hot,typical,10.293,ns,schematic
uphop_peak_code27_cold,typical,1.2099,V,schematic
uphop_peak_code27_hot,typical,1.2053,V,schematic
raiser_current,typical,19.3056,mA,schematic
raiser_current,slow_cold,18.8842,mA,schematic
raiser_current,fast_hot,18.8305,mA,schematic
raiser_vin,typical,1.23944,%,schematic
raiser_vin,slow_cold,1.95181,%,schematic
raiser_vin,fast_hot,1.5284,%,schematic
raise_driver_delay,typical,0.895,ns,schematic
raise_comp_delay,typical,0.39601,ns,schematic
ov_stop_delay,typical,0.41648,ns,schematic
ov_stop_delay,fast_hot,0.49505,ns,schematic
ov_stop_false,typical,0.0,,schematic
ov_stop_false,slow_cold,0.0,,schematic
ov_stop_false,fast_hot,0.0,,schematic
raise_string_lag,typical,27.6709,ps,schematic
raise_string_lag,slow_cold,37.525,ps,schematic
raise_string_lag,fast_hot,24.5023,ps,schematic
raise_string_step,typical,12.0045,mV,schematic
raise_string_step,slow_cold,11.9565,mV,schematic
raise_string_step,fast_hot,12.0635,mV,schematic
load_step_droop,typical,387.838,mV,schematic
load_step_droop,slow_cold,391.233,mV,schematic
load_step_droop,fast_hot,377.117,mV,schematic
load_step_overshoot,typical,323.725,mV,schematic
load_step_overshoot,slow_cold,320.673,mV,schematic
load_step_overshoot,fast_hot,329.299,mV,schematic
load_step_settle,typical,2524.69,ns,schematic
load_step_settle,slow_cold,2809.02,ns,schematic
load_step_settle,fast_hot,2270.51,ns,schematic
load_step_release_settle,typical,2450.58,ns,schematic
load_step_release_settle,slow_cold,2729.87,ns,schematic
load_step_release_settle,fast_hot,2198.62,ns,schematic
flag_offset_low,"typical, 3sigma of 10 samples",-3.386333212898954,mV,schematic
flag_offset_low,"typical, 3sigma of 10 samples",8.493603212898954,mV,schematic
flag_offset_high,"typical, 3sigma of 10 samples",-7.844019109283087,mV,schematic
flag_offset_high,"typical, 3sigma of 10 samples",10.498929109283088,mV,schematic
ota_offset_1v2,"typical, 3sigma of 10 samples",-22.987776520336737,mV,schematic
ota_offset_1v2,"typical, 3sigma of 10 samples",27.377610520336738,mV,schematic
ota_offset_0v9,"typical, 3sigma of 10 samples",-17.257998029032294,mV,schematic
ota_offset_0v9,"typical, 3sigma of 10 samples",20.550453829032293,mV,schematic
flag_offset_low_mean,"typical, mean of 10 samples",2.553635,mV,schematic
flag_offset_high_mean,"typical, mean of 10 samples",1.327455,mV,schematic
ota_offset_1v2_mean,"typical, mean of 10 samples",2.194917,mV,schematic
ota_offset_0v9_mean,"typical, mean of 10 samples",1.6462279000000002,mV,schematic
```

# Longer sweeps at typical

Made by `signoff sim sweeps/ducdrop_sweeps.toml uphop_pulses crosssupply --corner typical -j 2` in a copy of the
working tree that became the commit adding `make sweeps`, on 2026-12-30, on an 8-core 2.0 GHz machine with one
other bench run beside it; it took 45 min 24 s. Only the typical corner and only the up-hop bench with
`--pulses` and the crosstemp bench with `--supplies` were run; the start-up follower at the VIN ends was not. Each
figure equals that of the clean-clone CI run of commit ddcf51c (results/signoff_split_uphop.md), whose sign-off
still held these rows, to the digits printed there. The table is the run's spec/table.md and the lines below it
the benches' printed figures, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest VDDINT under SelectHigh pulses of 2 to 400 ns, transistors | at least 0.87 | 0.89517 | V | typical | 0.89517 | 0.89517 | met on the schematic |
| most dropper activations after any one falling SelectHigh, transistors | at most 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| a SelectHigh high for 90 ns, falling before the 100 ns armed time: its fall to VDDINT below 0.915 V, transistors | at most 100 | 52.808 | ns | typical | 52.808 | 52.808 | met on the schematic |
| worst time from a SelectHigh fall (or the end of the armed time, for a fall before it) until VDDINT stays in 0.885 to 0.915 V, 0.1 mA, word and codes of a production trim at 27 C, transistors | at most 20 | 9.4327 | ns | typical | 9.4327 | 9.4327 | met on the schematic |
| dropper activations after a 2 ns SelectHigh pulse, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| fewest dropper activations after a SelectHigh pulse of 20 ns or longer, transistors | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| lowest VDDINT at the start of each SelectHigh pulse, transistors | at least 0.885 | 0.89959 | V | typical | 0.89959 | 0.89959 | met on the schematic |
| highest VDDINT at the start of each SelectHigh pulse, transistors | at most 0.915 | 0.90147 | V | typical | 0.90147 | 0.90147 | met on the schematic |
| largest deviation of VDDINT from its held level after SelectHigh pulses of 1 and 2 ns of either polarity at both levels, transistors | at most 1.5 | 0.12914 | % | typical | 0.12914 | 0.12914 | met on the schematic |
| dropper or raiser activations after a SelectHigh pulse of 1 or 2 ns of either polarity, transistors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| up-hop settling within 1.5 % of 1.2 V at VIN 1.62 and 1.98 V and VDD 1.08 and 1.32 V, word and codes of a production trim at VDD 1.2 V and VIN 1.8 V, 0.1 mA, transistors | at most 20 | 10.87 | ns | typical | 10.87 | 10.87 | met on the schematic |
| highest VDDINT after an up-hop at each supply end, word and codes of a production trim at typical supplies, transistors | at most 1.218 | 1.2173 | V | typical | 1.2173 | 1.2173 | met on the schematic |
| down-hop until VDDINT stays in 0.885 to 0.915 V at each supply end, word and codes of a production trim at typical supplies, transistors | at most 20 | 9.8993 | ns | typical | 9.8993 | 9.8993 | met on the schematic |
| undershoot below the settled 0.9 V at each supply end, word and codes of a production trim at typical supplies, transistors | at most 30 | 5.1949 | mV | typical | 5.1949 | 5.1949 | met on the schematic |
| stretch: time from a SelectHigh rise at 0.1 mA, 700 ns after a fall, until VDDINT stays within 1.5 % of 1.2 V, word and codes of a production trim at 27 C, transistors | at most 300 | 9.8516 | ns | typical | 9.8516 | 9.8516 | met on the schematic (stretch) |

```
uphop_pulses typical: word=16, code=7, raise_code=11, held_code=7, lowest_v=0.89517, first_fall_ns=9.3858, first_fall_landing_v=0.89665, activations=1, activations_short=0, activations_least=1, late_ns=52.808, settle_ns=9.4327, settle_each_ns=0..9.4327, before_low_v=0.89959, before_high_v=0.90147, glitch_error_pct=0.12914, glitch_error_each_pct=0.0075752..0.12914, glitch_activations=0, uphop_settle_ns=9.8516, uphop_peak_light_v=1.2056
crosssupply typical: word=16, code=7, raise_code=11, landing_vin162_v=0.89678, undershoot_vin162_mv=3.7923, downhop_vin162_ns=9.4387, uphop_settle_vin162_ns=9.9158, uphop_peak_vin162_v=1.2053, landing_vin198_v=0.89648, undershoot_vin198_mv=4.1243, downhop_vin198_ns=9.4377, uphop_settle_vin198_ns=9.9597, uphop_peak_vin198_v=1.207, landing_vdd108_v=0.8954, undershoot_vdd108_mv=5.1949, downhop_vdd108_ns=9.8993, uphop_settle_vdd108_ns=10.87, uphop_peak_vdd108_v=1.2173, landing_vdd132_v=0.89725, undershoot_vdd132_mv=3.3371, downhop_vdd132_ns=9.1311, uphop_settle_vdd132_ns=9.2369, uphop_peak_vdd132_v=1.2053, supply_uphop_settle_ns=10.87, supply_uphop_peak_v=1.2173, supply_downhop_ns=9.8993, supply_undershoot_mv=5.1949
```

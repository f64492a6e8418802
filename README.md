# ducdrop

ducdrop is a hard macro for the IHP SG13G2 process. It is a linear regulator for a DSP supply domain
(VDDINT) that hops between 1.2 V and 0.9 V. The regulator alone can only source current, so a quick dropper, a
large lv NMOS, pulls VDDINT down in a few nanoseconds. A continuous-time comparator turns the dropper off at a
threshold above 0.9 V, so that the delay through comparator and driver lands the output between 0.870 V and
0.915 V. The dropper's driver runs from VDDINT and the comparator has no offset that follows VDD, so a code
lands within a few millivolts of the same level at any supply and temperature, and a dropper code fused from a
search at 27 C serves every corner. The threshold is one of 16 codes of a compensated rppd string. An on-chip successive-approximation search,
clocked at 1 MHz, fires trial hops and keeps the lowest code whose hop does not trip a StrongARM flag 10 mV below
the settled level. The technique is the quick dropper of "VDD-Hopping Accelerators for On-Chip Power Supply
Circuit to Achieve Nanosecond-Order Transient Time" (Onizuka et al., Section III).

The way back up is the quick raiser of the same paper (Section II): an hv PMOS from VIN, driven to a fixed
current by a replica on its gate, charges VDDINT from 0.9 V and is turned off by a second continuous-time
comparator at a threshold below 1.2 V, so that its own turn-off delay carries VDDINT to the 1.2 V level. A
second phase of the search keeps the highest of 16 raise codes whose up-hop does not trip a flag 10 mV above
1.2 V. An over-voltage stop at 1.17 V ends any raise whose comparator has failed. With Arm low both hop
comparators are off and the regulator alone makes each level change.

Every block is hand-written transistor-level SPICE. The four blocks of the hop core, thr_string, thr_comp,
drop_driver and dropper, are drawn by short KLayout scripts from the kit's PCells, pass the kit's DRC and LVS,
and every bench simulates their extracted netlists (capacitance only). The regulator, hop_ctrl and us_comp are
simulated from their schematics. The search logic is SystemVerilog, co-simulated in ngspice, checked by its own
bench around a real-number SystemVerilog model of the macro in Icarus, and taken through the kit's stock OpenROAD
flow. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The regulator runs from VIN, the hop path and the logic from VDD, and the dropper's driver from VDDINT. Each
level keeps its own compensation capacitor, so the loop state held at a level comes back with it.

```
 VIN ──► supply_good ─ holds the pass device off until VDD is good
 VIN ──► bias ─ currents for the OTA, buffer and threshold comparator

 VREF ─► ldo_ota ─► ldo_buffer ─► ldo_pass (a section off at 0.9 V) ─┬──► VDDINT (load, 200 pF)
            │  ▲         ▲                                           │
 ldo_comp ◄─┘  │         └── neutralizer ◄── dropper gate            │
 (a Cc a level,│                                                     │
  hop window)  └── fb ◄── ldo_divider (level, Trim, taps) ◄──────────┤
                              │                                      │
                              └──► us_comp ─► flag_low, flag_high    │
                                                                     │
 VDDINT ─► thr_string (code) ─► thr_comp ─► hop_ctrl ─► drop_driver ─► dropper
 VDDINT ─► raise_string (code) ─► raise_comp ─►  │ │ ─► raise_driver ─► raiser (VIN to VDDINT)
 tap at 1.17 V ─► ov_stop ───────────────────────┘ │ strobe, preset, level ─► us_comp (flags of both levels)
 SelectHigh (filtered both ways), Arm ─────────────┘ level ─► ldo_divider, ldo_comp, ldo_pass
 CLK, ResetN, SearchStart, FuseCode, FuseRaise ─► search ◄── flags ─► DropCode, RaiseCode, Done
```

## 2. Pins

The pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device, OTA, buffer, supply monitor |
| VDD | supply | 1.08 to 1.32 V | comparators, driver, hop control, logic |
| VSS | ground | 0 V | common ground |
| VDDINT | output | 1.2 or 0.9 V | regulated domain, 0.1 to 2 mA, 200 pF decap outside the macro |
| VREF | input | 0.6 V | reference |
| CLK | input | VDD | 1 MHz search clock |
| ResetN | input | VDD | asynchronous reset of the search logic |
| SelectHigh | input | VDD | 1 selects 1.2 V, 0 selects 0.9 V; a falling edge fires the dropper, a rising edge the raiser |
| Arm | input | VDD | 1 arms the dropper at the 1.2 V level and the raiser at the 0.9 V level; 0 leaves level changes to the regulator |
| Trim[4:0] | input | VDD | output trim, 0.224 % a step as simulated, 10000 nominal |
| SearchStart | input | VDD | rising edge starts the dropper search and then the raise search |
| FuseCode[3:0] | input | VDD | dropper code from reset until a search starts (1000 untrimmed) |
| FuseRaise[3:0] | input | VDD | raise code from reset until the raise search starts (1000 untrimmed) |
| DropCode[3:0] | output | VDD | dropper code in use |
| RaiseCode[3:0] | output | VDD | raise code in use |
| Done | output | VDD | both searches finished and each verification landed inside its band |

## 3. Results

The table below is from the clean-clone CI run of commit d26841d on 2026-12-30, recorded in full in
results/signoff_sweeps_moved.md, but for the rows marked *sweep*, which `make sweeps` runs in place of CI
(section 4); their figures are from `make sweeps` in a clean clone of the same commit (results/sweeps.md). doc/datasheet.rst gives the raise path's block figures. The up-hop bench
makes a production trim at 27 C, VDD 1.2 V and VIN 1.8 V with each corner's process and then holds that word and
those codes at the corner, as a fused part does; the system bench searches at each corner's own conditions. The four drawn blocks of
the hop core (thr_string, thr_comp, drop_driver, dropper) were simulated from their extracted netlists
(capacitance only) and every other block from its schematic; the Netlist column says so for each row as *hop
core extracted*. A figure marked *model* comes from the real-number model. Each figure is the worst over the
corners named, and the down-hops are timed from SelectHigh. A row marked *stretch* gates nothing; a row marked
*own* is the project's own.

| Row | Limit | typical | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function (hop, search, landing, up-hop) | 1 | 1 | 1 | 1 | hop core extracted | met |
| down-hop to within 15 mV of 0.9 V, 0.1 mA | at most 20 ns | 9.40 ns | 13.04 ns | 7.20 ns | hop core extracted | met |
| down-hop at typical (stretch) | at most 8 ns | 9.40 ns | | | hop core extracted | missed |
| down-hop, 10 mismatch samples, trim and search redone (own) | at most 20 ns | 9.32 to 16.91 ns; a part that keeps a code landing below 0.885 V misses 20 ns (about 1 part in 40, design review H11) | | | hop core extracted | failing |
| down-hop with the word and codes of a production trim at 27 C, at the corner's temperature and supplies (own) | at most 20 ns | 9.44 ns | 13.10 ns | 7.24 ns | hop core extracted | met |
| undershoot after the search, 0.1 mA | at most 30 mV | 4.2 mV | 0.5 mV | 8.6 mV | hop core extracted | met |
| undershoot after the search, 10 mismatch samples | at most 30 mV | 0.4 to 13.9 mV | | | hop core extracted | met |
| undershoot at the fused reset code 1000 (printed) | none | 2.4 mV | 1.9 mV | 7.8 mV | hop core extracted | printed |
| undershoot with the 27 C code at -20 C / 85 C (stretch) | at most 30 mV | 3.5 / 3.6 mV | | | hop core extracted | met |
| up-hop 0.9 V to 1.185 V, 2 mA | at most 300 ns | 9.95 ns | 13.03 ns | 8.02 ns | hop core extracted | met |
| up-hop until VDDINT stays within 1.5 % of 1.2 V, 0.1, 1 and 2 mA (own) | at most 20 ns | 9.96 ns | 216.8 ns | 8.00 ns | hop core extracted | missed |
| the same, 10 mismatch samples (own) | at most 20 ns | 9.5 to 123.1 ns | | | hop core extracted | missed |
| highest VDDINT after an up-hop, 0.1, 1 and 2 mA (own) | at most 1.218 V | 1.206 V | 1.203 V | 1.206 V | hop core extracted | met |
| highest VDDINT when Arm falls 4 to 6 ns into a raise (own) | at most 1.32 V | | | 1.263 V | hop core extracted | met |
| VDDINT error after output trim, both levels, 0.1 and 2 mA | at most 1.5 % | 0.08 % | 0.20 % | 0.02 % | hop core extracted | met |
| the same, 10 mismatch samples | at most 1.5 % | 0.04 to 0.33 % | | | hop core extracted | met |
| loop phase margin, both levels, 0.1, 1 and 2 mA | at least 50 deg | 60.5 deg | 57.8 deg | 59.8 deg | hop core extracted | met |
| start-up settling after the last supply ramp, 2 mA | at most 10 us | 5.2 us | 8.3 us | 3.3 us | hop core extracted | met |
| highest VDDINT over the three start-up sequences | at most 1.32 V | 1.204 V | 1.201 V | 1.209 V | hop core extracted | met |
| quiescent current, 0.9 V level, comparators off | at most 180 uA | 149.7 uA | | | hop core extracted | met |
| VIN rejection at 1 MHz, 2 mA (stretch) | at least 30 dB | 25.6 dB | 15.5 dB | 27.4 dB | hop core extracted | missed |
| lowest VDDINT under 2 to 400 ns SelectHigh pulses (own, sweep) | at least 0.870 V | 0.895 V | 0.890 V | 0.891 V | hop core extracted | met |
| dropper activations after one falling edge (own, sweep) | at most 1 | 1 | 1 | 1 | hop core extracted | met |
| activations after a 2 ns pulse / fewest after a longer pulse (own, sweep) | 0 / at least 1 | 0 / 1 | 0 / 1 | 0 / 1 | hop core extracted | met |
| VDDINT before each pulse (own, sweep) | 0.885 to 0.915 V | 0.8996 to 0.9015 V | 0.9010 to 0.9032 V | 0.8989 to 0.9005 V | hop core extracted | met |
| 90 ns SelectHigh pulse, fall to below 0.915 V (own, sweep) | at most 100 ns | 52.8 ns | 93.5 ns | 25.2 ns | hop core extracted | met |
| a fall until VDDINT stays in 0.885 to 0.915 V, 0.1 mA, each pulse (own, sweep) | at most 20 ns | 9.43 ns | 13.05 ns | 7.22 ns | hop core extracted | met |
| a fall at 2 mA after a settled 1.2 V until VDDINT stays in the band (own) | at most 20 ns | 9.44 ns | 13.12 ns | 7.22 ns | hop core extracted | met |
| up-hop at 0.1 mA 3 us after a fall, until VDDINT stays within 1.5 % of 1.2 V (own, stretch) | at most 300 ns | 9.91 ns | 159.2 ns | 7.99 ns | hop core extracted | met |
| deviation of VDDINT from its held level after 1 and 2 ns SelectHigh pulses, either polarity, both levels (own, sweep) | at most 1.5 % | 0.13 % | 0.31 % | 0.11 % | hop core extracted | met |
| follower oxide over start-up, VIN 1.62 and 1.98 V (own, sweep) | at most 1.3 V | 0.95 V | 1.09 V | 0.86 V | hop core extracted | met |
| follower VSD over start-up, VIN 1.62 and 1.98 V (own, sweep) | at most 1.4 V | 1.11 V | 1.27 V | 1.23 V | hop core extracted | met |
| VREF current during the supply hold (own) | at most 10 nA | 4.6 nA | 2.1 nA | 12.1 nA | hop core extracted | missed |
| flag StrongARM offset, low / high, 3 sigma of 10 samples (own) | within 3 mV | 8.49 / 10.50 mV | | | schematic | missed |
| ldo_ota error at VDDINT, 1.2 / 0.9 V level, 3 sigma of 10 samples (own) | within 4.5 mV | 27.38 / 20.55 mV | | | schematic | missed |
| load step 0.1 to 2 mA and back in 10 ns at 0.9 V: dip / rise (printed) | none | 388 / 324 mV | 391 / 321 mV | 377 / 329 mV | hop core extracted | printed |
| model down-hop against the transistors' at the same code (9.319 against 9.386 ns) | at most 15 % | 0.72 % | | | model and hop core extracted | met |
| search logic bench around the model, failed cases of 52 | 0 | 0 | | | model | met |
| outputs unknown after reset | 0 | 0 | | | model | met |
| routing and antenna violations after the stock OpenROAD flow | 0 | 0 | | | routed | met |
| worst setup or hold slack, slow / fast library corner, 5 % derate | at least 0 | 0.312 / 0.102 ns | | | routed | met |

Each nominal search kept dropper code 0111 and raise code 1011 at typical, 0111 and 0111 at slow_cold and 1000
and 1011 at fast_hot, and raised Done 21.3 clocks after SearchStart. The missed and failing rows are listed in
signoff/pending with their figures: the stretch rows, the up-hop settling at slow_cold and under mismatch, the
VREF current at fast_hot, and the offset budgets that the project set itself for the flags and the OTA. With
the raise code of a production trim at 27 C the up-hop at 0.1 mA settles only after 159.2 ns at slow_cold from a
level held 3 us, peaking at 1.235 V, and after 82.8 ns at the typical process at -20 C with VDD 1.08 V and VIN
1.62 V, peaking at 1.223 V (results/fused_runs.md); in the up-hop bench 3 us after a fall it settles after
159.2 ns at slow_cold (results/signoff_sweeps_moved.md), and in its select-pulse runs, 700 ns after a fall, after
126.0 ns, peaking at 1.235 V (results/signoff_split_uphop.md). Only stretch rows of 300 ns hold that case yet.

Each drawn block is also signed off on its own, from its extraction, by its configuration in signoff/, which
`make test` runs after the macro's. The figures below are from `signoff run signoff/CELL.toml` of each block,
each of which printed SIGNOFF PASS: thr_string and thr_comp on 2026-12-23 with the string's base leg at 25.5 um
and the comparator's output stage that trips where its mirror balances (results/fused_runs.md), drop_driver and
dropper on 2026-12-22 with the layouts and circuits of commit 15f138b.

| Block | Row (own) | Limit | typical | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| thr_string | lag behind VDDINT's ratio under a 100 mV/ns fall | at most 50 ps | 10.8 ps | 10.4 ps | 21.5 ps | extracted | met |
| thr_comp | delay from inp falling at 100 mV/ns through the filtered VREF to above | at most 0.5 ns | 0.406 ns | | | extracted | met |
| drop_driver | slower of the rising and falling delays, dropper gate load | at most 0.15 ns | 0.099 ns | | | extracted | met |
| dropper | drain current at 0.9 V, gate at VDD | at least 12 mA | 21.1 mA | 12.6 mA | 29.2 mA | extracted | met |

The four crossings that the ranges allow (slow and cold with fast passives, fast and hot at VDD 1.08 V and
VIN 1.62 V, fast transistors with slow passives, slow and cold at VIN 1.98 V) were run outside CI for every
bench above; the design review, section 7, gives their figures.

## 4. CPU time

CI runs every row of signoff/ducdrop.toml and leaves the longer neighbour sweeps to `make sweeps`
(sweeps/ducdrop_sweeps.toml), as the specification allows for sweeps too long for CI: the select pulses and
glitches at each corner, the hops at the ends of VIN and VDD at typical, and the start-up follower at the VIN
ends of the other corners. Those 19 rows are listed in signoff/pending as not run in CI. In a clean clone of
commit d26841d `make sweeps` took 2492 s with nothing else on the machine, and every one of them was met
(results/sweeps.md).

The clean-clone CI run of commit d26841d (results/signoff_sweeps_moved.md), alone on an 8-core 2.0 GHz machine,
took 6372 s in all, with 5738 s of spec check and 429 s of planted faults, against the 7200 s that CI allows and
the 30 minutes that it aims at (ci_time in signoff/pending). The 13 system runs that the specification's rows
need take 34 to 35 minutes each with eight at once and hold 27,036 of the spec check's 45,372 s of run time. Each
up-hop run makes one production trim at 27 C with its corner's process, 25 to 29 minutes, and then holds that
word and those codes at the corner in two runs at once, its 0.1 mA hops, whose fall is the fused-code down-hop,
and its 2 mA hops, about 4 minutes. The crosstemp run's trim at typical serves its hops at both temperature ends.
The sign-off starts its runs in the order of the rows, so the third up-hop run starts when a run of the second
round ends, at 66 minutes in that run, and it ended at 96 minutes, 2 minutes before the last run of the spec
check. The machine's speed decides as well: before the sweeps left CI, the run of commit ddcf51c took 7863 s
(spec check 7140 s, results/signoff_split_uphop.md) and that of f05ab43, later the same day on the same machine
with two start-up runs fewer, 9210 s.

The planted faults are aimed at rows of short benches, the flags, raise_comp and loop benches at typical,
because the sign-off reruns a fault's row on a patched copy after the spec check, one core to a fault. The macro
benches start each operating point from the op_point bench's solution at their corner (benches/nodeset.spice,
written by `make nodeset` after a change of the circuit), which spares the 1.5 to 2.5 minutes of gmin stepping
that each took from 0 V (design review, section 13).

Before the raise path:

The whole `signoff run signoff/ducdrop.toml` of results/signoff_model_logic.md took 17 min 7 s on 8 cores
(107.3 CPU-minutes), of which the planted faults took 168 s. The model bench takes about 3 CPU-minutes, the
logic bench under one and the flow about one. The longest single runs were the select-pulse bench, then a
bench of its own (about 5 minutes), and the up-hop bench (about 3 minutes).

## 5. Layout

The four blocks of the hop core are drawn, each by a short KLayout Python script in layout/ that places the
kit's PCells (library SG13_dev) and wires them. `make layout` writes build/gds/CELL.gds (never committed) and
`make pictures` the PNGs below. Each block has its own sign-off configuration, signoff/CELL.toml: the kit's
DRC, LVS against the schematic in cells/, extraction and one row on the block alone, from its own bench on the
extracted netlist at the three corners. Areas are those printed by that run.

| Block | Matching and wiring | Area | DRC, LVS |
|---|---|---|---|
| thr_string | unit rppd resistors and their MIMs as one array, with dummies | 11987 um2 | clean, match |
| thr_comp | input pair, loads and mirrors each common-centroid between dummies | 1756 um2 | clean, match |
| drop_driver | two inverter stages | 92.6 um2 | clean, match |
| dropper | lv NMOS fingers, source and drain straps sized for 30 mA | 122.9 um2 | clean, match |

thr_string, with its resistor row, MIM array and dummies:

![thr_string layout](doc/layout_thr_string.png)

thr_comp, input pair, loads and mirrors each common-centroid between dummies, and its VREF filter capacitor:

![thr_comp layout](doc/layout_thr_comp.png)

drop_driver, two stages:

![drop_driver layout](doc/layout_drop_driver.png)

dropper, fingers with straps sized for 30 mA:

![dropper layout](doc/layout_dropper.png)

One layout slip is planted as a patch that the sign-off applies to a copy of the string's script
(tests/faults/string_out_detour.patch): the string's output is taken round the resistor row on Metal1. The
connectivity is unchanged, so LVS still matches, but the extra capacitance on the output upsets the string's
RC compensation, and the string_tracking row of signoff/thr_string.toml must fail.

## 6. Setting up and running

The project needs the tools of this machine image: ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog,
KLayout with its Python module, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with pytest, and **signoff**, the
sign-off command that judges the project. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything still failing is listed in signoff/pending.

Build the co-simulation library and the drawn blocks, and simulate the whole macro at typical, printing its
reset-code hop, the code the search found, the landing of its verification hop and the up-hop that follows:

```
make system
```

Run the project's own tests and then `signoff run` on every configuration in signoff/:

```
make test
```

`make uphop`, `make crosstemp`, `make loop` and the other bench names run one bench at typical;
`make layout` draws the four blocks and `make pictures` redraws their PNGs. `make flow` runs the stock OpenROAD
flow on the search logic into build/flow (the flow's own `make lvs` fails as installed and is not run).
`make sweeps` runs the longer sweeps that CI leaves out (section 4) at every corner, eight runs at once; it exits
non-zero while any row that it runs is missed, and the start-up bench's VREF hold at fast_hot is such a row.
`make nodeset` writes the benches' first guess of the operating point again from the op_point bench at the
three corners. `make model-mc` runs the model's search over 1000 offset draws and writes its record to
results/model_search_mc.md. `make curves` draws the datasheet's curves from the last sign-off run of the macro
(it installs matplotlib into the running Python where it is missing). `.ci/run` installs what CI needs, builds
everything and calls `make test`.

## 7. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | analog core, regulator level and the whole macro with its d_cosim search instance |
| layout/ | one KLayout script a drawn block, and the script that draws their PNGs |
| rtl/ | search logic and its d_cosim wrapper, SystemVerilog |
| model/ | real-number SystemVerilog model of the macro, its testbenches and the parameters at typical |
| tb/ | self-checking bench and reset test of the search logic around the model |
| flow/ | OpenROAD flow settings, constraints and run script of the search logic |
| benches/ | ngspice decks, the command benches (crosstemp, fused, model, search_rtl, flow) and the measurement scripts |
| signoff/ | locked limits, the sign-off configurations of the macro and of each drawn block, and the pending list |
| doc/ | datasheet, design review, design failures, the layout pictures, the datasheet's curves and their script |
| results/ | recorded sign-off runs and the model's offset record |
| tests/ | tests of the measurement code; cases/ written here, faults/ the planted patches |

# ducdrop

ducdrop is a hard macro for the IHP SG13G2 process. It is a linear regulator for a DSP supply domain
(VDDINT) that hops between 1.2 V and 0.9 V. The regulator alone can only source current, so a quick dropper, a
large lv NMOS, pulls VDDINT down in a few nanoseconds. A continuous-time comparator turns the dropper off at a
threshold above 0.9 V, so that the delay through comparator and driver lands the output between 0.870 V and
0.915 V. The threshold is one of 16 codes of a compensated rppd string. An on-chip successive-approximation search,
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

The regulator runs from VIN, the hop path and the logic from VDD. Each level keeps its own compensation
capacitor, so the loop state held at a level comes back with it.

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

The raise path has no finished sign-off run yet. Its figures are recorded in results/raiser_runs.md: block
benches at the three corners, the macro benches at typical one at a time, and the system bench of a sign-off
run in CI on a clean clone of commit e4ef51d, stopped during that bench. At typical and fast_hot the macro hops,
runs both searches and lands, with up-hops within 1.5 % of 1.2 V after at most 10.0 ns and peaking at most
1.206 V, and down-hops within 8.0 ns of SelectHigh. At slow_cold and in one mismatch sample the system bench's
operating point failed, and another mismatch sample kept a raise code whose up-hops at 1 and 2 mA land 21 mV
low and settle only after 61 ns; both are open (Design failures, section 8; signoff/pending).

The table below is from the macro before the raiser and the select filter were added, from one run of
`signoff run signoff/ducdrop.toml`, recorded in full, with the date and the commit it ran on, in
results/signoff_model_logic.md; doc/datasheet.rst gives the same figures as a
datasheet. In that run the four drawn blocks of the hop core (thr_string, thr_comp, drop_driver, dropper) were
simulated from their extracted netlists (capacitance only) and every other block from its schematic; the Netlist
column says so for each row as *hop core extracted*. A figure marked *model* comes from the real-number model.
Each figure is the worst over the corners named. A row marked *stretch* gates nothing; a row marked *own* is the
project's own.

| Row | Limit | typical | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function (hop, search, landing, up-hop) | 1 | 1 | 1 | 1 | hop core extracted | met |
| down-hop to within 15 mV of 0.9 V, 0.1 mA | at most 20 ns | 3.10 ns | 5.73 ns | 1.99 ns | hop core extracted | met |
| down-hop at typical (stretch) | at most 8 ns | 3.10 ns | | | hop core extracted | met |
| down-hop, 10 mismatch samples, trim and search redone (own) | at most 20 ns | 3.08 to 10.16 ns | | | hop core extracted | met |
| undershoot after the search, 0.1 mA | at most 30 mV | 3.2 mV | 7.0 mV | 1.6 mV | hop core extracted | met |
| undershoot after the search, 10 mismatch samples | at most 30 mV | 1.2 to 14.9 mV | | | hop core extracted | met |
| undershoot at the fused reset code 1000 (printed) | none | 4.8 mV | 6.7 mV | 8.8 mV | hop core extracted | printed |
| undershoot with the 27 C code at -20 C / 85 C (stretch) | at most 30 mV | 8.6 / 4.3 mV | | | hop core extracted | met |
| up-hop 0.9 V to 1.185 V, 2 mA | at most 300 ns | 55.7 ns | 74.6 ns | 49.3 ns | hop core extracted | met |
| VDDINT error after output trim, both levels, 0.1 and 2 mA | at most 1.5 % | 0.09 % | 0.19 % | 0.05 % | hop core extracted | met |
| the same, 10 mismatch samples | at most 1.5 % | 0.04 to 0.21 % | | | hop core extracted | met |
| loop phase margin, both levels, 0.1, 1 and 2 mA | at least 50 deg | 60.8 deg | 57.8 deg | 60.0 deg | hop core extracted | met |
| start-up settling after the last supply ramp, 2 mA | at most 10 us | 5.2 us | 8.2 us | 3.3 us | hop core extracted | met |
| highest VDDINT over the three start-up sequences | at most 1.32 V | 1.205 V | 1.201 V | 1.213 V | hop core extracted | met |
| quiescent current, 0.9 V level, comparators off | at most 180 uA | 153.6 uA | | | hop core extracted | met |
| VIN rejection at 1 MHz, 2 mA (stretch) | at least 30 dB | 26.9 dB | 15.9 dB | 28.8 dB | hop core extracted | missed |
| lowest VDDINT under 2 to 400 ns SelectHigh pulses (own) | at least 0.870 V | 0.894 V | 0.890 V | 0.895 V | hop core extracted | met |
| dropper activations after one falling edge (own) | at most 1 | 1 | 1 | 1 | hop core extracted | met |
| activations after a 2 ns pulse / fewest after a longer pulse (own) | 0 / at least 1 | 0 / 1 | 0 / 1 | 0 / 1 | hop core extracted | met |
| VDDINT before each pulse (own) | 0.885 to 0.915 V | 0.900 to 0.901 V | 0.901 to 0.903 V | 0.899 to 0.900 V | hop core extracted | met |
| 90 ns SelectHigh pulse, fall to below 0.915 V (own) | at most 100 ns | 46.5 ns | 86.3 ns | 20.0 ns | hop core extracted | met |
| a fall until VDDINT stays in 0.885 to 0.915 V, 0.1 mA, each pulse (own) | at most 20 ns | 4.6 ns | 8.3 ns | 2.9 ns | hop core extracted | met |
| a fall at 2 mA after a settled 1.2 V until VDDINT stays in the band (own) | at most 20 ns | 3.4 ns | 6.1 ns | 2.2 ns | hop core extracted | met |
| up-hop at 0.1 mA until VDDINT stays within 1.5 % of 1.2 V (own, stretch) | at most 300 ns | 809 ns | 893 ns | 717 ns | hop core extracted | missed |
| follower oxide over start-up, VIN 1.62 and 1.98 V (own) | at most 1.3 V | 0.95 V | 1.09 V | 0.86 V | hop core extracted | met |
| follower VSD over start-up, VIN 1.62 and 1.98 V (own) | at most 1.4 V | 1.09 V | 1.31 V | 1.23 V | hop core extracted | met |
| VREF current during the supply hold (own) | at most 10 nA | 2.1 nA | 1.2 nA | 6.1 nA | hop core extracted | met |
| flag StrongARM offset, low / high, 3 sigma of 10 samples (own) | within 3 mV | 8.20 / 5.86 mV | | | schematic | missed |
| ldo_ota error at VDDINT, 1.2 / 0.9 V level, 3 sigma of 10 samples (own) | within 4.5 mV | 16.44 / 12.34 mV | | | schematic | missed |
| load step 0.1 to 2 mA and back in 10 ns at 0.9 V: dip / rise (printed) | none | 390 / 326 mV | 394 / 323 mV | 379 / 332 mV | hop core extracted | printed |
| model down-hop against the transistors' at the same code (3.361 against 3.395 ns) | at most 15 % | 1.02 % | | | model and hop core extracted | met |
| search logic bench around the model, failed cases of 29 | 0 | 0 | | | model | met |
| outputs unknown after reset | 0 | 0 | | | model | met |
| routing and antenna violations after the stock OpenROAD flow | 0 | 0 | | | routed | met |
| worst setup or hold slack, slow / fast library corner, 5 % derate | at least 0 | 0.308 / 0.100 ns | | | routed | met |

Every search found code 0110 (typical), 1000 (slow_cold) and 0101 (fast_hot) and raised Done 12.3 clocks after
SearchStart. The missed rows are listed in signoff/pending with their figures: the two stretch rows and the
offset budgets that the project set itself for the flags and the OTA; the up-hop at light load is slewed by the
OTA's output current (Design failures, section 4, three attempts).

Each drawn block is also signed off on its own, from its extraction, by its configuration in signoff/, which
`make test` runs after the macro's. The figures below are from `signoff run signoff/CELL.toml` of each block on
2026-12-22, with the layouts and circuits of commit 15f138b; each printed SIGNOFF PASS.

| Block | Row (own) | Limit | typical | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| thr_string | lag behind VDDINT's ratio under a 100 mV/ns fall | at most 50 ps | 12.6 ps | 19.9 ps | 32.2 ps | extracted | met |
| thr_comp | delay from inp falling at 100 mV/ns through the filtered VREF to above | at most 0.5 ns | 0.461 ns | | | extracted | met |
| drop_driver | slower of the rising and falling delays, dropper gate load | at most 0.15 ns | 0.099 ns | | | extracted | met |
| dropper | drain current at 0.9 V, gate at VDD | at least 12 mA | 21.1 mA | 12.6 mA | 29.2 mA | extracted | met |

The four crossings that the ranges allow (slow and cold with fast passives, fast and hot at VDD 1.08 V and
VIN 1.62 V, fast transistors with slow passives, slow and cold at VIN 1.98 V) were run outside CI for every
bench above; the design review, section 7, gives their figures.

## 4. CPU time

With the raise path one system run takes about 18 CPU-minutes at typical and the whole sign-off about 600
(design review, section 12). Before it:

The whole `signoff run signoff/ducdrop.toml` of results/signoff_model_logic.md took 17 min 7 s on 8 cores
(107.3 CPU-minutes), of which the planted faults took 168 s. The model bench takes about 3 CPU-minutes, the
logic bench under one and the flow about one. The longest single runs are the select-pulse bench
(about 5 minutes) and the up-hop bench (about 3 minutes).

## 5. Layout

The four blocks of the hop core are drawn, each by a short KLayout Python script in layout/ that places the
kit's PCells (library SG13_dev) and wires them. `make layout` writes build/gds/CELL.gds (never committed) and
`make pictures` the PNGs below. Each block has its own sign-off configuration, signoff/CELL.toml: the kit's
DRC, LVS against the schematic in cells/, extraction and one row on the block alone, from its own bench on the
extracted netlist at the three corners. Areas are those printed by that run.

| Block | Matching and wiring | Area | DRC, LVS |
|---|---|---|---|
| thr_string | unit rppd resistors and their MIMs as one array, with dummies | 11987 um2 | clean, match |
| thr_comp | input pair, loads and mirrors each common-centroid between dummies | 1706 um2 | clean, match |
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

`make uphop`, `make select_pulses`, `make loop` and the other bench names run one bench at typical;
`make layout` draws the four blocks and `make pictures` redraws their PNGs. `make flow` runs the stock OpenROAD
flow on the search logic into build/flow (the flow's own `make lvs` fails as installed and is not run).
`make model-mc` runs the model's search over 1000 offset draws and writes its record to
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
| benches/ | ngspice decks, the command benches (crosstemp, model, search_rtl, flow) and the measurement scripts |
| signoff/ | locked limits, the sign-off configurations of the macro and of each drawn block, and the pending list |
| doc/ | datasheet, design review, design failures, the layout pictures, the datasheet's curves and their script |
| results/ | recorded sign-off runs and the model's offset record |
| tests/ | tests of the measurement code; cases/ written here, faults/ the planted patches |

# ducdrop

ducdrop is a hard macro for the IHP SG13G2 process. It is a linear regulator for a DSP supply domain
(VDDINT) that hops between 1.2 V and 0.9 V. The regulator alone can only source current, so a quick dropper, a
large lv NMOS, pulls VDDINT down in a few nanoseconds. A continuous-time comparator turns the dropper off at a
threshold above 0.9 V, so that the delay through comparator and driver lands the output between 0.870 V and
0.915 V. The threshold is one of 16 codes of a compensated rppd string. An on-chip successive-approximation search,
clocked at 1 MHz, fires trial hops and keeps the lowest code whose hop does not trip a StrongARM flag 10 mV below
the settled level. The technique is the quick dropper of "VDD-Hopping Accelerators for On-Chip Power Supply
Circuit to Achieve Nanosecond-Order Transient Time" (Onizuka et al., Section III).

This is the first cut: every block is hand-written transistor-level SPICE, simulated from the schematic with
estimated wire loads. Nothing is drawn yet.

## 1. Block diagram

The regulator runs from VIN, the hop path and the logic from VDD.

```
 VIN ──► supply_good ─ holds the pass device off until VDD is good
 VIN ──► bias ─ currents for the OTA, buffer and threshold comparator

 VREF ─► ldo_ota ─► ldo_buffer ─► ldo_pass ─────────────────────────┬──► VDDINT (load, 200 pF)
            ▲                                                       │
            └── fb ◄── ldo_divider (level, Trim, tap_low, tap_high) ◄┤
                              │                                     │
                              └──► us_comp ─► flag_low, flag_high   │
                                                                    │
 VDDINT ─► thr_string (code) ─► thr_comp ─► hop_ctrl ─► drop_driver ─► dropper
                                              ▲   │ strobe, preset ─► us_comp
 SelectHigh ──────────────────────────────────┘   │ level ─► ldo_divider
 CLK, ResetN, SearchStart, FuseCode ─► search ◄── flags ─► DropCode, Done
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
| SelectHigh | input | VDD | 1 selects 1.2 V, 0 selects 0.9 V; a falling edge fires the dropper |
| Trim[4:0] | input | VDD | output trim, 0.28 % a step, 10000 nominal |
| SearchStart | input | VDD | rising edge starts the dropper search |
| FuseCode[3:0] | input | VDD | dropper code from reset until a search starts (1000 untrimmed) |
| DropCode[3:0] | output | VDD | dropper code in use |
| Done | output | VDD | search finished and its verification hop landed inside 0.890 to 0.915 V |

## 3. Results

The figures below come from one run of `signoff run signoff/ducdrop.toml` on the schematic (no layout), which
is recorded in full, with the date and the commit it ran on, in results/signoff_first_cut.md. Each is the worst over
the corners named. A row marked *stretch* gates nothing.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function (hop, search, landing, up-hop) | 1 | 1 | 1 | 1 | met |
| down-hop to within 15 mV of 0.9 V, 0.1 mA | at most 20 ns | 3.30 ns | 6.02 ns | 2.12 ns | met |
| down-hop at typical (stretch) | at most 8 ns | 3.30 ns | | | met |
| undershoot after the search, 0.1 mA | at most 30 mV | 2.6 mV | 7.9 mV | 0.4 mV | met |
| undershoot after the search, 10 mismatch samples | at most 30 mV | 1.7 to 17.8 mV | | | met |
| undershoot at the fused reset code 1000 (printed) | none | 1.3 mV | 4.2 mV | 3.1 mV | printed |
| undershoot with the 27 C code at -20 C / 85 C (stretch) | at most 30 mV | 6.1 / 2.1 mV | | | met |
| up-hop 0.9 V to 1.185 V, 2 mA | at most 300 ns | 49.8 ns | 61.8 ns | 48.2 ns | met |
| VDDINT error after output trim, both levels, 0.1 and 2 mA | at most 1.5 % | 0.09 % | 0.19 % | 0.05 % | met |
| the same, 10 mismatch samples | at most 1.5 % | 0.04 to 0.30 % | | | met |
| loop phase margin, both levels, 0.1 and 2 mA | at least 50 deg | 59.9 deg | 61.5 deg | 55.1 deg | met |
| start-up settling after the last supply ramp, 2 mA | at most 10 us | 3.6 us | 6.3 us | 2.7 us | met |
| highest VDDINT over the three start-up sequences | at most 1.32 V | 1.205 V | 1.201 V | 1.212 V | met |
| quiescent current, 0.9 V level, comparators off | at most 180 uA | 153.6 uA | | | met |
| VIN rejection at 1 MHz, 2 mA (stretch) | at least 30 dB | 29.0 dB | 17.2 dB | 31.1 dB | missed |
| lowest VDDINT under 2 to 400 ns SelectHigh pulses (own row) | at least 0.870 V | 0.894 V | 0.890 V | 0.893 V | met |
| dropper activations after one falling edge (own row) | at most 1 | 1 | 1 | 1 | met |
| 90 ns SelectHigh pulse, fall to below 0.915 V (own row) | at most 100 ns | 41.2 ns | 76.9 ns | 15.6 ns | met |
| follower oxide over start-up (own row) | at most 1.3 V | 0.95 V | 1.10 V | 0.96 V | met |
| follower VSD over start-up (own row) | at most 1.4 V | 1.26 V | 1.22 V | 1.28 V | met |
| model agreement, logic bench, reset test, routing and slack | see signoff/ducdrop.limits.toml | | | | not built |

Every search, at every corner, found code 0111 and raised Done 12.3 clocks after SearchStart; the flag taps were
within 0.37 mV (typical), 0.27 mV (slow_cold) and 0.88 mV (fast_hot) of their ratios at each strobe. The items
not built yet, and every other open point, are listed in signoff/pending.

The typical system run, 22.5 us of simulated time holding the reset-code hop, a search with five hops and the
final up-hop, takes 1.4 CPU-minutes of one core (doc/design_review.rst, section 3).

## 4. Setting up and running

The project needs the tools of this machine image: ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and **signoff**, the sign-off command that judges the
project. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
still failing is listed in signoff/pending.

Build the co-simulation library and simulate the whole macro at typical, printing its reset-code hop, the code
the search found, the landing of its verification hop and the up-hop that follows:

```
make system
```

Run the project's own tests and then `signoff run` on every configuration in signoff/:

```
make test
```

`make uphop`, `make loop` and the other bench names run one bench at typical. `.ci/run` installs what CI needs,
builds everything and calls `make test`.

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | analog core, regulator level and the whole macro with its d_cosim search instance |
| rtl/ | search logic and its d_cosim wrapper, SystemVerilog |
| benches/ | ngspice decks, the crosstemp command bench and the measurement scripts |
| signoff/ | locked limits, the sign-off configuration and the pending list |
| doc/ | design review and design failures |
| results/ | recorded sign-off runs |
| tests/ | tests of the measurement code; cases/ written here, faults/ the planted patches |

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
is recorded in full in results/signoff_first_cut.md with the date and commit it ran on. Each is the worst over
the corners named. A row marked *stretch* gates nothing.

RESULTS_TABLE

The typical system run, a whole search with five hops in 22.5 us of simulated time, takes RESULTS_CPU
CPU-minutes of one core (recorded in doc/design_review.rst, section 3).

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

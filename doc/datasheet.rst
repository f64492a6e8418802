=================
ducdrop datasheet
=================

1. Design
=========

ducdrop is a hard macro for IHP SG13G2 that supplies a DSP domain, VDDINT, at 1.2 V or 0.9 V from VIN. A linear
regulator holds each level. Its pass device can only source current, so a quick dropper, a large sg13_lv NMOS
driven by a tapered inverter pair, pulls VDDINT from 1.2 V to 0.9 V in a few nanoseconds. A continuous-time
comparator turns the dropper off at a threshold above 0.9 V, early enough that the delay through comparator and
driver lands VDDINT between 0.870 V and 0.915 V. The driver runs from VDDINT, so the dropper's current at the
threshold does not follow VDD, and the comparator trips where its own mirror balances, so its offset follows
neither VDD nor temperature. A code therefore lands at nearly the same level at every supply and temperature. The threshold is one of 16 codes of a compensated rppd string,
and the technique is the quick dropper of "VDD-Hopping Accelerators for On-Chip Power Supply Circuit to Achieve
Nanosecond-Order Transient Time" (Onizuka et al., Section III).

The way back up is the quick raiser of the same paper (Section II). An hv PMOS from VIN, held at about 19 mA by
a replica on its gate, charges VDDINT from 0.9 V and is turned off by a second continuous-time comparator at a
threshold below 1.2 V, so that its own turn-off delay carries VDDINT to the 1.2 V level. An over-voltage stop on
a divider tap at 1.17 V, above the highest raise threshold, ends any raise whose comparator has failed.

Both codes are trimmed on chip. A successive-approximation search clocked at 1 MHz fires trial hops and keeps
the lowest dropper code whose hop does not trip a StrongARM flag set 10 mV below the settled 0.9 V, then the
highest raise code whose up-hop does not trip a flag 10 mV above 1.2 V. The search is SystemVerilog mapped to
sg13g2_stdcell; every other block is hand-written transistor-level SPICE.

Arm selects the mode. With Arm high both hop comparators are armed at the level they serve, and each SelectHigh
edge is a hop of a few nanoseconds. With Arm low both are off and the raise string is unbiased, at the lowest
supply current. The regulator alone then makes an up-hop in a few hundred nanoseconds. A down-hop at light load
falls only as fast as the load discharges VDDINT, takes several times longer, and undershoots 0.9 V by far more
than the 30 mV allowed to the dropper.

The blocks are shown below. The regulator runs from VIN, the hop path and the logic from VDD, and the dropper's
driver from VDDINT.

::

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

2. Pins
=======

The pins of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - pass device, OTA, buffer, supply monitor
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - comparators, driver, hop control, logic
   * - VSS
     - ground
     - 0 V
     - common ground
   * - VDDINT
     - output
     - 1.2 or 0.9 V
     - regulated domain, 0.1 to 2 mA, 200 pF of cap_cmim decap outside the macro
   * - VREF
     - input
     - 0.6 V
     - reference, up to 2 kOhm source
   * - CLK
     - input
     - VDD
     - 1 MHz search clock
   * - ResetN
     - input
     - VDD
     - asynchronous reset of the search logic, active low
   * - SelectHigh
     - input
     - VDD
     - 1 selects 1.2 V, 0 selects 0.9 V; a falling edge fires the dropper and a rising edge the raiser
   * - Arm
     - input
     - VDD
     - 1 arms the dropper's comparator at the 1.2 V level and the raiser's at the 0.9 V level; with 0 both
       are off and the regulator alone makes each level change
   * - Trim[4:0]
     - input
     - VDD
     - output trim word, 0.224 % a step as simulated, 10000 nominal
   * - SearchStart
     - input
     - VDD
     - a rising edge starts the dropper search and then the raise search
   * - FuseCode[3:0]
     - input
     - VDD
     - dropper code from reset until a search starts (1000 untrimmed)
   * - FuseRaise[3:0]
     - input
     - VDD
     - raise code from reset until the raise search starts (1000 untrimmed)
   * - DropCode[3:0]
     - output
     - VDD
     - dropper code in use
   * - RaiseCode[3:0]
     - output
     - VDD
     - raise code in use
   * - Done
     - output
     - VDD
     - both searches have finished and each verification landed inside its band (section 5.2)

The supplies may come up in either order. The pass device stays off until VDD is good.

3. Operating conditions
=======================

Every figure of this datasheet is given at the three corners below, with 200 pF of cap_cmim on VDDINT and
VREF at 0.6 V through 2 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 12 34

   * - Corner
     - Transistors
     - VDD
     - VIN
     - Temperature
     - Resistors, capacitors, bipolars
   * - typical
     - tt
     - 1.20 V
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 1.62 V
     - -20 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 1.98 V
     - 85 C
     - bcs


4. Electrical characteristics
=============================

The tables below come from the clean-clone CI run of commit d26841d on 2026-12-30, recorded in full in
results/signoff_sweeps_moved.md. Rows marked *sweep* are run by ``make sweeps`` in place of CI, and their
figures come from its run in a clean clone of the same commit (results/sweeps.md). In both runs the four drawn blocks of the hop core (thr_string,
thr_comp, drop_driver, dropper) were simulated from their extracted netlists (capacitance only) and every other block from
its schematic; the Source column marks such figures *extracted core*. Figures marked *model* come from the
real-number model. Each limit is the specification's, or the project's own where the row says *own*. A
*stretch* row gates nothing.

4.1 Down-hop and dropper trim
-----------------------------

The down-hop is timed from the fall of SelectHigh to the moment VDDINT stays within 15 mV of 0.9 V, at 0.1 mA
and with the codes that the search found at that corner (system bench). The rows of the select pulses and of
the up-hop bench hold instead the word and codes of a production trim at 27 C, VDD 1.2 V and VIN 1.8 V with the
corner's process, as a fused part does.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 10 20

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Down-hop, 1.2 V to within 15 mV of 0.9 V, 0.1 mA
     - at most 20 ns
     - 9.40 ns
     - 13.04 ns
     - 7.20 ns
     - extracted core
   * - Down-hop at typical (stretch)
     - at most 8 ns
     - missed: 9.40 ns
     -
     -
     - extracted core
   * - Down-hop, 10 mismatch samples, trim and search redone on each
     - at most 20 ns
     - 9.32 to 16.91 ns; failing: a part that keeps a code landing below 0.885 V misses 20 ns (about 1 part
       in 40, design review H11)
     -
     -
     - extracted core
   * - Undershoot below the settled 0.9 V after the search, 0.1 mA
     - at most 30 mV
     - 4.2 mV
     - 0.5 mV
     - 8.6 mV
     - extracted core
   * - The same, 10 mismatch samples
     - at most 30 mV
     - 0.4 to 13.9 mV
     -
     -
     - extracted core
   * - Undershoot at the untrimmed reset code 1000
     - printed
     - 2.4 mV
     - 1.9 mV
     - 7.8 mV
     - extracted core
   * - Undershoot with the 27 C code at -20 C and at 85 C, typical process (stretch)
     - at most 30 mV
     - 3.5 / 3.6 mV
     -
     -
     - extracted core
   * - SearchStart to Done, both searches
     -
     - 21.3 clocks
     - 21.3 clocks
     - 21.3 clocks
     - extracted core
   * - A fall until VDDINT stays in 0.885 to 0.915 V, pulses of 20 to 400 ns, 0.1 mA (own, sweep)
     - at most 20 ns
     - 9.43 ns
     - 13.05 ns
     - 7.22 ns
     - extracted core
   * - A fall at 2 mA after a settled 1.2 V until VDDINT stays in the band (own)
     - at most 20 ns
     - 9.44 ns
     - 13.12 ns
     - 7.22 ns
     - extracted core
   * - Lowest VDDINT under SelectHigh pulses of 2 to 400 ns (own, sweep)
     - at least 0.870 V
     - 0.895 V
     - 0.890 V
     - 0.891 V
     - extracted core

The down-hops at the three corners are shown below. The curves are the verification hops of the system bench in
the run above, drawn by doc/curves.py from the points that ngspice wrote (up to 10 ns apart).

.. image:: curve_downhop.png
   :alt: VDDINT during the verification hop at the three corners

4.2 Up-hop, accuracy, stability and start-up
--------------------------------------------

The regulator's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 10 20

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Up-hop, 0.9 V to 1.185 V, 2 mA
     - at most 300 ns
     - 9.95 ns
     - 13.03 ns
     - 8.02 ns
     - extracted core
   * - Up-hop at 0.1 mA 3 us after a fall, until VDDINT stays within 1.5 % of 1.2 V (own, stretch)
     - at most 300 ns
     - 9.91 ns
     - 159.2 ns
     - 7.99 ns
     - extracted core
   * - VDDINT error after output trim, both levels, 0.1 and 2 mA
     - at most 1.5 %
     - 0.08 %
     - 0.20 %
     - 0.02 %
     - extracted core
   * - The same, 10 mismatch samples
     - at most 1.5 %
     - 0.04 to 0.33 %
     -
     -
     - extracted core
   * - Loop phase margin, both levels, 0.1, 1 and 2 mA
     - at least 50 deg
     - 60.5 deg
     - 57.8 deg
     - 59.8 deg
     - extracted core
   * - Loop crossover at 2 mA, 1.2 V and 0.9 V level
     -
     - 4.3, 5.8 MHz
     - 3.8, 5.2 MHz
     - 4.7, 6.2 MHz
     - extracted core
   * - Start-up settling after the last supply ramp, 2 mA
     - at most 10 us
     - 5.2 us
     - 8.3 us
     - 3.3 us
     - extracted core
   * - Highest VDDINT over the three start-up sequences
     - at most 1.32 V
     - 1.204 V
     - 1.201 V
     - 1.209 V
     - extracted core
   * - VIN rejection at 1 MHz, 2 mA (stretch)
     - at least 30 dB
     - 25.6 dB
     - 15.5 dB
     - 27.4 dB
     - extracted core, missed
   * - ldo_ota error at VDDINT, 1.2 / 0.9 V level, 3 sigma of 10 samples (own)
     - within 4.5 mV
     - 27.38 / 20.55 mV
     -
     -
     - schematic, missed
   * - Flag StrongARM offset, low / high, 3 sigma of 10 samples (own)
     - within 3 mV
     - 8.49 / 10.50 mV
     -
     -
     - schematic, missed

The loop gain at typical is shown below, at both levels and at 0.1 and 2 mA, from the loop bench (Tian's
method) in the run above, drawn by doc/curves.py.

.. image:: curve_loop.png
   :alt: loop gain and phase at typical

The three start-up sequences of the start-up bench at typical (VDD first, VIN first, then VDD lost and restored
with VIN up) are shown below, from the run above, drawn by doc/curves.py.

.. image:: curve_startup.png
   :alt: VIN, VDD and VDDINT during the start-up sequences

4.3 Raise path
--------------

The figures of the raise path and of the hops around it are given below, from the same run. Each limit is the
project's own unless the row names the specification.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 10 20

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Up-hop until VDDINT stays within 1.5 % of 1.2 V, worst of 0.1, 1 and 2 mA
     - at most 20 ns
     - 9.96 ns
     - 216.8 ns
     - 8.00 ns
     - system bench, missed at slow_cold
   * - The same, 10 mismatch samples
     - at most 20 ns
     - 9.5 to 123.1 ns
     -
     -
     - system bench, missed
   * - Highest VDDINT after an up-hop
     - at most 1.218 V
     - 1.206 V
     - 1.203 V
     - 1.206 V
     - system bench
   * - Down-hop with the word and codes of a production trim at 27 C, VDD 1.2 V and VIN 1.8 V, at the
       corner's own temperature and supplies
     - at most 20 ns
     - 9.44 ns
     - 13.10 ns
     - 7.24 ns
     - up-hop bench
   * - Codes found, dropper and raise
     -
     - 0111, 1011
     - 0111, 0111
     - 1000, 1011
     - system bench
   * - Codes found by the production trim at 27 C
     -
     - 0111, 1011
     - 0110, 1010
     - 1000, 1011
     - up-hop bench
   * - VDDINT off its level after 1 and 2 ns select pulses of either polarity (sweep)
     - at most 1.5 %
     - 0.13 %
     - 0.31 %
     - 0.11 %
     - up-hop bench
   * - Highest VDDINT when Arm falls 4 to 6 ns into a raise
     - at most 1.32 V
     -
     -
     - 1.263 V
     - raise_safety bench
   * - Raiser current at VDDINT 1.1 V
     - at least 15 mA
     - 19.31 mA
     - 18.88 mA
     - 18.83 mA
     - raiser bench
   * - Raiser current change over VIN 1.62 to 1.98 V
     - at most 5 %
     - 1.24 %
     - 1.95 %
     - 1.53 %
     - raiser bench
   * - raise_driver delay, slower edge
     - at most 1 ns at typical
     - 0.90 ns
     - 1.62 ns
     - 0.65 ns
     - raiser bench
   * - raise_comp delay at 100 mV/ns
     - at most 0.5 ns at typical
     - 0.40 ns
     - 0.48 ns
     - 0.45 ns
     - raise_comp bench; slow_cold and fast_hot from results/raiser_runs.md
   * - Over-voltage stop delay
     - at most 0.6 ns
     - 0.42 ns
     - 1.03 ns
     - 0.50 ns
     - ov_stop bench

5. Hop timing and search sequence
=================================

5.1 Down-hop and up-hop
-----------------------

Every block of the hop control sees SelectHigh through a filter that delays each edge by about 3.5 ns and drops
a pulse of either polarity that is shorter, so a glitch of 2 ns or less moves neither the level nor VDDINT.

A falling SelectHigh is a request for 0.9 V. The threshold comparator is armed while the level is 1.2 V, and the
filtered fall sets the dropper latch. The dropper conducts until the comparator sees VDDINT cross the threshold
of the code in use, and the driver then turns it off. VDDINT lands between 0.870 V and 0.915 V, the regulator
takes over at the 0.9 V level, and the StrongARM flags are strobed shortly after the dropper is released.

A rising SelectHigh is the mirror. The raise comparator is armed while the level is 0.9 V, and the filtered rise
sets the raiser latch. The raiser conducts until the raise comparator sees VDDINT cross the raise threshold, or
the over-voltage stop or a 6 ns timeout ends it. VDDINT lands near 1.2 V, the regulator takes over with its lag
network tied for about 27 ns, and the flags of the 1.2 V level are strobed 30 ns after the raiser is released.
The two latches can never be set together. With Arm low neither comparator is armed and the regulator alone
makes each level change.

The timing of the hop control is given below. The values were measured on the transistor circuits of hop_ctrl,
drop_driver, dropper, raise_comp and raise_driver by the model bench's block simulations at typical (``signoff
sim signoff/ducdrop.toml model --corner typical`` on 2026-12-23, the run that wrote model/params_typical.svh).
The raise strobe, the raise timeout and the over-voltage stop's delay are design values that no block
simulation gives yet.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Parameter
     - typical
     - Note
   * - Select filter, each edge
     - 4.6 ns
     - a pulse of either polarity shorter than this moves nothing
   * - Armed time after a filtered edge
     - 134 ns
     - an edge before it waits for its comparator to arm, then fires
   * - Filtered fall to dropper drive
     - 0.49 ns
     -
   * - Dropper driver delay, rising and falling
     - 0.09 ns
     -
   * - Dropper timeout
     - 8.3 ns
     - the dropper is released even if the comparator never falls
   * - Flag strobe after the dropper is released
     - 3.0 to 6.2 ns
     -
   * - Flag preset after each filtered edge
     - 3.0 ns
     - both flags read tripped until the strobe
   * - Raise comparator, input crossing to above
     - 0.41 ns
     - 100 mV/ns of VDDINT
   * - Raise driver, input to raiser gate halfway, on and off
     - 1.57 and 0.51 ns
     -
   * - Raise timeout
     - about 6 ns
     - RC timer of hop_ctrl, not simulated alone; the model uses 8.2 ns
   * - Flag strobe after the raiser is released
     - 30 to 33 ns
     - design value
   * - Over-voltage stop
     - 1.17 V
     - from the divider's tap, at trim 10000
   * - Pass-gate tie of the lag network after a level change
     - 23 ns
     - the hop window, after falls and rises

5.2 Search sequence
-------------------

The search runs in two phases, clocked by CLK at 1 MHz. ResetN clears it, and DropCode and RaiseCode then follow
FuseCode and FuseRaise. A rising SearchStart, synchronised, hands the select to the logic.

The dropper phase is a successive approximation from code 1111 and the most significant bit. The select is high
for one clock, then low for one clock: the trial hop fires at the kept code with that bit cleared, the flags are
strobed, and the bit stays cleared if flag_low did not trip. After four trials a verification hop is fired at
the found code.

The raise phase follows at once, from the 0.9 V level that the dropper's verification left. Each trial is an
up-hop at the kept raise code with the next bit set, from code 0000 and the most significant bit; the flags of
the 1.2 V level are strobed 30 ns after the raiser is released, and the bit stays set if flag_high did not trip.
Each trial but the last is followed by a clock of down-hop at the dropper's code, and after four trials a
verification up-hop is fired at the found raise code.

A phase whose trials kept a code checks at its verification only the flag on the other side of its band,
because its own flag already passed at that code and a repeat can differ by a fraction of a mV. A phase that
kept no trial checks both. Done rises only if both verifications passed, 21.7 clocks after SearchStart;
otherwise Done stays low and the codes show the result that failed. SelectHigh owns the select again when the
search ends, so VDDINT then follows SelectHigh.

A SearchStart rise while a search runs is ignored, and so is a SearchStart held high through the reset. A new
search starts only from a rise seen after SearchStart has been low while the logic is idle.

The flags, and so the bands that Done stands for, lie at the levels below. Each is VREF over the tap's ratio of
VDDINT, from the model bench's simulation of the divider at typical and trim 10000 (the run of section 5.1); the
StrongARMs' own offsets add to them (section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Level
     - Low flag
     - High flag
   * - 0.9 V
     - 0.891 V
     - 0.916 V
   * - 1.2 V
     - 1.190 V
     - 1.210 V

The search at typical is shown below: the hop at the reset code, the dropper phase's four trials and
verification hop, the raise phase's, and then the hops at 1 and 2 mA. It is the system bench of the run in
section 4, drawn by doc/curves.py.

.. image:: curve_search.png
   :alt: VDDINT, DropCode, SearchStart and Done through a search at typical

6. Supply current
=================

The supply current depends on the mode. With Arm low both hop comparators are off and the raise string is
unbiased, so the macro draws only the regulator's and the bias currents; the quiescent limit is stated for this
mode. With Arm high the threshold comparator is biased at the 1.2 V level (about 320 uA from VDD at typical), the
raise comparator at the 0.9 V level (267 uA at typical, raise_comp bench), the raise string draws 13 uA from
VDDINT, the raiser's local reference about 41 uA, and the over-voltage stop runs only during a raise.

The figures below are at 0.1 mA of load with the load's own current taken out, from the iq bench at typical in
the run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Supply current, Arm low
     - typical
   * - 0.9 V level: VIN, with the load
     - 247.7 uA
   * - 0.9 V level: VDD
     - 2.0 uA
   * - 0.9 V level, total less the load (limit 180 uA)
     - 149.7 uA
   * - 1.2 V level, total less the load
     - 139.2 uA

The VIN figure includes the 0.1 mA load, which the total takes out. The current with Arm high was not taken from
a transient in this cut; the armed-current row comes with the load-step catchers. At fast_hot the Arm-low total
was 184.3 uA before the raiser was added (listed in signoff/pending); it was not measured again.

7. Load step
============

The response of VDDINT to a load step at the 0.9 V level is given below. The load_step bench hops to 0.9 V at
the fused code 1000 with the trim word at 10000, steps the load from 0.1 to 2 mA in 10 ns at 10 us and back in
10 ns at 16 us. The figures are from the run in section 4, with the hop core extracted. The specification gives
no load-step limit.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Dip below 0.9 V, 0.1 to 2 mA
     - 388 mV
     - 391 mV
     - 377 mV
   * - Time until VDDINT stays within 1.5 % of its new level
     - 2.52 us
     - 2.81 us
     - 2.27 us
   * - Rise above 0.9 V, 2 to 0.1 mA
     - 324 mV
     - 321 mV
     - 329 mV
   * - Time until VDDINT stays within 1.5 % of its new level
     - 2.45 us
     - 2.73 us
     - 2.20 us
   * - Load regulation, settled, 0.1 to 2 mA
     - 0.29 mV/mA
     - 1.37 mV/mA
     - 0.04 mV/mA

The 200 pF on VDDINT carries a fast load step alone until the loop, which crosses over at 1 to 6 MHz, has
answered, and on the release the pass device cannot sink current. A load whose current changes this fast needs
more decoupling on VDDINT than the 200 pF assumed here. Changes over about 1 us are not answered either: a
release from 2 to 0.1 mA over 1 us lifts VDDINT far above its level at both levels, and above 1.32 V at the
1.2 V level. The curves below are the load_step bench of the run in
section 4, drawn by doc/curves.py.

.. image:: curve_load_step.png
   :alt: VDDINT under a 0.1 to 2 mA load step and back at the three corners

8. Production trim
==================

Each part is trimmed in four steps, in the order below. The steps follow the system bench, which trims and
searches each mismatch sample the same way.

1. **Output word from a tester reading.** With Trim at 10000, Arm and SelectHigh high, a 1 mA load and VREF at
   0.6 V, read VDDINT after it has settled. The word is 16 + round((1 - V_read / 1.2 V) / 0.00224), limited to 0
   to 31, and is applied to Trim[4:0] from then on. One step moves VDDINT by 0.224 % as simulated (2.7 mV at
   1.2 V), so the reading needs a resolution of 1 mV or better.
2. **Dropper search.** With the word applied, Arm high, a 0.1 mA load, CLK at 1 MHz and SelectHigh held at
   either level, release ResetN with SearchStart low, and then raise SearchStart.
3. **Raise search.** It follows the dropper search without any action. Read DropCode, RaiseCode and Done 23
   clocks after SearchStart (the search ends after 21.7 clocks). Done high means that both verification hops
   passed. A part that ends with Done low may be searched again, once SearchStart has been low for at least
   three clocks after the search ended, or rejected.
4. **Codes to fuse.** Fuse DropCode into the fuses that drive FuseCode[3:0] and RaiseCode into those that drive
   FuseRaise[3:0]. After each power-up and reset the macro then hops with those codes and no search is needed.

The trim is made once, at the tester's temperature and supplies, and the fused dropper code serves the whole
operating range; the up-hop with the fused raise code misses its limits when cold at low supplies (section 12).
With the word and codes of a trim at 27 C, VDD 1.2 V and VIN 1.8 V, the down-hop at each corner's own temperature
and supplies is given in section 4.3 (up-hop bench). The undershoot at the untrimmed reset code 1000 is given in
section 4 beside the trimmed figure.

9. Model
========

model/ducdrop_model.sv is a real-number SystemVerilog model of the macro for Icarus. It contains the search RTL
unchanged and models every other block by its equations:

- VDDINT integrates the pass, load, dropper and own currents on C_L (200 pF plus 4.2 pF of the macro's own at
  typical): dV/dt = (I_pass - I_load - I_own - I_drop) / C_L.
- The regulator is a PI control of the pass device's source-gate voltage, one integrator state a level, with
  the zero of Rc and Cc dropped during the 23 ns hop window and the idle state following the active one once a
  level has been held. The pass current is tabulated against that voltage.
- The dropper draws VDDINT / R_ON(VDDINT), with R_ON tabulated from 0.80 to 1.25 V with its gate at VDDINT,
  where drop_driver puts it.
- The threshold comparator falls a fixed delay after the string's overdrive, integrated over time, has reached a
  fitted area. The threshold of each code is taken with VDDINT falling at the hop's rate, so it holds the
  string's dynamic ratio and the comparator's own offset.
- The raiser adds a current tabulated against VDDINT with its driver on (about 19.9 mA at typical), and the raise
  comparator rises a fixed delay after VDDINT crosses the raise threshold of the code in use.
- The hop control follows hop_ctrl as delays and latches behind the select filter, and each flag compares its
  tap with VREF at the strobe, with the taps of the level in use.

The model bench (``model``) simulates thr_string, thr_comp, hop_ctrl, drop_driver, the dropper, the dividers,
us_comp, the regulator, the raiser with its driver, raise_string and raise_comp at the corner it runs at, writes
every parameter into its run folder, runs the model in Icarus, and runs one transistor down-hop of the whole
macro at the same fused code. The code is the one whose model landing lies nearest 0.900 V, so neither run needs
a search. The figures below are from ``signoff sim signoff/ducdrop.toml model --corner typical`` on 2026-12-23,
on the present circuits (results/fused_runs.md); the down-hops are timed from SelectHigh, through the select
filter. The model was not run at slow_cold and fast_hot in this cut.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - typical
   * - Code of the compared hop
     -
     - 1000
   * - Down-hop, model
     -
     - 9.319 ns
   * - Down-hop, transistors
     -
     - 9.386 ns
   * - Model error (model_agreement)
     - at most 15 %
     - 0.72 %
   * - Up-hop at 2 mA to 1.185 V at FuseRaise 1000, model
     -
     - 43.6 ns
   * - Codes found by the model's search, dropper and raise
     -
     - 0111, 1011

The model also carries the record too long for CI. ``make model-mc`` runs the model's search over 1000 draws of
the offsets of the threshold comparator, both flags, the OTA and the raise comparator, seed 1. Its record,
results/model_search_mc.md, was made with the raise path's estimated parameters, before the block simulations
of the raise path gave the present ones, and with the threshold comparator and string as they were before
their change for fused codes. It has not been made again. The figures below are from it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (model, 1000 draws, estimated raise parameters)
     - Result
   * - Undershoot after the search
     - 1.38 to 19.00 mV, median 3.05 mV, none above 30 mV
   * - Up-hop peak of the raise verification
     - 1.1951 to 1.2229 V, median 1.2087 V
   * - Runs that ended without Done
     - 27, raise codes 12.4 mV apart against the band left between the offset 1.2 V flags

10. Search logic
================

rtl/search.sv is mapped to sg13g2_stdcell by the kit's stock OpenROAD flow, run by flow/run.sh from flow/config.mk
and flow/search.sdc. The flags are timed as inputs launched by the logic's own select edge and settled 100 ns
after it, and the outputs must settle within 50 ns of the clock. The figures below are from one run of
flow/run.sh on the two-phase search (2026-12-23, the RTL of commit b212311), timed by OpenSTA on the routed design with its extracted parasitics, one Liberty corner at a
time and with a 5 % derate. The flow's own LVS step fails as installed and is not run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Limit
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - Setup slack at 1 MHz
     - at least 0
     - 48.33 ns
     - 49.17 ns
   * - Hold slack
     - at least 0
     - 0.312 ns
     - 0.102 ns
   * - Routing and antenna violations
     - 0
     - 0
     -
   * - Cells without fill, area
     -
     - 197 cells, 3228 um2
     -

The logic's own bench (tb/, the search_rtl bench) runs the search around the model in Icarus. It checks every
true code from 0000 to 1111 against an exhaustive reference of one hop a code, every trial tripping, none
tripping, the threshold comparator stuck above and stuck below, the flags 13 ns late (the latest seen in the
transistor system bench at slow_cold), SearchStart during a search and in its last clock, ResetN during a search,
SearchStart held through reset, FuseCode from reset and replaced by the search, and SelectHigh high and low at
SearchStart. For the raise phase it checks every true raise code, every raise trial tripping and none, the raise
comparator stuck above and stuck below, SearchStart and ResetN during the raise phase, and a verification that
lands a fraction of a mV beyond the flag its trial passed. With the model parameters of the raise path's block
simulations every one of the 52 cases passes (``signoff sim signoff/ducdrop.toml search_rtl --corner typical``
on 2026-12-23). Its reset test found no unknown output at five times
around a reset, with the inputs known and with every input unknown before the reset.

11. Layout
==========

The four blocks of the hop core are drawn by short KLayout scripts that place the kit's PCells. Each passes the
kit's DRC and LVS and is simulated from its extraction in every bench. The areas below are those printed by each
block's own sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Block
     - Matching and wiring
     - Area
   * - thr_string
     - unit rppd resistors and their MIMs as one array, with dummies
     - 11987 um2
   * - thr_comp
     - input pair, loads and mirrors each common-centroid between dummies
     - 1756 um2
   * - drop_driver
     - two inverter stages
     - 92.6 um2
   * - dropper
     - lv NMOS fingers, source and drain straps sized for 30 mA
     - 122.9 um2

.. image:: layout_thr_string.png
   :alt: thr_string layout

.. image:: layout_thr_comp.png
   :alt: thr_comp layout

.. image:: layout_drop_driver.png
   :alt: drop_driver layout

.. image:: layout_dropper.png
   :alt: dropper layout

12. Known limitations
=====================

The following figures are not met or not specified, and each is listed in signoff/pending.

- VIN rejection at 1 MHz is below the 30 dB stretch limit (25.6 dB at typical and 15.5 dB at slow_cold,
  section 4.2).
- The down-hop at typical misses the 8 ns stretch limit: 9.40 ns from SelectHigh (section 4.1).
- With the searched codes the up-hop settles within 1.5 % of 1.2 V only after 216.8 ns at slow_cold, and after
  41.0 to 123.1 ns in four of ten mismatch samples, against 20 ns (section 4.3).
- The VREF current during a supply hold with VIN up and VDD absent reaches 12.1 nA at fast_hot, against the
  project's own 10 nA (start-up bench, run of section 4).
- A part that keeps a dropper code landing below 0.885 V misses the 20 ns down-hop, about 1 part in 40 (design
  review H11), because the flag StrongARMs' offsets exceed their budget.
- The 0.9 V flag StrongARMs and the OTA exceed their own offset budgets (3 and 4.5 mV, 3 sigma), and the 1.2 V
  flag StrongARMs have no offset bench yet.
- A fast load step moves VDDINT by up to 391 mV at 0.9 V (section 7). Load changes over about 1 us are not
  answered either: a release from 2 to 0.1 mA over 1 us lifts VDDINT far above its level at both levels, and
  above 1.32 V at the 1.2 V level. The load-step catchers are not built.
- With Arm low a down-hop at light load falls only as fast as the load discharges VDDINT, takes several times
  longer than an up-hop, and undershoots 0.9 V by far more than the 30 mV allowed to the dropper.
- A hop within about 2 us of a level change uses the loop state held before that change.
- With the raise code of a production trim at 27 C, VDD 1.2 V and VIN 1.8 V, the up-hop at 0.1 mA settles within
  1.5 % of 1.2 V only after 159.2 ns at slow_cold from a level held 3 us, peaking at 1.235 V, and after 82.8 ns at
  the typical process at -20 C with VDD 1.08 V and VIN 1.62 V, peaking at 1.223 V, against 20 ns and 1.218 V
  (results/fused_runs.md); in the up-hop bench 3 us after a fall it settles after 159.2 ns at slow_cold
  (results/signoff_sweeps_moved.md), and in its select-pulse runs, 700 ns after a fall, after 126.0 ns, peaking
  at 1.235 V (results/signoff_split_uphop.md).
- The model's yield run has not been made again with the simulated raise parameters and the present threshold
  comparator.
- The tester formula uses the trim step at 0.9 V (0.224 %), while the step at 1.2 V, where the reading is
  taken, is 0.242 %.
- The supply current with Arm low was 184.3 uA at fast_hot before the raiser; the 180 uA limit is stated at
  typical.

=====================
ducdrop design review
=====================

1. Plan review
==============

Findings R1 to R10 come from the design review of the plan, made by reading and hand calculation against the
specification and the plan alone before any circuit existed. Each was fixed in the plan before design started,
and no limit of the specification was eased. The last column names the run that covers the finding, marked *run* where that run
exists in this repository and *to come* where it belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold with VIN 1.62 V and 2 mA, an hv PMOS follower leaves the pass gate near 1.0 V, below the pass
       device's threshold.
     - Blocks the up-hop, accuracy, start-up and phase margin at 2 mA.
     - lv PMOS follower, L about 1 um, n-well on its source, drain returned through a diode-connected lv NMOS;
       gate floor about 0.7 V.
     - uphop prints pass_gate_min_v at every corner (run).
   * - R2
     - At typical, 0.9 V level, 2 mA the loop crosses at 30 to 130 MHz, above the divider tap pole and the
       pass-gate pole; about 10 degrees of margin.
     - Blocks phase_margin.
     - OTA gain near crossover set for a 3 to 15 MHz crossing at 2 mA, lag zero below the 0.1 mA crossover,
       compensated divider, pass-gate pole at least 3.5 times the crossover.
     - loop prints pm_deg and crossover_mhz at every corner (run).
   * - R3
     - A 44 kOhm flag tap loaded by StrongARM inputs lags VDDINT by 110 to 230 mV at the strobe, so no trial
       trips and the search ends at 0000, about 60 mV low.
     - Blocks undershoot, downhop and function.
     - Compensated divider so that each flag tap is within 1 mV of its ratio at the strobe; OTA offset added to
       the undershoot budget (24.4 mV).
     - system prints tap_error_mv at each strobe at every corner (run); the planted fault that removes the
       ladder is to come.
   * - R4
     - At slow_cold a switch passing 0.6 V with 1.08 V of gate drive is off or slow, delaying the threshold node
       by up to 30 ns.
     - Blocks function, undershoot and phase_margin at slow_cold.
     - The threshold code grounds one point of the string's lower end; divider switches sit at ground or take
       gate drive from VIN through level shifters.
     - system at slow_cold (run).
   * - R5
     - A two-flop synchroniser on the flags makes each trial decide on the previous hop; code 0101 returns 0011.
     - Blocks downhop and undershoot.
     - No synchroniser on the flags, which one flop captures as timed inputs; flags preset to tripped at each
       select fall; select held high one clock before the first trial.
     - system at every corner (run); search_rtl with the flag delayed as in the transistors is to come.
   * - R6
     - VIN up before VDD leaves the loop open and VDDINT follows VIN to about 1.95 V.
     - Damages the load.
     - supply_good holds the pass gate at VIN and the OTA reference side low until VDD is good, then releases
       over about 2 us.
     - startup with VDD first, VIN first and a VDD dropout, held to startup_peak (run).
   * - R7
     - A 2 ns SelectHigh pulse arms an unbiased comparator and the dropper runs into its timeout, pulling VDDINT
       to about 35 mV.
     - Damages the load.
     - Reset-dominant latch, dropper gate is latch AND comparator "above", comparator "below" while unbiased,
       100 ns armed before a fall is accepted, 8 ns timeout.
     - select_pulses at every corner, lowest_v held to 0.870 V (run).
   * - R8
     - Every trial tripping or a stuck comparator still gives Done with a bad code.
     - Loses margin; failing parts pass production.
     - High-flag StrongARM at 0.915 V, a verification hop at the found code, Done only if it tripped neither flag.
     - system at every corner (run); search_rtl all-trip, none-trip and stuck cases are to come.
   * - R9
     - A pass device sized for exactly 2 mA gains only 13 uA at 1.185 V, too little for the up-hop at slow_cold.
     - Blocks uphop at slow_cold.
     - ldo_pass sized for 2.45 mA at 1.185 V, VIN 1.62 V, slow_cold, gate at the buffer's lowest output.
     - uphop at slow_cold (run).
   * - R10
     - 13 system runs at 4 CPU-minutes and a 50 ps maximum step overrun the CI budget.
     - Loses margin; CI near its limit on 2 cores.
     - Transients from an operating point with breakpoints at the hop edges, system at most 3 CPU-minutes.
     - The typical system run timed in section 3 (run).

2. Changes made while building the first cut
============================================

Building the blocks showed faults in the plan itself. Each change below was made to the architecture and is
covered by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A ratioed MIM on every divider segment needs about 100 times the top segment's capacitance on the segments
       between the flag taps, which lie 1.1 % and 1.6 % of the string apart.
     - Blocks R3 at a sane area.
     - A capacitive divider at each tap that matters (up to VDDINT, down to ground), its lower half trimmed by
       five binary capacitors switched at ground by the Trim bits, so the capacitive ratio follows the resistive
       one at every code.
     - system prints tap_error_mv at each strobe: at most 0.37 mV at typical, 0.27 mV at slow_cold and
       0.88 mV at fast_hot in the run of results/signoff_first_cut.md (run).
   * - D2
     - Switching the divider's ground point at a hop leaves a 0.2 V error on the taps that decays over hundreds
       of nanoseconds.
     - Blocks R3 and the undershoot rows.
     - The string stays fixed; two hv NMOS switches, driven from VIN through a level shifter, select the 1.2 V
       or 0.9 V tap in front of the OTA.
     - system and loop (run).
   * - D3
     - Trim at the ground end moves the 1.2 V level twice as far as the 0.9 V level for each step. At the top
       end, an hv PMOS switch gated from VIN measures 1.44 kOhm at slow_cold against a 700 Ohm step, and an lv
       switch gated from VIN would see 1.98 V on its oxide.
     - Loses trim accuracy.
     - Trim at the top end with lv PMOS switches driven from VDDINT through lv level shifters, which keeps every
       oxide at or below 1.32 V. This departs from R4, which asks for VIN gate drive.
     - accuracy at every corner (run).
   * - D4
     - A threshold string tapped at 16 points needs a MIM on each 8 mV segment about 40 times the top one, about
       50 pF in all.
     - Blocks the 50 ps tracking of the threshold node.
     - A base leg and four legs binary weighted in conductance, each unit resistor with its own MIM of the same
       RC; each code bit switches its leg at ground (R4 holds).
     - system at every corner (run).
   * - D5
     - The threshold string drew 77 uA only while armed. At typical and 0.1 mA, cutting it at the hop is a load
       step that the 0.55 MHz light-load loop turned into a surge from a 0.903 V landing to 0.954 V, 1.4 us long.
     - Blocks downhop and function.
     - The string stays biased at both levels (58 uA at 0.9 V); the quiescent current rises from 65 uA to
       123 uA, still inside the 180 uA limit. The comparator is still biased only while armed.
     - system and iq at typical (run).
   * - D8
     - With the string biased, a down-hop one search clock after an up-hop still rose from a 0.898 V landing to
       0.923 V and stayed out of the 15 mV band for 773 ns at typical, 0.1 mA. The compensation node sits 8 mV
       higher at the 0.9 V level and is wound up by the up-hop, and Rc Cc of 720 ns is too slow to return.
     - Blocks downhop.
     - A 30 uA bleed from VDDINT, switched at ground from VIN, at the 0.9 V level only, which keeps the pass gate
       where it was at 1.2 V; Cc cut from 30 pF to 20 pF (Rc Cc 480 ns). The divider's budget grows from 6 uA
       to about 36 uA at the 0.9 V level, and the quiescent current from 123 uA to 154 uA at typical.
     - system and loop at every corner, iq at typical (run).
   * - D9
     - At the supply_good release, and while VIN ramps, the pass gate sits near VIN and the drain return holds
       the follower drain near 0.3 V: 1.50 V VSD and 1.37 V from gate to drain at typical, over R1's limits.
     - Overstresses the follower.
     - An hv NMOS clamp from VIN holds the follower drain within one VGS of the follower source (of its gate
       until F6), enabled only while a sense device sees the pass carrying almost no current, so it costs about
       1 uA in operation.
     - startup at every corner, follower_oxide_v and follower_vsd_v (run).
   * - D6
     - StrongARM kickback through the 2 kOhm VREF source moved VREF between 0.38 V and 1.04 V at the strobe and
       gave a wrong high flag.
     - Blocks R8.
     - Each StrongARM and the threshold comparator take their own RC-filtered copy of VREF (no DC current).
     - system at every corner (run).
   * - D7
     - With the 100 ns armed timer made of an RC, its spread put it at 87 ns at fast_hot.
     - Breaks R7 at fast_hot.
     - Timer at 129 ns at typical (104 ns at fast_hot); a select rising again also resets the dropper latch.
     - select_pulses at every corner (run).

3. CPU time
===========

R10 asks for the typical system run to be timed and the CI budget redone from it. The first cut was timed with
``/usr/bin/time signoff sim signoff/ducdrop.toml system --corner typical --samples 0`` on 2026-12-21, with the
circuits of commit a54d379, and the whole sign-off run with ``time signoff run signoff/ducdrop.toml`` on the
same circuits. The run with the corners closed was timed with ``time signoff run signoff/ducdrop.toml`` on
2026-12-22, with the circuits of commit 15f138b (results/signoff_corners_closed.md).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Plan
     - First cut
     - Corners closed
   * - One system run at typical (22.5 us, six down-hops, one ngspice thread)
     - at most 3 CPU-minutes
     - 1.44 CPU-minutes
     - not timed alone
   * - Whole ``signoff run``, every bench, corner, sample and the planted faults
     - at most 110 CPU-minutes
     - 31.2 CPU-minutes, 5.7 minutes on 8 cores
     - 93.7 CPU-minutes, 15.4 minutes on 8 cores

The benches added since the first cut (select pulses, up-hop, 1 mA loop cases, start-up at two VIN values,
offsets over 10 samples) and the trim taken before each search made the run three times longer. The longest
single runs, the select-pulse bench (about 5 minutes a corner) and the up-hop bench (about 3), are listed first
so that they overlap the mismatch samples. The co-simulated search makes ngspice lower its truncation tolerance
from 7 to 1 for the whole circuit; raising it back with ``xtrtol=7`` cut the time of those benches by about 40 %
(select pulses 3.1 in place of 5.1 minutes) but stopped two runs at regenerative edges (Design failures, section
6), so the sign-off keeps ngspice's own value. The transients start from an operating point and use no small
maximum step: the system run steps at most 10 ns and takes its breakpoints from the clock and select edges.

4. Second review of the plan
============================

A second reading of the plan and the specification found three more cases. The table gives each, with its
outcome in this first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code fused in production could not be applied after a power cycle, since reset set DropCode to 1000
       and DropCode is only an output. A fused 1101 then hops 40 mV low, 42 to 50 mV of undershoot.
     - Loses the trim in the field.
     - FuseCode[3:0] sets DropCode and the threshold string from reset until a search starts.
     - system hops first at FuseCode 1000; crosstemp applies the code searched at 27 C through FuseCode at
       -20 C and 85 C (run).
   * - S2
     - With VIN at 1.98 V and VDD absent, the lv follower's source is held at VIN while the OTA pulls its gate
       low: about 1.8 V on its oxide and more than 1.4 V VSD.
     - Damages the follower.
     - During the hold the follower gate is held one hv diode below VIN, its drain is taken to VIN and its drain
       return is opened. The steady hold now gives 0.37 V VSG and 0.61 V VSD at fast_hot.
     - startup prints follower_oxide_v and follower_vsd_v, gated by rows of the project's own (run); the
       release transient that still exceeded both is fixed by D9.
   * - S3
     - A down-hop requested less than 100 ns after an up-hop was dropped, leaving VDDINT high for about 630 ns.
     - Breaks the down-hop.
     - hop_ctrl remembers an early falling edge, keeps the comparator armed, and fires once the timer has run out
       if VDDINT is then above the threshold. Since E5 the level stays at 1.2 V while such a fall waits.
     - select_pulses adds a 90 ns pulse and a row of the project's own on its fall-to-0.915 V time, at most
       100 ns (run).

5. Review of the first cut
==========================

A review of the first cut found that the regulator did not follow the level: once the dropper had landed,
the pass gate still held the state of the 1.2 V level, and VDDINT could be pushed out of the band. The table
gives each finding with its fix. The figures in the covering runs are those of the sign-off run recorded in
results/signoff_corners_closed.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A fall 150 ns after a rise at 0.1 mA landed at 0.901 V, then the regulator pushed VDDINT to 0.928 V and
       out of the 0.885 to 0.915 V band for about 600 ns. A settled down-hop at 2 mA rose to 0.927 V and was back
       in the band after 37.7 ns.
     - Breaks the down-hop in ordinary use.
     - Three causes, each mended. The up-hop winds Cc up, so each level now keeps its own Cc (E1). The dropper's
       0.3 V swing pulls the pass gate down through its Cgd, and the follower input with it, so the OTA output
       is tied to Cc for about 27 ns after each level fall (E2, E11) and a dropper replica returns the gate
       charge (E3).
       At the larger VDS of the 0.9 V level the pass gives 2 to 4.7 % more current, so a section of the pass
       is switched off there (E4). A fall that waits for the armed timer keeps the 1.2 V level until it is
       served (E5, E6).
     - select_pulses_settle (falls 150, 250, 400 and 600 ns after a rise, and the 20 to 400 ns pulses),
       uphop_downhop_settle (2 mA after a settled 1.2 V), both at every corner, at most 20 ns.
   * - F2
     - Up-hops at 0.1 mA overshoot to 1.234 to 1.249 V and stay above 1.218 V for about 0.7 us.
     - No row covers it.
     - Not mended after three attempts (Design failures, section 4). The per-level Cc keeps the wind-up of an
       up-hop from reaching the next down-hop, but after the up-hop the OTA slews the pass gate back through
       Cc at about 0.17 V a microsecond, so VDDINT falls from its peak at about 0.1 V a microsecond.
     - uphop_settle_light, a stretch row (at most 300 ns): 717 to 893 ns at the corners, 651 to 992 ns at the
       crossings; missed and listed in signoff/pending.
   * - F3
     - Mismatch samples of the system bench kept the trim word 10000, so their 0.9 V level sat -2.6 to
       +8.1 mV off, and one down-hop took 348.7 ns.
     - The mismatch figures did not describe a production part.
     - The system bench takes the tester reading and sets the trim word before it hops and searches.
     - downhop_mismatch, at most 20 ns on each of 10 samples.
   * - F4
     - select_pulses passed a 2 ns pulse that fired the dropper.
     - R7's intent unverified.
     - A select rise must last about 5 ns before the level or a request follows it (E5).
     - select_pulses_short (no activation after 2 ns), select_pulses_each (one after every longer pulse),
       select_pulses_before_low and select_pulses_before_high (VDDINT in the band before each pulse).
   * - F5
     - The loop bench lacked the threshold string's 58 to 77 uA and the comparators' inputs.
     - Phase margin judged at another operating point.
     - The loop bench loads VDDINT with the string, the disarmed comparator, us_comp and the dropper held off,
       and adds a 1 mA case.
     - phase_margin at every corner.
   * - F6
     - Start-up at ss, -20 C, VDD 1.08 V and VIN 1.98 V gave the follower 1.406 V (wcs) and 1.409 V (bcs) from
       source to drain.
     - Overstresses the follower.
     - The release clamp takes its gate from the follower source, so the follower's VSD cannot exceed the
       clamp's VGS.
     - startup_follower_vsd and startup_follower_oxide at VIN 1.62 V and 1.98 V at every corner.

6. Changes made while closing the corners
=========================================

The fixes of section 5 changed the architecture. The table gives each change with the case it answers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A down-hop 150 to 600 ns after an up-hop at 0.1 mA found Cc 15 mV below its settled value.
     - Breaks the down-hop (F1).
     - ldo_comp keeps one 10 pF Cc for each level, selected make before break from a latch on the two fast
       edges of the level shifter. The idle Cc follows the active one through 50 kOhm only once a level has
       been held for about 2 us, so a load change reaches the other level while the wind-up of a short visit
       does not.
     - select_pulses_settle at every corner; phase_margin.
   * - E2
     - The Cgd kick of the dropper's swing moved the follower input through the follower's Cgs, and the input
       recovered through Rc over 30 ns at 2 mA.
     - Breaks the 2 mA down-hop (F1).
     - For about 12 ns (27 ns since E11) after each fall of the level, ldo_comp ties the OTA output to the
       active Cc through a switch with half-size dummies.
     - uphop_downhop_settle at every corner.
   * - E3
     - With the follower input held, the pass gate still dipped about 23 mV and recovered over 15 ns through
       the follower's 35 uA pull-up.
     - Thins the 2 mA margin (F1).
     - neutralizer: a replica of one dropper finger in 104, mirrored 1 to 8 into the pass gate while the
       dropper conducts. Its charge is the dropper's scaled down, so it needs no timing of its own.
     - uphop_downhop_settle at every corner.
   * - E4
     - The first down-hop after a long stay at 1.2 V found the pass 2 to 4.7 % too strong for its gate.
     - Thins the 2 mA margin (F1).
     - Four of the pass device's 140 fingers are switched off at the 0.9 V level, break before make. The
       30 uA level bleed of D8 stays: it makes up for the threshold string's current, which is 19 uA lower at
       the 0.9 V level, so the 1.2 V state still serves after a long stay at light load.
     - uphop_downhop_settle and select_pulses_settle at every corner; quiescent.
   * - E5
     - A fall that waited for the armed timer moved the level at once. The loop then turned the pass off while
       VDDINT waited at 1.2 V, and at slow_cold and 2 mA VDDINT sagged to 0.834 V after the landing. A 2 ns
       pulse could fire the dropper (F4).
     - Breaks the down-hop; damages the load.
     - hop_ctrl filters the rise of the select (about 5 ns) for the level and sets a request from the filtered
       select. While a request waits for the timer, the level stays at 1.2 V.
     - select_pulses_settle, select_pulses_short, select_pulses_each, select_pulses_lowest at every corner.
   * - E6
     - A waiting fall served as the level fell began the dropper's swing before the hop window had opened, and
       with the pass gate still in the up-hop drive: VDDINT rose 10 mV after the landing at fast_hot.
     - Thins the margin of late falls (F1).
     - hop_ctrl serves a waiting fall about 8 ns after the level has fallen. A falling edge is still accepted
       only after at least 100 ns armed (R7).
     - select_pulses_settle and select_pulses_late at every corner.
   * - E7
     - supply_good drew about 4 uA from VREF through its soft-start resistor while VDD was absent.
     - Breaks the pin table (no DC current from VREF).
     - An hv switch opens the soft-start resistor from VREF during the hold.
     - startup_vref_hold at every corner.
   * - E8
     - The threshold comparator took 0.75 ns on its first extracted layout against the plan's 0.5 ns.
     - Loses down-hop margin.
     - Loads and mirrors at 4 um by 0.13 um, a larger output inverter and smaller NOR pull-ups; rails spaced so
       that nets swinging in opposite directions are not neighbours.
     - comparator_delay in signoff/thr_comp.toml.
   * - E9
     - With 20 pF a level, start-up settled in 13.2 to 17.7 us. The idle Cc's plate rose with VIN at power-up,
       and once tracking began it pulled the pass gate toward VIN.
     - Breaks startup_settle (10 us).
     - Tracking runs from power-up (timer capacitors to VIN, a PMOS beside the NMOS of the tracking switch), and
       each level's Cc is 10 pF, so the OTA slews half the charge. Rc stays at 24 kOhm.
     - startup_settle and phase_margin at every corner.
   * - E10
     - The verification hop repeats the last kept trial. At slow_cold code 0111 lands 0.2 mV above the low flag,
       so its trial passes and its verification, made after three deeper hops, trips. The up-hop and
       select-pulse benches then see no Done, while the system bench, whose hops follow another history, does.
     - A part whose kept code lands within a fraction of a mV of the flag may fail its search.
     - Not mended. A retry one code higher, or a kept margin of one code, would change the search that the
       specification sets. Listed in signoff/pending. The up-hop and select-pulse benches time their hops
       at the kept code whether or not Done rose, and print search_done.
     - function and function_typical (system bench) at every corner.
   * - E11
     - At the crossing ss, -20 C, VDD 1.08 V, VIN 1.98 V (slow passives), a 100 ns select pulse was served while
       VDDINT still overshot its up-hop at 1.26 V. The OTA came out of the hop window still pushing the pass off,
       and VDDINT sagged to 0.883 V: back in the band only 40.3 ns after the served fall.
     - Breaks select_pulses_settle (20 ns) at a crossing.
     - The hop window lasts about 27 ns (0.45 pF in place of 0.2 pF), until the OTA has recovered: 6.7 ns and
       0.893 V lowest in the same case.
     - select_pulses_settle at every corner and at the four crossings of section 7.

7. Crossings
============

The specification asks for the crossings that the ranges allow before the corners count as closed. Each bench
below was run once at four crossings with ``signoff sim`` on a copy of the configuration that adds them as
corners (``--samples 0``), outside CI, on 2026-12-22. The select-pulse, up-hop and system runs were made with
the circuits of commit 15f138b; the others were made just before E11, on circuits that differ only in the hop
window's timer capacitor, which acts only after a fall of the level. The crossings are: ss_bcs is ss, -20 C, VDD
1.08 V, VIN 1.62 V with fast passives; ff_low is ff, 85 C, VDD 1.08 V, VIN 1.62 V with fast passives; ff_wcs is
ff, 85 C, VDD 1.32 V, VIN 1.98 V with slow passives; ss_198 is ss, -20 C, VDD 1.08 V, VIN 1.98 V with slow
passives. The drawn blocks ran from their extraction, both in their own benches and in the macro's. Figures are
given in that order of crossings. thr_comp and thr_string changed for fused codes (section 12), and their rows
are from runs of their own benches on 2026-12-23 (results/fused_runs.md); the rows of the whole macro, the
regulator and the other blocks were not run again after that change.

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 28

   * - Block
     - Bench
     - Figures at ss_bcs, ff_low, ff_wcs, ss_198
     - Held or mended
   * - thr_comp
     - thr_comp
     - delay 0.440, 0.380, 0.394, 0.440 ns (0.406 ns at typical)
     - Held: the 0.5 ns budget is set at typical.
   * - thr_string
     - thr_string
     - lag 42.6, 40.6, 41.8, 14.0 ps (at most 50)
     - Mended: with the base MIM at 14.2 um the lag was 51.2 ps at ss_bcs; at 14.05 um it holds.
   * - dropper
     - dropper
     - 12.63, 18.67, 29.25, 12.63 mA at 0.9 V (at least 12)
     - Held.
   * - drop_driver
     - drop_driver
     - delay 0.145, 0.095, 0.072, 0.145 ns (at most 0.15)
     - Held.
   * - whole macro
     - system
     - function 1 at each; down-hop 4.62, 3.09, 2.50, 5.72 ns; undershoot 4.8, 7.5, 8.5, 7.4 mV
     - Held.
   * - regulator
     - loop
     - phase margin 54.9, 59.7, 62.4, 61.8 deg
     - Held.
   * - regulator
     - startup (VIN 1.62 and 1.98 V at each)
     - settle 5.66, 3.82, 5.52, 7.01 us; peak at most 1.216 V; follower VSD at most 1.314 V and oxide at most
       1.138 V
     - Held. A first run with ``xtrtol=7`` stopped at ss_bcs and VIN 1.98 V (Design failures, section 6);
       ``xtrtol`` was removed.
   * - regulator
     - accuracy
     - 0.401, 0.047, 0.070, 0.113 %
     - Held.
   * - regulator
     - iq
     - 165.2, 181.8, 146.7, 133.6 uA
     - The specification states 180 uA at typical only; ff_low is listed in signoff/pending beside fast_hot.
   * - regulator
     - psrr (stretch)
     - 13.9, 24.4, 28.5, 27.7 dB
     - Missed as at the corners; the stretch row is listed in signoff/pending.
   * - hop path and regulator
     - uphop
     - 2 mA up-hop 65.3, 56.0, 60.5, 58.9 ns; 2 mA down-hop in the band after 5.17, 3.48, 2.62, 6.13 ns
     - Held.
   * - hop path and regulator
     - select_pulses
     - longest time back in the band after a served fall 6.71, 4.59, 3.53, 8.18 ns (at most 20); lowest 0.892,
       0.887, 0.888, 0.890 V; 90 ns pulse below 0.915 V after 32.2, 20.9, 70.8, 86.3 ns; no activation after
       2 ns and one after each longer pulse at each; up-hop at 0.1 mA within 1.5 % after 651, 739, 992, 879 ns
     - Mended: the first run gave 40.3 ns at ss_198 (E11). The up-hop at 0.1 mA is missed as at the corners
       (F2), a stretch row listed in signoff/pending.

8. Review with the model, the logic bench and the load step
===========================================================

The model, the logic's own bench and a load-step bench showed the cases below. The logic change is not an
architecture change, but it is kept here with the load step because both change what a user of the macro may do.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A SearchStart rise 12.2 clocks into a search, during its verification hop, started a second search two
       clocks after the first ended. A SearchStart held high through a reset started a search once the reset
       was released.
     - A tester that holds or repeats SearchStart gets an extra search and another set of hops.
     - The SearchStart synchroniser holds the pin inverted, is cleared by ResetN itself, and a rise counts only
       after SearchStart has been seen low at an idle clock (Design failures, section 3).
     - search_rtl, cases start_last_clock and start_held_in_reset, in logic_bench; both passed in the sign-off
       run of results/signoff_model_logic.md.
   * - G2
     - A load step from 0.1 to 2 mA in 10 ns at the 0.9 V level dips VDDINT by 379 to 394 mV at the three
       corners, and the step back lifts it by 323 to 332 mV. VDDINT is back within 1.5 % of its level after 2.2
       to 2.8 us.
     - The specification gives the load range but no load-step row. A DSP that changes its load this fast
       sees its supply leave any usable band.
     - None in this design. The loop crosses over at 1 to 6 MHz, and against 200 pF a 1.9 mA step moves VDDINT
       by about 1.9 mA / (2 pi 6 MHz 200 pF), 0.25 V, before the loop has answered; the pass device cannot sink
       the release. A fix needs more decoupling on VDDINT, a much faster loop, or the dropper as a sink on a
       load release. Listed in signoff/pending.
     - load_step bench (printed rows load_step_droop, load_step_overshoot, load_step_settle and
       load_step_release_settle) at every corner; figures from the sign-off run of
       results/signoff_model_logic.md.
   * - G3
     - In the model's search over 1000 offset draws of the flag and threshold comparators, 13 runs ended without
       Done. Each verification hop landed 0.09 to 0.82 mV below the low flag's level, while the trial of the
       same code had passed.
     - About 1.3 % of parts would need a second search or be rejected at trim.
     - None yet. The verification hop repeats the last kept trial, so its result depends on hop history within
       a fraction of a mV (the pending item verify_margin).
     - make model-mc, recorded in results/model_search_mc.md.

9. Planted faults
=================

Each planted fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, and each must
turn a passing row into a failing one. The list covers two circuit slips, one layout slip and one logic slip,
as the specification asks, and two more circuit slips. The sign-off reruns a fault's row at each of that row's
corners on a patched copy, so each fault is aimed at a row of a short bench. The flags bench drives the analog
core, without the search logic, through four hops at the end codes, which land far below and far above each
level (0.837, 1.078, 0.959 and 1.250 V at typical in ``signoff sim signoff/ducdrop.toml flags --corner typical``,
2026-12-24), and counts the flags that read wrong: about 7 CPU-minutes at typical, where function_typical reran
the system bench, about 20. raise_comp_stuck is aimed at the raise_comp
bench, a run of seconds at typical, and not at the system bench's up-hop peak, three runs of about 20
CPU-minutes each. Each fault's rerun takes one core, so its corners run in series: lag_resistor_slip took
1133 s on phase_margin's three corners, the longest of the faults in the clean-clone CI run of commit 891b62a,
and is now aimed at phase_margin_typical, the same figure of the loop bench at typical alone.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Slip
     - Row that must fail
   * - crossed_flags
     - the two undershoot flags crossed where us_comp is placed in the analog core
     - flag_decisions
   * - divider_ladder
     - the upper MIM of each flag tap of ldo_divider left out
     - flag_decisions
   * - lag_resistor_slip
     - the lag resistor of ldo_comp written with a tenth of its length (2.4 kOhm for 24 kOhm)
     - phase_margin_typical
   * - string_out_detour
     - the string's output taken round the resistor row on Metal1 in layout/thr_string.py
     - string_tracking of the thr_string configuration
   * - probe_bit_low
     - the search's first trial bit one place low in rtl/search.sv
     - logic_bench
   * - raise_comp_stuck
     - the output NAND of raise_comp fed from VDD in place of its comparator stage
     - raise_comp_delay

lag_resistor_slip is in a block that the model takes its regulator from. The model bench was run with and without
it at typical (``signoff sim signoff/ducdrop.toml model --corner typical``, without it in the sign-off run of
results/signoff_model_logic.md, with it on a patched copy of the project on 2026-12-22). The model's fit of the
loop moves, and its up-hop slows by four fifths. The down-hop, which the dropper sets, barely moves.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (model, typical)
     - without the fault
     - with the fault
   * - loop zero (LOOP_ZERO_NS)
     - 446.5 ns
     - 92.6 ns
   * - loop integral gain (LOOP_GAIN_PER_NS)
     - 8.30e-4 per ns
     - 9.51e-4 per ns
   * - up-hop at 2 mA to 1.185 V (uphop_ns)
     - 67.5 ns
     - 121.5 ns
   * - down-hop (downhop_ns)
     - 3.36 ns
     - 3.36 ns

With the fault the loop bench gives a phase margin of 26.0, 25.8 and 27.8 degrees at typical, slow_cold and
fast_hot (a scratch run of the loop bench on the patched copy), against at least 50.

10. Review of the macro as built and of the raiser plan
========================================================

Findings H1 to H11 come from a review of the macro as built, J1 to J5 from a review of the raiser and catcher
plan made before any of it was designed; both were made by reading and hand calculation, with some cases
measured on the landed macro. The table gives each finding with the fix that now stands and the run that
covers it. A finding marked *to come* belongs to the load-step catchers (H1, H9, H10), the offset budgets
(H11) or the layout of the hop core (H8), which this cut does not build; each is also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A load step of 0.1 to 2 mA in 10 ns moves VDDINT by 0.38 to 0.5 V at either level, to 1.61 V after a
       release at the 1.2 V level.
     - The domain's lv devices see 1.6 V on an ordinary load change.
     - Load-step catchers on weak sections of the raiser and the dropper (architecture, section 11).
     - To come; load_step still printed.
   * - H2
     - A 1 ns low pulse on SelectHigh at 1.2 V dropped VDDINT to 1.108 V, 2 ns to 1.003 V.
     - A glitch browns out a DSP at 1.2 V.
     - hop_ctrl filters both edges of the select by about 3.5 ns and keeps the last edge that lasted in a
       latch, so a pulse of either polarity of 2 ns or less reaches no block (K1).
     - select_pulses: select_glitch and select_glitch_activations at every corner.
   * - H3
     - Up-hops overshoot and stay outside 1.5 % of 1.2 V for 381 to 391 ns at 1 mA and 717 to 893 ns at
       0.1 mA.
     - VDDINT leaves its band on every up-hop.
     - The quick raiser with a searched threshold; the hop window of ldo_comp also follows each rise (K4).
     - system: uphop_settle, uphop_settle_mismatch and uphop_peak; uphop_settle_light.
   * - H4
     - The verification hop can trip the flag that its own trial passed by a fraction of a mV, and the
       model's yield run left out the OTA offset.
     - Good parts fail production trim.
     - A phase that kept a trial ignores its own keep flag at verification and needs the other flag clear;
       make model-mc draws the OTA's and raise_comp's offsets too.
     - search_rtl case verify_kept_code; make model-mc (results/model_search_mc.md).
   * - H5
     - Datasheet figures name runs whose records hold only their tables.
     - Figures cannot be checked.
     - To come with the records of every figure.
     - To come.
   * - H6
     - The trim step is published and used as 0.28 %, against 0.224 % as simulated.
     - A part read 1.4 % low is left 0.28 % low.
     - The tester formula of every bench and the datasheet use 0.224 % a step.
     - accuracy at every corner and under mismatch.
   * - H7
     - The datasheet gives 0.890 to 0.915 V as Done's band; the model puts the flags at 0.8937 and 0.9183 V.
     - A tester screens against wrong limits.
     - The datasheet gives the flag levels that the model bench takes from the divider at typical, at both
       levels.
     - model bench (TAP_LOW_RATIO, TAP_HIGH_RATIO, TAP_LOW12_RATIO, TAP_HIGH12_RATIO).
   * - H8
     - No guard rings, a narrow comparator rail, the four hop-core blocks never placed together.
     - Substrate injection and electromigration.
     - To come with the hop core's layout.
     - To come.
   * - H9
     - 551.5 uA less the load with the threshold comparator armed.
     - Efficiency of a 2 mA domain.
     - To come with the catchers' armed-current row.
     - To come.
   * - H10
     - A down-hop 1 or 2 us after a 0.1 to 1 mA step sags to 0.70 to 0.86 V.
     - A DSP that speeds up and then hops down sees 0.70 V.
     - To come with the catchers.
     - To come.
   * - H11
     - One part in 40 keeps a code that lands at 0.879 V.
     - About 1 part in 40 misses the down-hop.
     - To come with the flags' offset budget.
     - To come.
   * - J1
     - A raise whose comparator is dead runs on, past 1.32 V within 2.6 ns at fast_hot.
     - Overstresses every lv device on VDDINT.
     - raise_comp reads "above" unbiased or without its bias current; an over-voltage stop on a divider tap at
       1.17 V, above the top raise threshold, biased while the raiser latch is set, resets the latch; a 6 ns
       timeout behind both.
     - Planted fault raise_comp_stuck against raise_comp_delay; raise_safety at fast_hot.
   * - J2
     - The landing moves about 25 mV over VIN at a fixed code, and the over-travel of 160 to 250 mV must be
       covered by the code range.
     - A part trimmed at 1.8 V fails at either end of VIN.
     - The raiser current is set by a local reference through a replica on its gate, so it moves under 2 %
       over VIN and about 2.5 % over the corners (K6); the raise string spans the thresholds the corners
       need.
     - raiser_current and raiser_vin; crosssupply rows (crosstemp bench).
   * - J3
     - The high flag is a fixed 0.915 V tap, so every raise trial trips; no strobe follows a rise.
     - Blocks the raise search and Done.
     - Flag taps at 1.19 and 1.21 V, each with its own StrongARM, muxed by the level (K2); a strobe 30 ns
       after the raiser is released (K5); the hop window on rises (K4); function's clock count 23.
     - system: function at every corner.
   * - J4
     - The catch window has no room at 0.9 V.
     - Breaks the load-step row.
     - To come with the catchers.
     - To come.
   * - J5
     - CI time is spent already.
     - CI runs over its time.
     - The up-hops at 0.1, 1 and 2 mA come from the system bench's own search (the raise verification is the
       0.1 mA up-hop); the system run starts its search at 3.2 us.
     - CPU time, below.

11. Changes made while building the raiser
==========================================

The raiser added the following to the architecture. Each change answers the case given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A select pulse of 1 or 2 ns of either polarity must fire nothing, and the rise filter alone let a low
       glitch at 1.2 V set the dropper latch and drop the level.
     - Browns out the domain (H2).
     - One filter for both edges: an RC timer for each edge, about 3.5 ns at typical, and a NOR latch. Every
       block after the mux sees the filtered select, so each hop starts about 3.5 ns later.
     - select_glitch, select_glitch_activations; downhop and downhop_fast still met.
   * - K2
     - With the flag taps switched by the level through the divider's VIN-side level shifter, whose pull-ups
       are weak, the StrongARM inputs floated for some ns after each fall; the taps read up to 64 mV off at
       the strobe and every dropper trial tripped.
     - Blocks the search.
     - us_comp has four StrongARMs, one on each tap of both levels, and a mux on the level picks the flags.
       Each tap keeps the load its MIM ratio allows for.
     - system: tap_error_mv at every strobe, function.
   * - K3
     - The raise string, like the threshold string, is a load on VDDINT; off at each level change it would be
       a load step, and on with Arm low it would take 14 uA of the quiescent budget.
     - Quiescent row and landings.
     - The raise string is biased whenever Arm is high, at both levels.
     - quiescent (Arm low); system.
   * - K4
     - At the raiser's landing the OTA still sees the 0.9 V error and pulled the pass on through Rc.
     - Lifts the landing by 12 to 36 mV (J3).
     - ldo_comp ties the OTA output to Cc for about 27 ns after each rise, as after each fall.
     - uphop_settle, uphop_peak.
   * - K5
     - A strobe 3 ns after the raiser's release reads the landing before the regulator has moved.
     - The raise search keeps a code whose up-hop the regulator then lifts.
     - A second strobe 30 to 33 ns after the raiser's release, after the hop window; preset at both edges.
     - system: raise_peak_v and function.
   * - K6
     - Referred to the bias cell's unit current, the raiser gave 14.9 mA at slow_cold and 32 mA at fast_hot
       and moved 9.1 % over VIN at fast_hot.
     - Raise row and landing over VIN (J2).
     - The gate is pulled by a current sink through a one-fifth replica on the gate; the sink is set by an lv
       NMOS VGS across an rppd, whose corner moves cancel, so the raiser gives 18.8 to 19.3 mA at every
       corner.
     - raiser bench: raiser_current, raiser_vin, raise_driver_delay.

12. Codes fused at 27 C
=======================

A part is searched once in production and its codes are fused, so the down-hop row must hold with the codes of
a search at 27 C and typical supplies at every corner. That case changed the hop path as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K7
     - Codes fused at 27 C landed an ss part at 0.883 V at -20 C and VDD 1.08 V.
     - Down-hop 26 ns.
     - thr_comp trips where its mirror balances; drop_driver runs from VDDINT.
     - fused_downhop at every corner.

13. CPU time with the raiser
============================

J5 asks for the CPU budget to be redone from a timed run. In the clean-clone CI run of commit df09aad
(2026-12-24), whose benches start their operating points from the first guess below, a system run took 39.3 to
42.3 minutes with eight runs at once, about what it took from 0 V in the earlier runs of this work (38.5 to
47.0 minutes), since the eight runs at once load the machine more than the runs that measured the saving. A
transient Newton iteration of the whole macro takes about 10 ms of one core, 89 % of it in the devices' load
(``rusage all`` over the first 6.2 us of the system deck at typical). The sign-off starts its runs in the order
of the rows, eight at once: the 13 system runs that the specification's rows need fill two rounds of about 41
minutes, the crosstemp bench (43 minutes) and two of the three up-hop runs (64 and 65 minutes) take the free
places of the second round, and the third up-hop run and the two fused runs (about 36 minutes each) start only
after it. Runs of 40 to 65 minutes each of which searches once thus make three rounds: the spec check took 8274 s and the whole run 9666 s (exit 0, SIGNOFF OPEN, faults caught),
before the short benches and the planted faults, against the 120 minutes that the whole of CI may take; the
item stays in signoff/pending (ci_time). Commits 1fee2a7 and e906f12, named below, were earlier states of this
work whose CI did not finish; they are not in the repository's history, nor are the other commits named in
this section and the next, earlier states of the work that commit 058163f holds.

Where the time goes: a search is ten trials, each a down-hop and an up-hop, and each hop of the whole macro
costs about a minute of CPU. In the system run at typical a microsecond with a trial hop takes 1,450 to 1,840
accepted steps against about 130 in a quiet one, so the twenty trial hops hold about 32,000 of the run's 41,000
steps (the system run of the clean-clone CI run of commit 1fee2a7). The reset-code hop took 1,257 accepted steps
in 30 ns, a median step of 8.8 ps, and the node that moved most from step to step was spread over the hop
control's delays and latches, the flags and the loop's capacitor switches: no one node sets the step (scratch
run of that deck with every node saved). A quarter of the steps are rejected by the truncation error: Newton's
limit per step raised from 10 to 40 iterations gave the same steps. From 0 V each operating point took 10,500 to
18,000 Newton iterations of gmin stepping, 1.5 to 2.5 minutes, since direct iteration meets a singular matrix;
source stepping alone and a transient alone fail at typical, and a second operating point after ``alter`` of
the trim sources, without ``reset``, needed gmin stepping again (16,654 iterations). The macro benches now start
Newton's method from the op_point bench's solution at their corner (benches/nodeset.spice) and converge in 15
to 20 iterations; an accuracy run at typical went from 8 to 2.3 minutes with the same figures (Design
failures, section 9).

What was tried: the planted faults were aimed at rows of short benches, because the sign-off reruns a fault's
row on a patched copy after the spec check (section 9); the crosstemp bench makes one production trim at typical
for its temperature hops and the supply ends, and the up-hop bench makes the production trim at 27 C with its
corner's process and then holds that word and those codes at the corner for the select pulses, glitches and
2 mA hops, whose first fall is the fused-code down-hop, which removes seven searches of the whole macro. Looser simulator options stop
runs: ``reltol=1e-3`` at the first trial (a scratch run of the system deck at typical), ``xtrtol=3`` and
``xtrtol=7`` at later trials, and ``reltol=2e-4`` with ``xtrtol=2`` in every system run of three corners and
five samples; ``itl2=500`` left the accuracy bench's sweep at slow_cold without an operating point; the
trapezoidal rule, which took 22 % fewer iterations over the reset-code hop, stopped the up-hop bench at
fast_hot at the first search trial; 2 fF of wire load on every net of the schematic blocks did not keep
``reltol=1e-3`` or ``xtrtol=7`` from stopping at that trial. With ``chgtol`` lowered by the factor that
``reltol`` was raised, the system deck ran through at typical and slow_cold with 14 to 22 % fewer steps and
every figure within 25 uV and 4 ps, but with ``reltol=2e-3 chgtol=5e-16`` three of the ten mismatch samples
stopped at search trials. ``reltol=1e-3 chgtol=1e-15`` ran one of those samples through, and in a clean-clone
CI run the three corners and five samples of the system bench, about 7 % faster, but stopped the search deck at
typical and sample 6 (Design failures, sections 6 and 9).

What it would take: on the machine of these runs CI's 120 minutes hold two rounds of eight searching runs at most,
16 runs, and the system bench alone needs 13 for the specification's rows, the up-hop bench three and the
crosstemp bench one. The fused bench's two runs have gone into the up-hop bench, which makes the production trim
at 27 C and runs its hops with the fused codes at its corner, as a production part does; that leaves 17.
Beyond that, a hop of the whole macro would have to cost well under its present minute of CPU, and no one part of
the circuit sets that cost: over the reset-code hop the steps are spread over about fifteen events in 30 ns,
leaving out the flag comparators spared a sixth of them and the raise path a twentieth, and 2 fF of wire load on
every net of the schematic blocks, or 5 fF on those of the hop control, spared none (Design failures, section 9).
The analog core without the co-simulated logic would not help either: the flags bench, which drives the core
alone, stopped at its first hop at ngspice's default truncation tolerance and runs at 1 as the other benches do.

The machine counts as much as the benches: the circuits cost the same transient iterations as those of commit
2883117, and a system run at typical took about 16 CPU-minutes on the machine of 2026-12-23 against about 35 alone
on the 8-core 2.0 GHz machine of these runs (Design failures, section 9). The sign-off thus fits CI's 120 minutes
on a machine like the former, or on more cores, and not on this one. The clean-clone CI run of commit 891b62a
(2026-12-25), which shared this machine with two other simulations for its first two hours, took 10729 s (spec
check 9379 s, planted faults 1136 s), exit 0, with every figure of df09aad's run. That of commit cb27511 on the
same day, with the lag-resistor slip judged at typical alone (section 9) and only four low-priority scratch runs
beside it, took 7673 s (spec check 6989 s, planted faults 483 s), exit 0: its system runs took 31 to 33 minutes
with eight at once, against 39 to 42 in df09aad's run on the same kind of machine a day earlier
(results/signoff_raise_path.md).

With the production trim in the up-hop bench (commit 20774f0, results/signoff_production_trim.md) the spec check
took 7886 s and the whole run 8492 s, exit 0, with one scratch simulation beside it for its first 30 minutes; only
the up-hop bench's figures moved. The spec check is bound by a chain of runs as much as by their sum. The sign-off
starts runs in the order of the rows, eight at once: the 13 system runs first, then the crosstemp run and the up-
hop runs at typical, slow_cold and fast_hot. The sixteen runs before the last up-hop run fill two rounds, so it
started at 77.9 minutes, when the first system run of the second round ended (those took 41 to 42 minutes, the
first round 36 to 38), and its search and pulse deck, one after the other, ended at 131.3 minutes, 11.4 minutes
after every other run of the spec check. A shorter chain needed a shorter up-hop run, so its pulse deck, about 30
minutes after a search of about 25, now runs as three decks at once, each from a settled 1.2 V with the fused
codes: the early pulses, the late pulses with the up-hop and the low glitches, and the hops at 2 mA (commit
ddcf51c). In the clean-clone CI run of that commit, alone on the machine (results/signoff_split_uphop.md), the
three decks took 16 to 23 minutes at once where the one deck had taken about 30, every figure moved by under 0.02
ns, 0.1 mV or 0.003 percentage points but the slow 0.1 mA up-hop at slow_cold (124.4 to 126.0 ns), and the last
up-hop run ended 3.2 minutes after every other run. The spec check took 7140 s and the whole run 7863 s, exit 0.
The spec check is now bound by its work, about 120 minutes of eight cores on this machine: the cost of a search
trial is set by the evaluation of the transistors at the steps that the trial's edges need (Design failures,
section 9), so fitting CI's 120 minutes needs a faster machine or more cores. The clean-clone CI run of commit f05ab43, with
the same circuits and benches and two start-up runs fewer, took 9210 s later that day on the same machine
(spec check 8365 s): its first eight system runs took 41 to 44 minutes against 33 to 35, so the machine's own
speed moves by about a quarter within a day.

CI's run of commit 058163f, with the same benches as ddcf51c, was stopped at its limit of 7200 s. CI now leaves the
longer neighbour sweeps to ``make sweeps`` (sweeps/ducdrop_sweeps.toml), as the specification allows: the select
pulses and glitches at each corner, the hops at the ends of VIN and VDD at typical, and the start-up follower at
the VIN ends of the other corners, 19 rows in all, which signoff/pending lists as not run in CI. Each up-hop run
of CI is then its search and two runs at once, the corner's 0.1 mA down-hop and up-hop from a settled 1.2 V
(whose fall gives the fused-code down-hop) and its 2 mA hops, and the crosstemp run its search and its cold and
hot hops. By the run folders of commit ddcf51c's run this spares about 150 to 190 minutes of a core, about a
fifth of the spec check's work. ``make sweeps`` at every corner, in a clean clone of commit d26841d, took 2492 s and gave
each figure of that run unchanged (results/sweeps.md). The clean-clone CI run of commit d26841d, alone on the machine, then took 6372 s
(spec check 5738 s, planted faults 429 s), exit 0, with 45,372 s in its run folders (results/signoff_sweeps_moved.md).
Its system runs took 34 to 35 minutes in both rounds, against 40.7 to 42.5 in the second round of ddcf51c's run,
which had three decks of each up-hop run beside it, and the third up-hop run, started at 66 minutes, ended 2 minutes before the
last run. The fused-code down-hop, now the corner run's hop from a 1.2 V held 3 us, took 9.44, 13.10 and 7.24 ns
against 9.39, 13.05 and 7.19 ns as the first fall of the pulse runs.

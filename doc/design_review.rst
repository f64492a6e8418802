=====================
ducdrop design review
=====================

1. Plan review
==============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification
and the plan alone. Each finding below was fixed in the plan before design started, and no limit of the
specification was eased. The last column names the run that covers the finding, marked *run* where that run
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
     - uphop prints pass_gate_min_v (run at typical); slow_cold closing to come.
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
     - system prints tap_error_mv at each strobe (run at typical); the planted fault without the ladder to come.
   * - R4
     - At slow_cold a switch passing 0.6 V with 1.08 V of gate drive is off or slow, delaying the threshold node
       by up to 30 ns.
     - Blocks function, undershoot and phase_margin at slow_cold.
     - The threshold code grounds one point of the string's lower end; divider switches sit at ground or take
       gate drive from VIN through level shifters.
     - system at slow_cold (run, figure in signoff/pending until the corners close).
   * - R5
     - A two-flop synchroniser on the flags makes each trial decide on the previous hop; code 0101 returns 0011.
     - Blocks downhop and undershoot.
     - No synchroniser on the flags, which one flop captures as timed inputs; flags preset to tripped at each
       select fall; select held high one clock before the first trial.
     - system at typical (run); search_rtl with the flag delayed as in the transistors to come.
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
     - select_pulses, lowest_v held to 0.870 V (run).
   * - R8
     - Every trial tripping or a stuck comparator still gives Done with a bad code.
     - Loses margin; failing parts pass production.
     - High-flag StrongARM at 0.915 V, a verification hop at the found code, Done only if it tripped neither flag.
     - system at typical (run); search_rtl all-trip, none-trip and stuck cases to come.
   * - R9
     - A pass device sized for exactly 2 mA gains only 13 uA at 1.185 V, too little for the up-hop at slow_cold.
     - Blocks uphop at slow_cold.
     - ldo_pass sized for 2.45 mA at 1.185 V, VIN 1.62 V, slow_cold, gate at the buffer's lowest output.
     - uphop at slow_cold (run, figure in signoff/pending until the corners close).
   * - R10
     - 13 system runs at 4 CPU-minutes and a 50 ps maximum step overrun the CI budget.
     - Loses margin; CI near its limit on 2 cores.
     - Transients from an operating point with breakpoints at the hop edges, system at most 3 CPU-minutes.
     - The typical system run timed in section 3 (run).

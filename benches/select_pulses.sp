select_pulses: SelectHigh pulses of 2 to 400 ns at the 0.9 V level
* ============================================================================
* select_pulses.sp  short SelectHigh pulses against the dropper
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* The 90 ns pulse falls before the 100 ns armed time, so its hop must come late, once the
* timer has run out. The 2 ns pulse must not fire at all.
vsel     sel_src    0        pwl(0 {vdd}  200n {vdd}  200.1n 0
+                                700n 0     700.1n {vdd}  702n {vdd}  702.1n 0
+                                1400n 0    1400.1n {vdd} 1420n {vdd} 1420.1n 0
+                                2100n 0    2100.1n {vdd} 2190n {vdd} 2190.1n 0
+                                2800n 0    2800.1n {vdd} 2900n {vdd} 2900.1n 0
+                                3500n 0    3500.1n {vdd} 3900n {vdd} 3900.1n 0)
rsel     sel_src    selecthigh  1k
rstart   0          searchstart 1k

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
save v(vddint) v(sel_src) v(xdut.xcore.dgate)
tran 1n 4400n

meas tran lowest min v(vddint)

* The 90 ns pulse is the fourth falling edge of the select.
meas tran fall90 when v(sel_src)=0.6 fall=4
meas tran below90 when v(vddint)=0.915 fall=1 from=$&fall90
let late_ns = (below90 - fall90)*1e9

* Count dropper activations (rising dgate) after each falling select, one pass over the
* time points. An edge before the first falling select counts against no window.
let select_high = v(sel_src) gt 0.6
let gate_high = v(xdut.xcore.dgate) gt 0.6
let points = length(time)
let index = 1
let windows = 0
let count = 0
let most = 0
while index < points
  if select_high[index - 1] eq 1
    if select_high[index] eq 0
      let windows = windows + 1
      let count = 0
    end
  end
  if gate_high[index - 1] eq 0
    if gate_high[index] eq 1
      if windows > 0
        let count = count + 1
        if count > most
          let most = count
        end
      end
    end
  end
  let index = index + 1
end

* Six falling edges are expected. Any other number means the stimulus or the probe is
* wrong, so the figure is left out and the row fails.
echo "lowest_v = $&lowest"
echo "late_ns = $&late_ns"
if windows eq 6
  echo "activations = $&most"
else
  echo "Error: select_pulses found $&windows falling edges instead of 6"
end
.endc

.end

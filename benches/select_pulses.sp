select_pulses: SelectHigh pulses of 2 to 400 ns at the 0.9 V level
* ============================================================================
* select_pulses.sp  short SelectHigh pulses against the dropper
* ============================================================================

.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"
.include netlist/ducdrop.spice

* ----------------------------------------------------------------------------
* Supplies, reference and load
* ----------------------------------------------------------------------------

vvin     vin_src    0        {vin}
rvin     vin_src    vin      1
vvdd     vdd_src    0        {vdd}
rvdd     vdd_src    vdd      1
vvref    vref_src   0        0.6
rvref    vref_src   vref     2k
xcload   vddint     0        cap_cmim  w=365u l=365u
iload    vddint     0        0.1m

* ----------------------------------------------------------------------------
* Signals, 1 kOhm and 100 ps edges
* ----------------------------------------------------------------------------

* The 90 ns pulse falls before the 100 ns armed time, so its hop must come late, once the
* timer has run out. The 2 ns pulse must not fire at all.
vsel     sel_src    0        pwl(0 {vdd}  200n {vdd}  200.1n 0
+                                700n 0     700.1n {vdd}  702n {vdd}  702.1n 0
+                                1400n 0    1400.1n {vdd} 1420n {vdd} 1420.1n 0
+                                2100n 0    2100.1n {vdd} 2190n {vdd} 2190.1n 0
+                                2800n 0    2800.1n {vdd} 2900n {vdd} 2900.1n 0
+                                3500n 0    3500.1n {vdd} 3900n {vdd} 3900.1n 0)
rsel     sel_src    selecthigh  1k
vclk     clk_src    0        pulse(0 {vdd} 500n 100p 100p 499.9n 1u)
rclk     clk_src    clk      1k
vrstn    rstn_src   0        pwl(0 0 100n 0 100.1n {vdd})
rrstn    rstn_src   resetn   1k
vstart   start_src  0        0
rstart   start_src  searchstart  1k

* output trim 10000, fused dropper code 1000
vtrim4   trim4_src  0        {vdd}
rtrim4   trim4_src  trim4    1k
vtrim3   trim3_src  0        0
rtrim3   trim3_src  trim3    1k
vtrim2   trim2_src  0        0
rtrim2   trim2_src  trim2    1k
vtrim1   trim1_src  0        0
rtrim1   trim1_src  trim1    1k
vtrim0   trim0_src  0        0
rtrim0   trim0_src  trim0    1k
vfuse3   fuse3_src  0        {vdd}
rfuse3   fuse3_src  fuse3    1k
vfuse2   fuse2_src  0        0
rfuse2   fuse2_src  fuse2    1k
vfuse1   fuse1_src  0        0
rfuse1   fuse1_src  fuse1    1k
vfuse0   fuse0_src  0        0
rfuse0   fuse0_src  fuse0    1k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xdut vin vdd 0 vddint vref clk resetn selecthigh trim4 trim3 trim2 trim1 trim0
+ searchstart fuse3 fuse2 fuse1 fuse0 dropcode3 dropcode2 dropcode1 dropcode0 done ducdrop

.option method=gear reltol=1e-4
.tran 1n 4400n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
save v(vddint) v(sel_src) v(xdut.xcore.dgate)
run

meas tran lowest_v min v(vddint)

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
echo "lowest_v = $&lowest_v"
echo "late_ns = $&late_ns"
if windows eq 6
  echo "activations = $&most"
else
  echo "select_pulses: found $&windows falling edges instead of 6, activations not printed"
end
.endc

.end

ducdrop raise safety bench: Arm falls midway through a raise
* ============================================================================
* raise_safety.sp  highest VDDINT when Arm falls during a raise
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

* Arm is forced below through 10 Ohm, against the 1 kOhm of the Arm source in pins.spice.
.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
.include benches/nodeset.spice

* Three raises at the fused codes, each cut by Arm falling 4, 5 and 6 ns after the
* SelectHigh rise: the filter passes the rise after about 3.5 ns and the raise then
* lasts a few ns. Arm returns before each down-hop.
vsel     sel_s  0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0
+                    8u 0 8.0001u {vdd} 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd})
rsel     sel_s  selecthigh 1k
varmcut  cut_s  0 pwl(0 {vdd} 4.004u {vdd} 4.0041u 0 5u 0 5.0001u {vdd} 8.005u {vdd} 8.0051u 0
+                    9u 0 9.0001u {vdd} 12.006u {vdd} 12.0061u 0)
rarmcut  cut_s  arm 10
rstart   0 searchstart 1k

.control
save v(vddint) v(arm)
tran 10n 13u
meas tran peak_v max v(vddint) from=3.9u to=13u
meas tran arm_low_v min v(arm) from=12.01u to=13u
if arm_low_v > 0.1
  echo "raise_safety: Arm did not fall"
end
.endc

.end

* ============================================================================
* pins.spice  trim, fused code, output loads and the macro
* ============================================================================

* The deck defines arm, tr4..tr0, fu3..fu0 and fr3..fr0 (0 or 1) and loads vddint.

* ammeter between the pin and the load
vout  vddint_pin vddint 0

* Arm, trim word and fused codes
varm  arm_s 0 {arm*vdd}
rarm  arm_s arm 1k
vt4   t4_s 0 {tr4*vdd}
rt4   t4_s trim4 1k
vt3   t3_s 0 {tr3*vdd}
rt3   t3_s trim3 1k
vt2   t2_s 0 {tr2*vdd}
rt2   t2_s trim2 1k
vt1   t1_s 0 {tr1*vdd}
rt1   t1_s trim1 1k
vt0   t0_s 0 {tr0*vdd}
rt0   t0_s trim0 1k
vf3   f3_s 0 {fu3*vdd}
rf3   f3_s fuse3 1k
vf2   f2_s 0 {fu2*vdd}
rf2   f2_s fuse2 1k
vf1   f1_s 0 {fu1*vdd}
rf1   f1_s fuse1 1k
vf0   f0_s 0 {fu0*vdd}
rf0   f0_s fuse0 1k
vr3   r3_s 0 {fr3*vdd}
rr3   r3_s fuser3 1k
vr2   r2_s 0 {fr2*vdd}
rr2   r2_s fuser2 1k
vr1   r1_s 0 {fr1*vdd}
rr1   r1_s fuser1 1k
vr0   r0_s 0 {fr0*vdd}
rr0   r0_s fuser0 1k

* output loads
cd3   dropcode3 0 5f
cd2   dropcode2 0 5f
cd1   dropcode1 0 5f
cd0   dropcode0 0 5f
cr3   raisecode3 0 5f
cr2   raisecode2 0 5f
cr1   raisecode1 0 5f
cr0   raisecode0 0 5f
cdone done 0 5f

xdut vin vdd 0 vddint_pin vref clk resetn selecthigh arm trim4 trim3 trim2 trim1 trim0
+ searchstart fuse3 fuse2 fuse1 fuse0 fuser3 fuser2 fuser1 fuser0
+ dropcode3 dropcode2 dropcode1 dropcode0 raisecode3 raisecode2 raisecode1 raisecode0 done ducdrop

* ============================================================================
* ducdrop_core.spice  analog core, regulator, quick dropper and raiser
* ============================================================================

* The leaf blocks come from the cells of the sign-off configuration.
.include netlist/ldo.spice

.subckt ducdrop_core vin vdd vss vddint vref selecthigh enable trim4 trim3 trim2 trim1 trim0
+ search_select search_own code_in3 code_in2 code_in1 code_in0 rcode_in3 rcode_in2 rcode_in1 rcode_in0
+ flag_low flag_high

* regulator
xldo vin vdd vss vddint vref level dgate trim4 trim3 trim2 trim1 trim0 tap_low tap_high tap_low12
+ tap_high12 tap_ov ithr iraise iov nbias good ldo

* hop control
xhop vdd vss selecthigh search_select search_own above code_in3 code_in2 code_in1 code_in0
+ level darm drive strobe preset code3 code2 code1 code0
+ enable rabove over rcode_in3 rcode_in2 rcode_in1 rcode_in0 rarm rdrive ren sarm rcode3 rcode2 rcode1 rcode0
+ hop_ctrl

* threshold path
* The string stays biased at both levels. Cutting its 58 to 77 uA at each hop is a
* load step that the 0.1 mA loop turns into a 50 mV surge above the landing.
xstring vddint vss thr code3 code2 code1 code0 vdd thr_string
xcomp vdd vss thr vref darm ithr above thr_comp

* dropper
* The driver runs from VDDINT, so the dropper's gate follows VDDINT down the hop and its
* current at the threshold, which sets the over-travel, is the same at any VDD.
xdriver vddint vss drive dgate drop_driver
xdropper vddint dgate vss dropper

* raise path
* The raise string is biased whenever Arm is high, so that it is no load step at a hop.
xrstring vddint vss rthr rcode3 rcode2 rcode1 rcode0 sarm raise_string
xrcomp vdd vss rthr vref rarm iraise rabove raise_comp
xov vdd vss tap_ov vref ren iov over ov_stop

* raiser
xrdriver vin vdd vss sarm rdrive good nbias rgate raise_driver
xraiser vin vddint rgate raiser

* flags
xus vdd vss tap_low tap_high tap_low12 tap_high12 vref strobe preset level flag_low flag_high us_comp

.ends ducdrop_core

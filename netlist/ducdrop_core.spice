* ============================================================================
* ducdrop_core.spice  analog core, regulator and quick dropper
* ============================================================================

* The leaf blocks come from the cells of the sign-off configuration.
.include netlist/ldo.spice

.subckt ducdrop_core vin vdd vss vddint vref selecthigh trim4 trim3 trim2 trim1 trim0
+ search_select search_own code_in3 code_in2 code_in1 code_in0 flag_low flag_high

* regulator
xldo vin vdd vss vddint vref level dgate trim4 trim3 trim2 trim1 trim0 tap_low tap_high ithr ldo

* hop control
xhop vdd vss selecthigh search_select search_own above code_in3 code_in2 code_in1 code_in0
+ level arm drive strobe preset code3 code2 code1 code0 hop_ctrl

* threshold path
* The string stays biased at both levels. Cutting its 58 to 77 uA at each hop is a
* load step that the 0.1 mA loop turns into a 50 mV surge above the landing.
xstring vddint vss thr code3 code2 code1 code0 vdd thr_string
xcomp vdd vss thr vref arm ithr above thr_comp

* dropper
xdriver vdd vss drive dgate drop_driver
xdropper vddint dgate vss dropper

* undershoot flags
xus vdd vss tap_low tap_high vref strobe preset flag_low flag_high us_comp

.ends ducdrop_core

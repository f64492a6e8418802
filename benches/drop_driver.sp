drop_driver bench: delay into the dropper gate, both edges
* ============================================================================
* drop_driver.sp  driver delay from in to out at VDD/2
* ============================================================================

* Only the driver is drawn in this configuration, so the dropper load is its schematic.
* Its own gate wiring (about 12 fF, extracted) is in the macro benches, not here.
.include cells/dropper.spice

* supply
vvdd   vdd_s 0 {vdd}
rvdd   vdd_s vdd 1

* input, 1 kOhm and 100 ps edges
vin    in_s 0 pulse(0 {vdd} 1n 100p 100p 2n 6n)
rin    in_s in 1k

* driver into the dropper, drain at the 1.2 V level
xdut   vdd 0 in out drop_driver
xload  vddint out 0 dropper
vlevel vddint 0 1.2

.save v(in) v(out)
.tran 2p 5n

.meas tran t_in_rise   when v(in)='vdd/2'  rise=1
.meas tran t_out_rise  when v(out)='vdd/2' rise=1
.meas tran t_in_fall   when v(in)='vdd/2'  fall=1
.meas tran t_out_fall  when v(out)='vdd/2' fall=1
.meas tran delay_rise_ns param='(t_out_rise - t_in_rise)*1e9'
.meas tran delay_fall_ns param='(t_out_fall - t_in_fall)*1e9'
.meas tran delay_ns      param='max(delay_rise_ns, delay_fall_ns)'

.end

dropper bench: drain current at 0.9 V and 1.2 V with the gate at VDD
* ============================================================================
* dropper.sp  dropper on-current at both VDDINT levels
* ============================================================================

* gate drive, 1 kOhm and 100 ps edges
vgate  gate_s 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
rlow   gate_s gate_low  1k
rhigh  gate_s gate_high 1k

* drains held at the two levels
vlow   vddint_low  0 0.9
vhigh  vddint_high 0 1.2

xlow   vddint_low  gate_low  0 dropper
xhigh  vddint_high gate_high 0 dropper

.save i(vlow) i(vhigh) v(gate_low)
.tran 5p 6n

.meas tran gate_v   find v(gate_low) at=5n
.meas tran low_a    find i(vlow)     at=5n
.meas tran high_a   find i(vhigh)    at=5n
.meas tran current_ma      param='-low_a*1e3'
.meas tran current_high_ma param='-high_a*1e3'

.end

* ============================================================================
* stimulus.spice  supplies, load and static pins around the macro
* ============================================================================

* The deck defines iload, acvin, tr4..tr0 and fu3..fu0 (0 or 1) and drives selecthigh and searchstart.

* supplies and reference
vvin  vin_s  0 dc {vin} ac {acvin}
rvin  vin_s  vin 1
vvdd  vdd_s  0 {vdd}
rvdd  vdd_s  vdd 1
vvref vref_s 0 0.6
rvref vref_s vref 2k

* load
xcl   vddint 0 cap_cmim w=365.1u l=365.1u
iload vddint 0 {iload}

* clock and reset
vclk  clk_s 0 pulse(0 {vdd} 0.5u 100p 100p 0.4999u 1u)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 0.3u 0 0.3001u {vdd})
rrst  rst_s resetn 1k

.include benches/pins.spice

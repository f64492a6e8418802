ducdrop start-up bench: VDD first, VIN first, VDD dropout, 2 mA
* ============================================================================
* startup.sp  three supply sequences in one transient
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

* The co-simulated logic keeps its state from one transient to the next, so the
* three sequences run in one transient with both supplies off between them.
* VDD first: VDD 0 to 5 us, VIN 5 to 10 us. Power down at 30 us.
* VIN first: VIN 35 to 40 us, VDD 60 to 65 us. VDD dropout, 1 us edges, from 85 to 96 us.
vvin  vin_s 0 pwl(0 0 5u 0 10u {vin} 30u {vin} 31u 0 35u 0 40u {vin})
rvin  vin_s vin 1
vvdd  vdd_s 0 pwl(0 0 5u {vdd} 30u {vdd} 31u 0 60u 0 65u {vdd} 85u {vdd} 86u 0 95u 0 96u {vdd})
rvdd  vdd_s vdd 1
vvref vref_s 0 0.6
rvref vref_s vref 2k

* 2 mA at 1.2 V; a resistor, because a current sink would drive the unpowered output negative
rload vddint 0 600
xcl   vddint 0 cap_cmim w=365.1u l=365.1u

* reset held through each power-up
vclk  clk_s 0 pulse(0 {vdd} 0.5u 100p 100p 0.4999u 1u)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 12u 0 12.001u {vdd} 30u {vdd} 30.001u 0 67u 0 67.001u {vdd})
rrst  rst_s resetn 1k
vhigh high_s 0 {vdd}
rsel  high_s selecthigh 1k
rstart 0 searchstart 1k

* trim 10000, fused code 1000
.param tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/pins.spice

* raise driver's reference, first guess
.include benches/reference_guess.spice

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(vin) v(vdd) v(xdut.xcore.xldo.gate) v(xdut.xcore.xldo.amp) v(xdut.xcore.xldo.xbuffer.drain)
+ i(vvref)
tran 50n 110u
wrdata startup.dat v(vddint) v(vin) v(vdd) v(xdut.xcore.xldo.gate) v(xdut.xcore.xldo.amp)
+ v(xdut.xcore.xldo.xbuffer.drain) i(vvref)
.endc

.end

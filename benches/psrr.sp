ducdrop supply rejection bench: VIN ripple at 1 MHz, 2 mA
* ============================================================================
* psrr.sp  VIN to VDDINT rejection at the 1.2 V level
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=2m acvin=1 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
* No first guess from benches/nodeset.spice: this operating point is at 2 mA, and from the
* 0.1 mA guess every fallback of ngspice failed at slow_cold.

vsel   sel_s 0 {vdd}
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.save v(vddint)
.ac dec 20 10k 100meg

.meas ac gain_db find vdb(vddint) at=1meg
.meas ac psrr_db param='-gain_db'

.end

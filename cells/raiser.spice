* ============================================================================
* raiser.spice  quick raiser pass device from VIN to VDDINT
* ============================================================================

.subckt raiser vin vddint gate

xmraise  vddint gate  vin  vin  sg13_hv_pmos  w=2800u  l=0.45u  ng=280  $ 8 uA/um at typical, VSD pull about 3 %

.ends raiser

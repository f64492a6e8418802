* ============================================================================
* drop_driver.spice  tapered inverter pair for the dropper gate
* ============================================================================

.subckt drop_driver vdd vss in out

* first stage
xn1  mid  in   vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2   $ taper of 4 from the hop_ctrl gate
xp1  mid  in   vdd  vdd  sg13_lv_pmos  w=6u   l=0.13u  ng=4   $ twice the NMOS for equal edges

* output stage
xn2  out  mid  vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=8   $ pulls 120 fF of dropper gate down in 30 ps
xp2  out  mid  vdd  vdd  sg13_lv_pmos  w=24u  l=0.13u  ng=16  $ twice the NMOS for equal edges

.ends drop_driver

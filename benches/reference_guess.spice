* ============================================================================
* reference_guess.spice  first guess of the raise driver's reference alone
* ============================================================================

* Taken by the decks that do not include benches/nodeset.spice: start-up, which starts
* unpowered, and op_point, whose solution becomes that file.

* raise driver's reference, first guess
* With Newton's method from 0 V, the system bench's operating point failed at slow_cold and in
* one mismatch sample, every fallback included, with the nodes left at NaN. The typical
* solution of the reference loop is given as a first guess only, and ngspice releases it
* before the final iterations.
.nodeset v(xdut.xcore.xrdriver.pmir)=0.76347 v(xdut.xcore.xrdriver.refs)=0.00404
+        v(xdut.xcore.xrdriver.vbn)=0.50469  v(xdut.xcore.xrdriver.vbs)=0.31259
+        v(xdut.xcore.xrdriver.vtd)=0.31922  v(xdut.xcore.xrdriver.vtg)=0.34816
+        v(xdut.xcore.xrdriver.vtp)=0.64527

* ============================================================================
* search_logic.spice  search logic co-simulated through d_cosim
* ============================================================================

.subckt search_logic vdd vss clk resetn searchstart flag_low flag_high fuse3 fuse2 fuse1 fuse0
+ fuser3 fuser2 fuser1 fuser0 select own code3 code2 code1 code0 rcode3 rcode2 rcode1 rcode0 done

* ============================================================================
* Input bridges
* ============================================================================

* Levels between in_low and in_high read as unknown, which the Verilator
* library ignores, so the band acts as a small input hysteresis.
ainput [%vd(clk vss) %vd(resetn vss) %vd(searchstart vss) %vd(flag_low vss) %vd(flag_high vss)
+       %vd(fuse3 vss) %vd(fuse2 vss) %vd(fuse1 vss) %vd(fuse0 vss)
+       %vd(fuser3 vss) %vd(fuser2 vss) %vd(fuser1 vss) %vd(fuser0 vss)]
+      [clk_d resetn_d searchstart_d flag_low_d flag_high_d fuse3_d fuse2_d fuse1_d fuse0_d
+       fuser3_d fuser2_d fuser1_d fuser0_d]
+      search_input
.model search_input adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* ============================================================================
* Search
* ============================================================================

* search_cosim is defined by the deck, because only decks get the path of the
* library filled in.
acore [clk_d resetn_d searchstart_d flag_low_d flag_high_d fuse3_d fuse2_d fuse1_d fuse0_d
+      fuser3_d fuser2_d fuser1_d fuser0_d]
+     [select_d own_d code3_d code2_d code1_d code0_d rcode3_d rcode2_d rcode1_d rcode0_d done_d]
+     search_cosim

* ============================================================================
* Output bridges
* ============================================================================

aoutput [select_d own_d code3_d code2_d code1_d code0_d rcode3_d rcode2_d rcode1_d rcode0_d done_d]
+       [%vd(select vss) %vd(own vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+        %vd(rcode3 vss) %vd(rcode2 vss) %vd(rcode1 vss) %vd(rcode0 vss) %vd(done vss)]
+       search_output
.model search_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

.ends search_logic

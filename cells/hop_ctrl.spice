* ============================================================================
* hop_ctrl.spice  select filter, dropper and raiser latches, timers, strobes
* ============================================================================

.subckt hop_ctrl vdd vss selecthigh search_select search_own above code_in3 code_in2 code_in1 code_in0
+ level arm drive strobe preset code3 code2 code1 code0
+ enable rabove over rcode_in3 rcode_in2 rcode_in1 rcode_in0 rarm rdrive ren sarm rcode3 rcode2 rcode1 rcode0

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

xnshb        shb      selecthigh vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpshb        shb      selecthigh vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnsselb      sselb    search_select vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpsselb      sselb    search_select vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnownb       ownb     search_own vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpownb       ownb     search_own vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnown        own      ownb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpown        own      ownb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* above is on the hop's critical path
xnaboveb     aboveb   above    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drive NOR
xpaboveb     aboveb   above    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ twice the NMOS

xncb3        codeb3   code_in3 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb3        codeb3   code_in3 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc3         code3    codeb3   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc3         code3    codeb3   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb2        codeb2   code_in2 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb2        codeb2   code_in2 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc2         code2    codeb2   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc2         code2    codeb2   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb1        codeb1   code_in1 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb1        codeb1   code_in1 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc1         code1    codeb1   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc1         code1    codeb1   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb0        codeb0   code_in0 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb0        codeb0   code_in0 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc0         code0    codeb0   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc0         code0    codeb0   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* raise comparator output, on the raiser's critical path
xnraboveb    raboveb  rabove   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ as the dropper's comparator load
xpraboveb    raboveb  rabove   vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ twice the NMOS
xnraboveq    raboveq  raboveb  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the raise drive NOR
xpraboveq    raboveq  raboveb  vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ twice the NMOS
xnoverb      overb    over     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the reset NOR
xpoverb      overb    over     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xnoverq      overq    overb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the reset NOR
xpoverq      overq    overb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* Arm pin
xnenb        enb      enable   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ two NOR inputs
xpenb        enb      enable   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xnsarm       sarm     enb      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ raise string arm switch
xpsarm       sarm     enb      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

xnrcb3       rcodeb3  rcode_in3 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprcb3       rcodeb3  rcode_in3 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrc3        rcode3   rcodeb3  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in raise_string
xprc3        rcode3   rcodeb3  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xnrcb2       rcodeb2  rcode_in2 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprcb2       rcodeb2  rcode_in2 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrc2        rcode2   rcodeb2  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in raise_string
xprc2        rcode2   rcodeb2  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xnrcb1       rcodeb1  rcode_in1 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprcb1       rcodeb1  rcode_in1 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrc1        rcode1   rcodeb1  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in raise_string
xprc1        rcode1   rcodeb1  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xnrcb0       rcodeb0  rcode_in0 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprcb0       rcodeb0  rcode_in0 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrc0        rcode0   rcodeb0  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in raise_string
xprc0        rcode0   rcodeb0  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* Select mux and filter
* ----------------------------------------------------------------------------

xnmuxa1      sel      own      mux_na   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxa2      mux_na   sselb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxb1      sel      ownb     mux_nb   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxb2      mux_nb   shb      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxa1      mux_p    own      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxa2      mux_p    sselb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxb1      sel      ownb     mux_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxb2      sel      shb      mux_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xnselb       selb     sel      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpselb       selb     sel      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* Every block below sees the select through a filter that delays each edge by about
* 3.5 ns and drops a pulse of either polarity that is shorter, so a glitch moves
* neither the level nor the dropper nor the raiser. A rise is counted by g_c, a fall
* by f_c, and the latch keeps the last edge that lasted.
xpdlyg       dlyg_r   selb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyg       dlyg_r   g_c      vss      rppd      w=0.5u  l=40u      $ 20.5 kOhm with 0.25 pF, 3.5 ns
xcdlyg       g_c      vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xndlyg       g_c      selb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xngs         gb       g_c      vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpgs         gb       g_c      vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xngd         gd       gb       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpgd         gd       gb       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

xpdlyf       dlyf_r   sel      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyf       dlyf_r   f_c      vss      rppd      w=0.5u  l=40u      $ 20.5 kOhm with 0.25 pF, 3.5 ns
xcdlyf       f_c      vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xndlyf       f_c      sel      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnfs         fb       f_c      vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpfs         fb       f_c      vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnfd         fd       fb       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpfd         fd       fb       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* NOR latch, set by a lasting rise and reset by a lasting fall
xnsfa        self     fd       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnsfb        self     selfb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpsfa        sf_p     fd       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpsfb        self     selfb    sf_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xnsfc        selfb    gd       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnsfd        selfb    self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpsfc        sfb_p    gd       vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpsfd        selfb    self     sfb_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter

* ----------------------------------------------------------------------------
* Level
* ----------------------------------------------------------------------------

* A fall that comes before the armed timer runs out holds the level at 1.2 V until
* the dropper is fired, so that the loop does not turn the pass off while VDDINT
* waits above the band.
* request, set by a filtered rise and kept only while the hold is
xnreqa1      reqb     req      req_n    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnreqa2      req_n    hold     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnreqb       reqb     self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpreqa1      req_p    req      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpreqa2      req_p    hold     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpreqb       reqb     self     req_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a PMOS
xnreq        req      reqb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpreq        req      reqb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* level = filtered select, or a request still waiting for the timer
xnwaita      waitb    req      wait_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnwaitb      wait_s   t100b    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpwaita      waitb    req      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpwaitb      waitb    t100b    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnlevela     level    selfb    level_s  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives the divider level shifters
xnlevelb     level_s  waitb    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives the divider level shifters
xplevela     level    selfb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair
xplevelb     level    waitb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair


* ----------------------------------------------------------------------------
* Dropper arm hold
* ----------------------------------------------------------------------------

* hold is set by a high select and cleared once a falling edge has been served, so an early
* falling edge keeps the comparator armed until the 100 ns timer runs out.
xnholda1     holdb    hold     hold_n   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnholda2     hold_n   clrb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnholdb      holdb    self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpholda1     hold_p   hold     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpholda2     hold_p   clrb     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpholdb      holdb    self     hold_p   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a PMOS
xnhold       hold     holdb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphold       hold     holdb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
* arm = hold AND the Arm pin
xnarma       arm      holdb    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ arm switch and comparator bias gates
xnarmb       arm      enb      vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ as xnarma
xparma       arm_p    holdb    vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS
xparmb       arm      enb      arm_p    vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS

* 100 ns armed timer, 125 ns at typical so that the fast corner stays above 100 ns
xpdlyt100    dlyt100_r holdb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyt100    dlyt100_r t100     vss      rppd      w=0.5u  l=278u     $ 145 kOhm with 1.5 pF, 127 ns
xcdlyt100    t100     vss               cap_cmim  w=31.6u  l=31.6u  $ with the rppd above
xndlyt100    t100     holdb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnt100s      t100b    t100     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpt100s      t100b    t100     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp

* armed comes about 8 ns after the timer. A fall that waited for the timer is then
* served after the level has dropped, so the hop window is open and the pass gate has
* left the up-hop drive before the dropper fires. With 2 ns, VDDINT rose 10 mV after
* such a landing at fast_hot.
xpdlyad      dlyad_r  t100b    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyad      dlyad_r  ad_c     vss      rppd      w=0.5u  l=78u      $ 40 kOhm with 0.25 pF, 8 ns
xcdlyad      ad_c     vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xndlyad      ad_c     t100b    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnads        adb      ad_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpads        adb      ad_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnad         armed    adb      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpad         armed    adb      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS


* ----------------------------------------------------------------------------
* Dropper latch
* ----------------------------------------------------------------------------

* set once per falling edge, after the timer, before the fired flag and never while the raiser runs
xnseta       setb     armed    set_s1   vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnsetb       set_s1   selfb    set_s2   vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnsetc       set_s2   firedb   set_s3   vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnsetd       set_s3   rlatchb  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xpseta       setb     armed    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsetb       setb     selfb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsetc       setb     firedb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsetd       setb     rlatchb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnset        set      setb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpset        set      setb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* Reset wins: comparator below, timeout or a high select. The select term also gives the
* latch and its timeout loop a single operating point, which they lack without it.
xnrsta       rstb     aboveb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrstb       rstb     tmo      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrstc       rstb     self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xprsta       rst_s1   aboveb   vdd      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xprstb       rst_s2   tmo      rst_s1   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xprstc       rstb     self     rst_s2   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xnlatcha1    latchb   set      latch_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnlatcha2    latchb   latch    latch_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnlatchb     latch_n  rstb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xplatcha1    latch_p  set      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xplatcha2    latchb   latch    latch_p  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xplatchb     latchb   rstb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnlatch      latch    latchb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xplatch      latch    latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* drive = latch AND above
xndrivea     drive    latchb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drop_driver input, 20 fF
xndriveb     drive    aboveb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drop_driver input, 20 fF
xpdrivea     drive_s  latchb   vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS
xpdriveb     drive    aboveb   drive_s  vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS

* fired flag, cleared by a high select
xnfireda1    firedb   latch    fired_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnfireda2    firedb   fired    fired_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnfiredb     fired_n  selfb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xpfireda1    fired_p  latch    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpfireda2    firedb   fired    fired_p  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpfiredb     firedb   selfb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnfired      fired    firedb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpfired      fired    firedb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* 8 ns timeout
xpdlytmo     dlytmo_r latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlytmo     dlytmo_r tmo_c    vss      rppd      w=0.5u  l=42u      $ 22 kOhm with 0.5 pF, 8 ns
xcdlytmo     tmo_c    vss               cap_cmim  w=18.3u  l=18.3u  $ with the rppd above
xndlytmo     tmo_c    latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xntmos       tmob     tmo_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xptmos       tmob     tmo_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xntmo        tmo      tmob     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xptmo        tmo      tmob     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS


* ----------------------------------------------------------------------------
* Disarm
* ----------------------------------------------------------------------------

* The window is delayed by about 0.7 ns so that the latch has been set before the clear
* is looked at. A window with the latch still low means the comparator was below, and
* the hold is cleared without firing.
xnwina       winb     armed    win_s    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnwinb       win_s    selfb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpwina       winb     armed    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpwinb       winb     selfb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdlywd      dlywd_r  winb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlywd      dlywd_r  wd_c     vss      rppd      w=0.5u  l=39u      $ 20 kOhm with 50 fF
xcdlywd      wd_c     vss               cap_cmim  w=5.77u  l=5.77u  $ with the rppd above
xndlywd      wd_c     winb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnwds        wdb      wd_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpwds        wdb      wd_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnwd         wd       wdb      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpwd         wd       wdb      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnclra       clrb     wd       clr_s    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnclrb       clr_s    latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpclra       clrb     wd       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpclrb       clrb     latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS


* ----------------------------------------------------------------------------
* Raiser arm hold
* ----------------------------------------------------------------------------

* The raiser's mirror of the dropper's hold: set by a low select and cleared once a
* rising edge has been served.
xnrholda1    rholdb   rhold    rhold_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrholda2    rhold_n  rclrb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrholdb     rholdb   selfb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprholda1    rhold_p  rhold    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xprholda2    rhold_p  rclrb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xprholdb     rholdb   selfb    rhold_p  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a PMOS
xnrhold      rhold    rholdb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprhold      rhold    rholdb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
* rarm = hold AND the Arm pin
xnrarma      rarm     rholdb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ arm switch and comparator bias gates
xnrarmb      rarm     enb      vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ as xnrarma
xprarma      rarm_p   rholdb   vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS
xprarmb      rarm     enb      rarm_p   vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS

* 100 ns armed timer, 125 ns at typical so that the fast corner stays above 100 ns
xprdlyt100   rdlyt100_r rholdb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrrdlyt100   rdlyt100_r rt100    vss      rppd      w=0.5u  l=278u     $ 145 kOhm with 1.5 pF, 127 ns
xcrdlyt100   rt100    vss               cap_cmim  w=31.6u  l=31.6u  $ with the rppd above
xnrdlyt100   rt100    rholdb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnrt100s     rt100b   rt100    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xprt100s     rt100b   rt100    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp

* armed about 8 ns after the timer, as for the dropper
xprdlyad     rdlyad_r rt100b   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrrdlyad     rdlyad_r rad_c    vss      rppd      w=0.5u  l=78u      $ 40 kOhm with 0.25 pF, 8 ns
xcrdlyad     rad_c    vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xnrdlyad     rad_c    rt100b   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnrads       radb     rad_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xprads       radb     rad_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnrad        rarmed   radb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprad        rarmed   radb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS


* ----------------------------------------------------------------------------
* Raiser latch
* ----------------------------------------------------------------------------

* set once per rising edge, after the timer, before the fired flag and never while the dropper runs
xnrseta      rsetb    rarmed   rset_s1  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnrsetb      rset_s1  self     rset_s2  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnrsetc      rset_s2  rfiredb  rset_s3  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xnrsetd      rset_s3  latchb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series four, four times the inverter
xprseta      rsetb    rarmed   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprsetb      rsetb    self     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprsetc      rsetb    rfiredb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprsetd      rsetb    latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnrset       rset     rsetb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprset       rset     rsetb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* Reset wins: raise comparator above, over-voltage stop, timeout or a low select.
xnrrsta      rrstb    raboveq  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrrstb      rrstb    rtmo     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrrstc      rrstb    selfb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrrstd      rrstb    overq    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xprrsta      rrst_s1  raboveq  vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series four, four times the inverter
xprrstb      rrst_s2  rtmo     rrst_s1  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series four, four times the inverter
xprrstc      rrst_s3  selfb    rrst_s2  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series four, four times the inverter
xprrstd      rrstb    overq    rrst_s3  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series four, four times the inverter
xnrlatcha1   rlatchb  rset     rlatch_n vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnrlatcha2   rlatchb  rlatch   rlatch_n vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnrlatchb    rlatch_n rrstb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xprlatcha1   rlatch_p rset     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xprlatcha2   rlatchb  rlatch   rlatch_p vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xprlatchb    rlatchb  rrstb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrlatch     rlatch   rlatchb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprlatch     rlatch   rlatchb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* rdrive = latch AND NOT above
xnrdrivea    rdrive   rlatchb  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the raise_driver input
xnrdriveb    rdrive   raboveq  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the raise_driver input
xprdrivea    rdrive_s rlatchb  vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS
xprdriveb    rdrive   raboveq  rdrive_s vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS

* over-voltage stop enable
xnren        ren      rlatchb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ ov_stop bias switch and arm buffer
xpren        ren      rlatchb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* fired flag, cleared by a low select
xnrfireda1   rfiredb  rlatch   rfired_n vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnrfireda2   rfiredb  rfired   rfired_n vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnrfiredb    rfired_n self     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xprfireda1   rfired_p rlatch   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xprfireda2   rfiredb  rfired   rfired_p vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xprfiredb    rfiredb  self     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrfired     rfired   rfiredb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprfired     rfired   rfiredb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* 6 ns timeout, a backstop behind raise_comp and the over-voltage stop
xprdlytmo    rdlytmo_r rlatchb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrrdlytmo    rdlytmo_r rtmo_c   vss      rppd      w=0.5u  l=31.5u    $ 16.4 kOhm with 0.5 pF, 6 ns
xcrdlytmo    rtmo_c   vss               cap_cmim  w=18.3u  l=18.3u  $ with the rppd above
xnrdlytmo    rtmo_c   rlatchb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnrtmos      rtmob    rtmo_c   vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xprtmos      rtmob    rtmo_c   vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnrtmo       rtmo     rtmob    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprtmo       rtmo     rtmob    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS


* ----------------------------------------------------------------------------
* Raiser disarm
* ----------------------------------------------------------------------------

* as for the dropper, with the select inverted
xnrwina      rwinb    rarmed   rwin_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrwinb      rwin_s   self     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xprwina      rwinb    rarmed   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprwinb      rwinb    self     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprdlywd     rdlywd_r rwinb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrrdlywd     rdlywd_r rwd_c    vss      rppd      w=0.5u  l=39u      $ 20 kOhm with 50 fF
xcrdlywd     rwd_c    vss               cap_cmim  w=5.77u  l=5.77u  $ with the rppd above
xnrdlywd     rwd_c    rwinb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnrwds       rwdb     rwd_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xprwds       rwdb     rwd_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnrwd        rwd      rwdb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xprwd        rwd      rwdb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnrclra      rclrb    rwd      rclr_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrclrb      rclr_s   rlatchb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xprclra      rclrb    rwd      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprclrb      rclrb    rlatchb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS


* ----------------------------------------------------------------------------
* Strobe and preset
* ----------------------------------------------------------------------------

* strobe from 3 to 6 ns after the dropper has been released
xndonea      doneb    fired    done_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xndoneb      done_s   latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpdonea      doneb    fired    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdoneb      doneb    latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdlys3      dlys3_r  doneb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlys3      dlys3_r  s3_c     vss      rppd      w=0.5u  l=30.5u    $ 15.7 kOhm with 0.2 pF, 3 ns
xcdlys3      s3_c     vss               cap_cmim  w=11.55u l=11.55u $ with the rppd above
xndlys3      s3_c     doneb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xpdlys6      dlys6_r  doneb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlys6      dlys6_r  s6_c     vss      rppd      w=0.5u  l=38u      $ 19.5 kOhm with 0.4 pF, 6 ns
xcdlys6      s6_c     vss               cap_cmim  w=16.33u l=16.33u $ with the rppd above
xndlys6      s6_c     doneb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xns3s        s3b      s3_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xps3s        s3b      s3_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xns3         s3       s3b      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xps3         s3       s3b      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xns6s        s6b      s6_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xps6s        s6b      s6_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnstrobea    strobeb  s3       strobe_s vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnstrobeb    strobe_s s6b      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpstrobea    strobeb  s3       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpstrobeb    strobeb  s6b      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS

* Strobe from 30 to 33 ns after the raiser has been released. The regulator's hop
* window holds the pass gate for about 27 ns after a rise, so the flags read where
* the regulator leaves VDDINT and not only the raiser's landing.
xnrdonea     rdoneb   rfired   rdone_s  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrdoneb     rdone_s  rlatchb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xprdonea     rdoneb   rfired   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprdoneb     rdoneb   rlatchb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdlyr30     dlyr30_r rdoneb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyr30     dlyr30_r r30_c    vss      rppd      w=0.5u  l=170u     $ 87 kOhm with 0.5 pF, 30 ns
xcdlyr30     r30_c    vss               cap_cmim  w=18.3u  l=18.3u  $ with the rppd above
xndlyr30     r30_c    rdoneb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xpdlyr33     dlyr33_r rdoneb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyr33     dlyr33_r r33_c    vss      rppd      w=0.5u  l=190u     $ 97 kOhm with 0.5 pF, 33 ns
xcdlyr33     r33_c    vss               cap_cmim  w=18.3u  l=18.3u  $ with the rppd above
xndlyr33     r33_c    rdoneb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnr30s       r30b     r30_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpr30s       r30b     r30_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnr30        r30      r30b     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpr30        r30      r30b     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnr33s       r33b     r33_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpr33s       r33b     r33_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnrstra      rstrobeb r30      rstr_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnrstrb      rstr_s   r33b     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xprstra      rstrobeb r30      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xprstrb      rstrobeb r33b     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS

* strobe = either strobe
xnstrobea1   strobe   strobeb  str_n    vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives both StrongARM clock buffers
xnstrobea2   str_n    rstrobeb vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives both StrongARM clock buffers
xpstrobea1   strobe   strobeb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair
xpstrobea2   strobe   rstrobeb vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair

* preset for 2 ns after each edge of the filtered select
xpdlypre     dlypre_r self     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlypre     dlypre_r pre_c    vss      rppd      w=0.5u  l=41u      $ 21 kOhm with 0.15 pF, 2 ns
xcdlypre     pre_c    vss               cap_cmim  w=10u    l=10u    $ with the rppd above
xndlypre     pre_c    self     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnpres       preb     pre_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xppres       preb     pre_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnpre        pre      preb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xppre        pre      preb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xpdlyprr     dlyprr_r selfb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyprr     dlyprr_r prr_c    vss      rppd      w=0.5u  l=41u      $ 21 kOhm with 0.15 pF, 2 ns
xcdlyprr     prr_c    vss               cap_cmim  w=10u    l=10u    $ with the rppd above
xndlyprr     prr_c    selfb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnprrs       prrb     prr_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpprrs       prrb     prr_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnprr        prr      prrb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpprr        prr      prrb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* falling-edge preset = NOR(select, pre), rising-edge preset = NOR(selectb, prr)
xnpfa        pfall    self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnpfb        pfall    pre      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xppfa        pf_p     self     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xppfb        pfall    pre      pf_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xnpra        prise    selfb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnprb        prise    prr      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xppra        pr_p     selfb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpprb        prise    prr      pr_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xnpsb1       presetb  pfall    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ as the inverter NMOS
xnpsb2       presetb  prise    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ as the inverter NMOS
xppsb1       psb_p    pfall    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series pair, twice the inverter
xppsb2       presetb  prise    psb_p    vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series pair, twice the inverter
xnpreset     preset   presetb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the us_comp preset buffer
xppreset     preset   presetb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

.ends hop_ctrl

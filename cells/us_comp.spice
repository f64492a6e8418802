* ============================================================================
* us_comp.spice  StrongARM undershoot and overshoot flags
* ============================================================================

.subckt us_comp vdd vss tap_low tap_high vref strobe preset flag_low flag_high

* VREF filters
* Each StrongARM draws its channel charge from both inputs at the strobe. Each gets its
* own filtered copy of VREF with about the capacitance of a tap, so that the kick is
* common mode and stays off the shared VREF.
xrreflo    vref     vreflo    vss      rppd      w=0.5u  l=77.8u  $ 40 kOhm, no DC current
xcreflo    vreflo    vss               cap_cmim  w=57.7u l=57.7u  $ 5 pF, as a tap of the divider
xrrefhi    vref     vrefhi    vss      rppd      w=0.5u  l=77.8u  $ 40 kOhm, no DC current
xcrefhi    vrefhi    vss               cap_cmim  w=57.7u l=57.7u  $ 5 pF, as a tap of the divider

* clock and preset buffers
xnstb1      strobeb  strobe    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xpstb1      strobeb  strobe    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS
xnstb2      clk      strobeb   vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ two tails and eight reset gates
xpstb2      clk      strobeb   vdd      vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ twice the NMOS
xnpre1      presetb  preset    vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xppre1      presetb  preset    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS
xnpre2      pre      presetb   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xppre2      pre      presetb   vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* ----------------------------------------------------------------------------
* flag_low, set when tap_low below vref
* ----------------------------------------------------------------------------

* StrongARM
xnlotail    lo_t     clk       vss      vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ fast discharge of the input pair
xnloina     lo_pa    vreflo    lo_t     vss  sg13_lv_nmos  w=20u   l=2u     ng=4  $ 40 um2 for 3 mV offset at 3 sigma
xnloinb     lo_pb    tap_low   lo_t     vss  sg13_lv_nmos  w=20u   l=2u     ng=4  $ matched to the other input
xnlolta     lo_oa    lo_ob     lo_pa    vss  sg13_lv_nmos  w=2u    l=0.25u  ng=1  $ L above minimum for latch offset
xnloltb     lo_ob    lo_oa     lo_pb    vss  sg13_lv_nmos  w=2u    l=0.25u  ng=1  $ matched to lta
xplolta     lo_oa    lo_ob     vdd      vdd  sg13_lv_pmos  w=2u    l=0.25u  ng=1  $ L above minimum for latch offset
xploltb     lo_ob    lo_oa     vdd      vdd  sg13_lv_pmos  w=2u    l=0.25u  ng=1  $ matched to lta
xplorsoa    lo_oa    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xplorsob    lo_ob    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xplorspa    lo_pa    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xplorspb    lo_pb    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnlosa      lo_sa    lo_oa     vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ threshold near 0.35 V
xplosa      lo_sa    lo_oa     vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak pull-up lowers the threshold
xnlosb      lo_sb    lo_ob     vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ threshold near 0.35 V
xplosb      lo_sb    lo_ob     vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnloqa      lo_q     lo_sb     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnloqb      lo_q     lo_qb     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xploqa      lo_qp    lo_sb     vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair
xploqb      lo_q     lo_qb     lo_qp    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair
xnloqba     lo_qb    lo_sa     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnloqbb     lo_qb    pre       vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnloqbc     lo_qb    lo_q      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xploqba     lo_qp1   lo_sa     vdd      vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xploqbb     lo_qp2   pre       lo_qp1   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xploqbc     lo_qb    lo_q      lo_qp2   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xnloout     flag_low lo_qb     vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ drives the search logic input
xploout     flag_low lo_qb     vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice the NMOS

* ----------------------------------------------------------------------------
* flag_high, set when tap_high above vref
* ----------------------------------------------------------------------------

* StrongARM
xnhitail    hi_t     clk       vss      vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ fast discharge of the input pair
xnhiina     hi_pa    tap_high  hi_t     vss  sg13_lv_nmos  w=20u   l=2u     ng=4  $ 40 um2 for 3 mV offset at 3 sigma
xnhiinb     hi_pb    vrefhi    hi_t     vss  sg13_lv_nmos  w=20u   l=2u     ng=4  $ matched to the other input
xnhilta     hi_oa    hi_ob     hi_pa    vss  sg13_lv_nmos  w=2u    l=0.25u  ng=1  $ L above minimum for latch offset
xnhiltb     hi_ob    hi_oa     hi_pb    vss  sg13_lv_nmos  w=2u    l=0.25u  ng=1  $ matched to lta
xphilta     hi_oa    hi_ob     vdd      vdd  sg13_lv_pmos  w=2u    l=0.25u  ng=1  $ L above minimum for latch offset
xphiltb     hi_ob    hi_oa     vdd      vdd  sg13_lv_pmos  w=2u    l=0.25u  ng=1  $ matched to lta
xphirsoa    hi_oa    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xphirsob    hi_ob    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xphirspa    hi_pa    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge
xphirspb    hi_pb    clk       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnhisa      hi_sa    hi_oa     vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ threshold near 0.35 V
xphisa      hi_sa    hi_oa     vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak pull-up lowers the threshold
xnhisb      hi_sb    hi_ob     vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ threshold near 0.35 V
xphisb      hi_sb    hi_ob     vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnhiqa      hi_q     hi_sb     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnhiqb      hi_q     hi_qb     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xphiqa      hi_qp    hi_sb     vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair
xphiqb      hi_q     hi_qb     hi_qp    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair
xnhiqba     hi_qb    hi_sa     vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnhiqbb     hi_qb    pre       vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnhiqbc     hi_qb    hi_q      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xphiqba     hi_qp1   hi_sa     vdd      vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xphiqbb     hi_qp2   pre       hi_qp1   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xphiqbc     hi_qb    hi_q      hi_qp2   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ series three
xnhiout     flag_high hi_qb     vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ drives the search logic input
xphiout     flag_high hi_qb     vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice the NMOS

.ends us_comp

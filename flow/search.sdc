# ============================================================================
# search.sdc  timing constraints of the search logic
# ============================================================================

current_design search

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------------

# The pins get the 100 ps edges of the testbenches. The flags get 200 ps,
# because they cross the macro from the flag latches in us_comp.
set_input_transition 0.1 [get_ports {clk resetn searchstart fuse[*] fuse_raise[*]}]
set_input_transition 0.2 [get_ports {flag_low flag_high}]

# ----------------------------------------------------------------------------
# Asynchronous and static inputs
# ----------------------------------------------------------------------------

# Every input gets a clock, so that check_setup finds each port constrained.
# The false paths below then remove these four.
set_input_delay 0.0 -clock clk [get_ports {resetn searchstart fuse[*] fuse_raise[*]}]

# ResetN reaches only the clears of the reset synchroniser and of the
# SearchStart synchroniser, and its release may come at any time, so it has no
# timing relation to clk. The synchronised reset that clears the other
# registers is timed (recovery and removal).
set_false_path -from [get_ports resetn]

# SearchStart is an outside pin with no relation to clk. It enters a two-flop
# synchroniser followed by an edge detector.
set_false_path -from [get_ports searchstart]

# FuseCode and FuseRaise are fused, so they are held from before ResetN is
# released, and their only paths are the multiplexers to code and raise_code.
set_false_path -from [get_ports {fuse[*] fuse_raise[*]}]

# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

# The flags are launched by the edge that moves select. A down-hop takes 3 to
# 10 ns and its strobe follows 3 to 6 ns after the dropper is released; a
# raise takes a few ns and its strobe follows about 30 to 33 ns after the
# raiser is released. The flags settle within about 50 ns of that edge and
# are captured by the next one. 100 ns is the latest settling time, with margin
# for the select's own output delay below.
set_input_delay -max 100.0 -clock clk [get_ports {flag_low flag_high}]

# The earliest change is the flag preset that follows a select edge. It
# comes at least the select register's clock-to-output after the edge (0.106 ns
# unloaded at the fast corner), with no credit taken for the gates in hop_ctrl
# and us_comp.
set_input_delay -min 0.1 -clock clk [get_ports {flag_low flag_high}]

# Outside a search SelectHigh fires the strobes at any time, but the registers
# take the flags only in the hop and raise states of a search.

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every output must settle within 50 ns of the clock edge. The select has to,
# so that the hop and strobe behind it fit the flags' 100 ns; code and own
# then have a full period to reach the string and the select multiplexer in
# hop_ctrl before the next select edge, and raise_code has the same to reach
# the raise string. No output has a hold requirement, because hop_ctrl takes
# select, own and the codes into unclocked gates, and Done, DropCode and
# RaiseCode are read as levels after the search.
set outputs [get_ports {select own code[*] raise_code[*] done}]
set_output_delay -max [expr {$clk_period - 50.0}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# select and own drive one hop_ctrl input inverter (1.5 um of gate) and its
# wire. code, raise_code and done also leave the macro as DropCode, RaiseCode
# and Done, where 20 fF is allowed for the pin and the wire beyond it.
set_load 0.005 [get_ports {select own}]
set_load 0.020 [get_ports {code[*] raise_code[*] done}]

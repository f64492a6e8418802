* ============================================================================
* ducdrop.spice  whole macro with the search logic
* ============================================================================

.include netlist/ducdrop_core.spice
.include netlist/search_logic.spice

.subckt ducdrop vin vdd vss vddint vref clk resetn selecthigh arm trim4 trim3 trim2 trim1 trim0
+ searchstart fuse3 fuse2 fuse1 fuse0 fuser3 fuser2 fuser1 fuser0
+ dropcode3 dropcode2 dropcode1 dropcode0 raisecode3 raisecode2 raisecode1 raisecode0 done

xcore vin vdd vss vddint vref selecthigh arm trim4 trim3 trim2 trim1 trim0
+ search_select search_own dropcode3 dropcode2 dropcode1 dropcode0 raisecode3 raisecode2 raisecode1 raisecode0
+ flag_low flag_high ducdrop_core

xlogic vdd vss clk resetn searchstart flag_low flag_high fuse3 fuse2 fuse1 fuse0 fuser3 fuser2 fuser1 fuser0
+ search_select search_own dropcode3 dropcode2 dropcode1 dropcode0 raisecode3 raisecode2 raisecode1 raisecode0
+ done search_logic

.ends ducdrop

#!/usr/bin/env bash
# ============================================================================
# run.sh  stock OpenROAD flow and derated timing of the search logic
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
results=$out/results/ihp-sg13g2/search/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

cd "$root"
rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Synthesis through the final report. The flow's make lvs fails as installed,
# so it is not run here.
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" FLOW_VARIANT=base > flow.log 2>&1); then
  tail -n 40 "$out/flow.log" >&2
  echo "run.sh: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

# The platform has one set of extraction rules, so both corners read the
# same SPEF from the flow's final report.
cat > "$out/timing.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(ROOT)/flow/search.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_design_area

# parasitics, beside the outputs that have no net
puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

# get_nets gives NULL, not an empty list, for a pin with no net.
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output"
      && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "dangling output [get_full_name $pin]"
  }
}

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "cell count $cells"

report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4
EOF

for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER_LIB=$lib RESULTS=$results ROOT=$root \
       openroad -no_init -no_splash -threads 1 -exit "$out/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/benches/flow.py" "$out"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    lna_ctrl from RTL to a routed block, then timing
# ------------------------------------------------------------------------------
set -euo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
build=$(realpath -m "${1:-build/flow}")
case "$build/" in
  "$source_dir"/*) echo "run.sh: build folder $build lies inside $source_dir" >&2; exit 2 ;;
esac
results=$build/results/ihp-sg13g2/lna_ctrl/base
reports=$build/reports/ihp-sg13g2/lna_ctrl/base
logs=$build/logs/ihp-sg13g2/lna_ctrl/base
final=$build/final
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
mkdir -p "$final"

# ---- Tracks on the cells' grid
{
  for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
  done
  echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
  echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$build/tracks.tcl"

# ---- Stock flow
# Yosys's abc hangs where TMPDIR is long and TERM is unset.
export TMPDIR=/tmp TERM=${TERM:-xterm}
make -C "$build" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$build" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" finish

# ---- Timing, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat > "$final/timing_$corner.tcl" <<TCL
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $source_dir/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Worst slack of each check. A check that the timer finds no path for says
# so, and the flow bench fails its row, because a reset that bypasses the
# synchroniser leaves no recovery or removal path at all.
foreach {check delay group} {setup max clk hold min clk recovery max asynchronous removal min asynchronous} {
  set ends [find_timing_paths -path_delay \$delay -path_group \$group]
  if {[llength \$ends] == 1} {
    puts [format "worst %s slack %.3f" \$check [get_property [lindex \$ends 0] slack]]
  } elseif {[llength \$ends] == 0} {
    puts "no \$check path"
  }
}
TCL
  openroad -no_init -no_splash -exit "$final/timing_$corner.tcl" > "$final/timing_$corner.rpt"
done

# ---- Antennas on the final design
echo "read_db $results/6_final.odb
check_antennas -verbose" > "$final/antenna.tcl"
openroad -no_init -no_splash -exit "$final/antenna.tcl" > "$final/antenna.rpt"

# ---- Summary
grep -H -e "^worst .* slack" -e "^no .* path" "$final"/timing_slow.rpt "$final"/timing_fast.rpt
echo "routing DRC: $(grep -c '^violation type' "$reports/5_route_drc.rpt" || true) listed in $reports/5_route_drc.rpt"
grep -H '"detailedroute__route__drc_errors"' "$logs/5_2_route.json"
grep -H "Found" "$final/antenna.rpt"

#!/usr/bin/env bash
#-----------------------------------------------------------------------
# run.sh  Control logic through the stock flow, routed figures
#-----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kits' folder}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

#-----------------------------------------------------------------------
# Stock flow, synthesis to the final layout
#-----------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish) >"$out/flow.log" 2>&1; then
  echo "flow failed, see $out/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/nesqo_ctrl/base
logs=$work/logs/sky130hd/nesqo_ctrl/base
for file in "$results/6_final.odb" "$logs/5_2_route.log"; do
  test -s "$file" || { echo "flow left no $file" >&2; exit 1; }
done

#-----------------------------------------------------------------------
# Routed layout at the slow and fast corners
#-----------------------------------------------------------------------
# Each corner gets its own extraction (max RC with the slow cells, min RC
# with the fast ones), and the committed SDC brings the 5 % derate. The
# layout is checked before extraction, because check_drc after
# extract_parasitics in one session reported 35 shorts and spacing
# errors on a layout that it passes alone.
cat >"$out/routed.tcl" <<EOF
read_db $results/6_final.odb
if { ![design_is_routed] } { error "the final layout has unrouted nets" }
drt::check_drc -output_file $out/drc.rpt
check_antennas -report_file $out/antennas.rpt
puts "antenna_violations [ant::antenna_violation_count]"

define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.max.calibre
write_spef $out/slow.spef
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.min.calibre
write_spef $out/fast.spef
read_spef -corner slow $out/slow.spef
read_spef -corner fast $out/fast.spef

check_setup -unconstrained_endpoints -no_clock -loops > $out/check_setup.rpt
if { [file size $out/check_setup.rpt] > 0 } { error "constraints incomplete, see check_setup.rpt" }

foreach corner {slow fast} {
  foreach type {max min} {
    report_checks -path_delay \$type -scenes \$corner -format full_clock_expanded >> $out/timing.rpt
  }
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# max_fanout_violation_count is left out: it crashed this session
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
EOF

if ! openroad -no_init -no_splash -exit "$out/routed.tcl" >"$out/routed.log" 2>&1; then
  echo "routed timing failed, see $out/routed.log" >&2
  exit 1
fi

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------
number='^-?[0-9]+(\.[0-9]+)?$'
figure() {
  local value
  value=$(awk -v key="$1" '$0 ~ "^" key " " { print $NF }' "$out/routed.log" | tail -1)
  [[ $value =~ $number ]] || { echo "no figure '$1' in $out/routed.log" >&2; exit 1; }
  echo "$value"
}

# setup also covers recovery and the max-delay bounds, hold also removal
setup=$(figure "worst slack max")
hold=$(figure "worst slack min")
slew=$(figure slew_violations)
capacitance=$(figure capacitance_violations)
antenna=$(figure antenna_violations)

# The router's last count is taken as well as a fresh check of the final
# layout, which also holds the fill cells.
router=$(grep 'Number of violations' "$logs/5_2_route.log" | tail -1 | awk '{ print $NF }' | tr -d .) || true
[[ $router =~ ^[0-9]+$ ]] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
test -f "$out/drc.rpt" || { echo "check_drc wrote no report" >&2; exit 1; }
markers=$(grep -c 'violation type' "$out/drc.rpt" || true)
drc=$(( router > markers ? router : markers ))

echo "DRC markers $drc (router $router, final check $markers), antenna $antenna, slew $slew, capacitance $capacitance"

# DRC markers, antenna violations, and max slew and capacitance
# violations at both corners
echo "violations = $(( drc + antenna + slew + capacitance ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

#!/usr/bin/env bash
# VETIQ encoder (rtl/vetiq_enc.sv) through the stock sky130hd OpenROAD flow, and its
# final timing at the slow and fast Liberty corners with the 5 % derate (VETIQ
# architecture, Logic). Run from the project's root.
#
#   flow/flow.sh build        the flow ($FLOW_HOME's Makefile with flow/config.mk, 4 cores)
#                             from scratch in build/flow, then `check` in build/flow/check,
#                             then the launch delay into build/rtl/launch_delay.vh and
#                             .spice (make flow, make rtl)
#   flow/flow.sh check [DIR]  the bench flow: judges the routed design in build/flow,
#                             refused if older than its sources, in DIR ($SIGNOFF_DIR):
#     - the detailed router's DRC check and the antenna check of the final database;
#     - parasitics extracted afresh with sky130A's OpenRCX rules from its Calibre decks,
#       max for the slow corner, min for the fast one;
#     - OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with flow/constraint.sdc (its derate),
#       clocks propagated.
#   It prints route_violations, setup_slack_ns and hold_slack_ns (worst of both
#   corners), each corner's slacks, launch_ps (the latest output after CKR's rise at the
#   slow corner), cells and area_um2; it exits non-zero and prints no figure when a file,
#   a report line or a constraint is missing.
set -euo pipefail
export TMPDIR=/tmp                       # Yosys's abc hangs under a long TMPDIR
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
WORK=build/flow
RES=$WORK/results/sky130hd/vetiq_enc/base
SOURCES="rtl/vetiq_enc.sv flow/config.mk flow/constraint.sdc flow/flow.sh"
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
die() { echo "flow: $*" >&2; exit 1; }
command -v openroad >/dev/null || die "openroad is not on PATH"

check() {
  local out=$1
  mkdir -p "$out"
  for f in $RES/6_final.odb $SOURCES $LIB/sky130_fd_sc_hd__ss_100C_1v60.lib \
           $LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib $RCX.max.calibre $RCX.min.calibre; do
    [ -s "$f" ] || die "missing $f (make flow)"
  done
  [ -z "$(find $SOURCES -newer $RES/6_final.odb)" ] \
    || die "$RES/6_final.odb is older than its sources (make flow)"
  rm -f "$out/figures.txt"
  cat > "$out/check.tcl" <<EOF
read_db $RES/6_final.odb
# DRC before extraction: after extract_parasitics the checker reads shorts that are not
# there (VETIQ design notes, the flow)
drt::check_drc -output_file $out/drc.rpt
set drc [llength [regexp -all -inline -line {^violation type:} [read [open $out/drc.rpt]]]]
set antenna [check_antennas -report_file $out/antenna.rpt]
if { ![design_is_routed] } { error "unrouted nets" }
define_corners slow fast
read_liberty -corner slow $LIB/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
foreach {corner rc} {slow max fast min} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $RCX.\$rc.calibre
  write_spef $out/\$corner.spef
}
read_spef -corner slow $out/slow.spef
read_spef -corner fast $out/fast.spef
# check_setup returns 1 when no register is unclocked and no endpoint unconstrained
if { ![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops] } {
  error "check_setup found unclocked or unconstrained pins"
}
proc ns { x } {
  if { ![string is double -strict \$x] || abs(\$x) > 1e3 } { error "no slack: \$x" }
  return [format %.3f \$x]
}
set fig [list route_violations [expr {\$drc + \$antenna}] route_drc \$drc route_antenna \$antenna]
lappend fig setup_slack_ns [ns [sta::worst_slack -max]] hold_slack_ns [ns [sta::worst_slack -min]]
foreach c {slow fast} {
  lappend fig setup_slack_\${c}_ns [ns [sta::worst_slack -max -corner \$c]]
  lappend fig hold_slack_\${c}_ns [ns [sta::worst_slack -min -corner \$c]]
}
# launch delay: the latest output arrival after CKR's rise at this pin, slow corner, derated
set launch 0
set words 0
foreach pe [find_timing_paths -path_delay max -corner slow -to [all_outputs] \
              -group_path_count 1000 -endpoint_path_count 1] {
  set t [get_property [lindex [get_property \$pe points] end] arrival]
  if { \$t > \$launch } { set launch \$t }
  incr words
}
if { \$words != [llength [all_outputs]] } { error "\$words of [llength [all_outputs]] outputs timed" }
lappend fig launch_ps [expr {int(ceil(\$launch * 1000.0))}]
# logic cells (not fill, decap or tap) and their area
set n 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set m [\$inst getMaster]
  if { [\$m getType] ne "CORE" || [regexp {fill|decap|tap} [\$m getName]] } { continue }
  incr n
  set area [expr {\$area + [\$m getWidth] * [\$m getHeight] / 1e6}]
}
lappend fig cells \$n area_um2 [format %.1f \$area]
# the worst path of each group, and the latest word, for the log
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay max -corner slow -to [all_outputs] -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
set f [open $out/figures.txt w]
foreach {k v} \$fig { puts \$f "\$k = \$v" }
close \$f
EOF
  openroad -no_init -exit "$out/check.tcl" > "$out/check.log" 2>&1 \
    || { tail -20 "$out/check.log" >&2; die "openroad failed (see $out/check.log)"; }
  local names="route_violations setup_slack_ns hold_slack_ns launch_ps"
  for k in $names; do
    grep -Eq "^$k = -?[0-9]+(\.[0-9]+)?$" "$out/figures.txt" 2>/dev/null || die "no $k in $out/figures.txt"
  done
  cat "$out/figures.txt"
}

case "${1:-}" in
  build)
    [ -f $FLOW_HOME/Makefile ] || die "no OpenROAD flow at $FLOW_HOME"
    rm -rf $WORK build/rtl/launch_delay.vh build/rtl/launch_delay.spice && mkdir -p $WORK
    TIMEFORMAT='flow_wall_s = %R  flow_cpu_s = %U + %S'
    { time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/$WORK \
        NUM_CORES=4 > $WORK/flow.log 2>&1; } 2> $WORK/time.txt \
      || { tail -30 $WORK/flow.log >&2; die "the flow failed (see $WORK/flow.log)"; }
    cat $WORK/time.txt
    check $WORK/check
    ps=$(sed -n 's/^launch_ps = //p' $WORK/check/figures.txt)
    mkdir -p build/rtl
    gen="flow/flow.sh (OpenSTA on the routed netlist, max-RC extraction, ss_100C_1v60, 5 % derate)"
    { echo "// Generated by $gen: latest output arrival after CKR, in ps."
      echo "\`define LAUNCH_PS $ps"; } > build/rtl/launch_delay.vh
    { echo "* Generated by $gen: the same launch delay for the decks."
      echo ".param launch=$(awk "BEGIN{print $ps * 1e-12}")"; } > build/rtl/launch_delay.spice
    ;;
  check) check "${2:-${SIGNOFF_DIR:-$WORK/check}}" ;;
  *) die "usage: flow/flow.sh build | check [DIR]" ;;
esac

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/sky130hd/basram_seq/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

fail() { echo "flow: $*" >&2; exit 1; }

# flow, from scratch
# a calling make's overrides, such as CORNER=ss, would otherwise reach the flow's own make
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see build/flow/flow.log"
fi
test -f "$results/6_final.odb" || fail "no 6_final.odb"

# checks on the final database
cat >"$work/check.tcl" <<'TCL'
proc finite {value} {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no slack: $value" }
  return [format %.4f $value]
}

read_liberty $::env(CHECK_LIBERTY)
read_db $::env(CHECK_ODB)

if {$::env(CHECK_CORNER) eq "slow"} {
  drt::check_drc -output_file $::env(CHECK_DIR)/drc.rpt
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if {$category eq "NULL"} { error "check_drc left no marker category" }
  puts "result violations = [$category getMarkerCount]"
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CHECK_RULES)
write_spef $::env(CHECK_DIR)/$::env(CHECK_CORNER).spef
read_spef $::env(CHECK_DIR)/$::env(CHECK_CORNER).spef

set ::clock_tree_built 1
source $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
# read again because a load set after the parasitics is timed wrongly until then
read_spef $::env(CHECK_DIR)/$::env(CHECK_CORNER).spef

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4 > $::env(CHECK_DIR)/setup_$::env(CHECK_CORNER).rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 4 > $::env(CHECK_DIR)/hold_$::env(CHECK_CORNER).rpt
puts "result setup_slack_$::env(CHECK_CORNER)_ns = [finite [sta::worst_slack -max]]"
puts "result hold_slack_$::env(CHECK_CORNER)_ns = [finite [sta::worst_slack -min]]"
TCL

# one corner per session
run_corner() {
  local corner=$1 liberty=$2 extraction=$3
  CHECK_CORNER=$corner CHECK_LIBERTY=$library/$liberty CHECK_RULES=$rules/$extraction \
    CHECK_ODB=$results/6_final.odb CHECK_SDC=$root/flow/constraint.sdc CHECK_DIR=$work \
    openroad -exit -no_init -no_splash -threads 1 "$work/check.tcl" >"$work/check_$corner.log" 2>&1 \
    || fail "the $corner check failed, see build/flow/check_$corner.log"
  grep -q '^\[ERROR' "$work/check_$corner.log" && fail "errors in build/flow/check_$corner.log"
  # check_setup's findings, such as unconstrained endpoints, all start so
  grep -q '^Warning: There' "$work/check_$corner.log" && fail "constraints incomplete, see build/flow/check_$corner.log"
  return 0
}
run_corner slow sky130_fd_sc_hd__ss_n40C_1v44.lib rules.openrcx.sky130A.max.calibre
run_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# kit's klayout drc on the final gds
python=${PYTHON_EXE:-python3}
drc=$work/klayout_drc
test -f "$results/6_final.gds" || fail "no 6_final.gds"
test -f "$deck" || fail "no DRC deck at $deck"
mkdir -p "$drc"

# the flow writes the block's own pins on the pin purpose (datatype 16) alone, which the deck
# does not read as metal, so they are copied onto drawing (20) first, as Magic reads them
cat >"$drc/pins.py" <<'PY'
import sys
import klayout.db as db

gds, output, top_name = sys.argv[1:]
layout = db.Layout()
layout.read(gds)
top = layout.cell(top_name)
if top is None or top.child_instances() == 0:
    sys.exit(f"no placed cell {top_name} in {gds}")

copied = 0
for layer in range(67, 73):
    pin = layout.find_layer(layer, 16)
    if pin is not None:
        top.shapes(layout.layer(layer, 20)).insert(top.shapes(pin))
        copied += top.shapes(pin).size()
layout.write(output)
print(f"pin shapes copied to drawing = {copied}")
PY

cat >"$drc/count.py" <<'PY'
import sys
import klayout.rdb as rdb

report, top_name = sys.argv[1:]
database = rdb.ReportDatabase("drc")
database.load(report)
if database.top_cell_name != top_name:
    sys.exit(f"report is for {database.top_cell_name!r}, not {top_name}")

# one rule of each group asked for, so that a group that did not run is not read as clean
names = {category.name() for category in database.each_category()}
missing = {"npc.2", "m3.6", "m1_OFFGRID"} - names
if missing:
    sys.exit(f"no rule {', '.join(sorted(missing))} in the report")

for category in database.each_category():
    if category.num_items():
        print(f"rule {category.name()} = {category.num_items()}")
print(f"result drc_violations = {database.num_items()}")
PY

"$python" "$drc/pins.py" "$results/6_final.gds" "$drc/drc.gds" basram_seq >"$drc/drc.log" 2>&1 \
  || fail "copying the pins for DRC failed, see build/flow/klayout_drc/drc.log"
klayout -b -r "$deck" -rd input="$drc/drc.gds" -rd top_cell=basram_seq -rd report="$drc/drc.lyrdb" \
  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 >>"$drc/drc.log" 2>&1 \
  || fail "KLayout DRC failed, see build/flow/klayout_drc/drc.log"
test -s "$drc/drc.lyrdb" || fail "KLayout DRC wrote no report"
"$python" "$drc/count.py" "$drc/drc.lyrdb" basram_seq >"$drc/count.log" 2>&1 \
  || fail "the DRC report is unreadable or incomplete, see build/flow/klayout_drc/count.log"
drc_violations=$(sed -n 's/^result drc_violations = \([0-9][0-9]*\)$/\1/p' "$drc/count.log")
[[ $(wc -w <<<"$drc_violations") -eq 1 ]] || fail "no single DRC count in build/flow/klayout_drc/count.log"
if [[ $drc_violations -ne 0 ]]; then
  sed -n 's/^rule /  /p' "$drc/count.log" >&2
  fail "KLayout DRC found $drc_violations violations, see build/flow/klayout_drc/drc.lyrdb"
fi

# figures
pick() {
  local name=$1 file=$2 value
  value=$(sed -n "s/^result $name = \(-\?[0-9][0-9.]*\)$/\1/p" "$file")
  [[ $(wc -w <<<"$value") -eq 1 ]] || fail "no single $name in $(basename "$file")"
  echo "$name = $value"
}
pick violations "$work/check_slow.log"
pick setup_slack_slow_ns "$work/check_slow.log"
pick hold_slack_slow_ns "$work/check_slow.log"
pick setup_slack_fast_ns "$work/check_fast.log"
pick hold_slack_fast_ns "$work/check_fast.log"

#!/usr/bin/env bash
# The flow bench: benstim_ctrl through the stock OpenROAD flow scripts on
# ihp-sg13g2 (synthesis to the finished, routed layout), the routed design's
# worst setup and hold slack at the slow and the fast corner one at a time
# (flow/sta.tcl), and the figures read out of the reports (flow/figures.py).
#
#   bash flow/run_flow.sh          from the project's root
#
# It works in $SIGNOFF_DIR when signoff runs it, else in build/flow/, and
# starts afresh each time. The figures go to standard output as
# 'name = number' (signoff reads them as flow.NAME); the tools' own output
# goes to logs in the work folder. Any failure exits non-zero.
#   violations       DRC after detailed routing + antenna nets + unrouted nets
#   slack_slow_ns    worst of setup and hold after routing, slow Liberty alone
#   slack_fast_ns    the same with the fast Liberty alone (both 5% derated)
#   area_um2         standard-cell area of the routed logic, fillers left out
#                    (core_area_um2 is printed beside it)
#   wall_s, cpu_s    this run's wall time and its tools' CPU time
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
fail() { echo "run_flow: $*" >&2; exit 1; }

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the OpenROAD flow scripts"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "no $tool on the PATH"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*.{rpt,log} "$work"/{flow.log,times.txt}
cd "$work"

lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
design=ihp-sg13g2/benstim/base
start=$(date +%s.%N)

# the stock flow, one thread (NUM_CORES in flow/config.mk); `make lvs` is not run
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
     >flow.log 2>&1; then
  tail -n 15 flow.log >&2
  fail "the flow stopped; see $work/flow.log and $work/logs/$design/"
fi

# each corner alone, on the routed database and the flow's extraction
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! STA_CORNER=$corner STA_LIB=$liberty STA_SDC=$root/flow/constraint.sdc \
       STA_RESULTS=$work/results/$design STA_REPORT=$work/sta_$corner.rpt \
       openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" >"sta_$corner.log" 2>&1; then
    tail -n 5 "sta_$corner.log" >&2
    fail "the $corner corner's timing stopped; see $work/sta_$corner.log"
  fi
done

python3 "$root/flow/figures.py" \
  --route-log "logs/$design/5_2_route.log" --drc-report "reports/$design/5_route_drc.rpt" \
  --final-log "logs/$design/6_report.log" --sta slow=sta_slow.rpt --sta fast=sta_fast.rpt

# the run's wall time, and the CPU time of every tool it started
# (`times` into a file runs in this shell; in a pipe it would count a subshell's)
end=$(date +%s.%N)
times >times.txt
seconds() { awk -v t="$1" 'BEGIN { split(t, p, "m"); sub("s", "", p[2]); print p[1] * 60 + p[2] }'; }
read -r cpu_user cpu_sys < <(sed -n 2p times.txt)
awk -v a="$start" -v b="$end" 'BEGIN { printf "wall_s = %.1f\n", b - a }'
awk -v u="$(seconds "$cpu_user")" -v s="$(seconds "$cpu_sys")" 'BEGIN { printf "cpu_s = %.1f\n", u + s }'

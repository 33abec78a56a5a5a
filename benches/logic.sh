#!/usr/bin/env bash
# logic: benstim_ctrl around the real-number model, and its reset test, in Icarus
#
# Compiles and runs tests/logic/ctrl_model_tb.sv (the search for every trim
# code and fraction and at the ends of the range, the safe state, stim before
# cal_done, amplitude 0, the anodic trim with fine set and clear, the charge
# of a full-scale pulse), tests/logic/ctrl_reset_tb.sv at one and at four
# channels (outputs known after reset from an all-X start) and
# tests/logic/engine_model_tb.sv (four
# channels around four models against a scoreboard of the engine's rules:
# balance points, staggered turn-on, spans, drops and refusals, round robin,
# recal, reset in every phase)
# in $SIGNOFF_DIR, or build/logic by hand. Prints, on stdout and nothing else:
#   failures = N       failed checks of every bench
#   checks = N         checks every bench made
#   x_after_reset = N  output bits X or Z in reset, at one and four channels
# Each FAIL line goes to stderr. Exits non-zero when a compile or a run fails,
# times out, or leaves a figure missing, doubled or garbled.
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)
RTL=(rtl/cal_sar.sv rtl/anodic_trim.sv rtl/pulse_seq.sv rtl/arbiter.sv rtl/benstim_ctrl.sv)
RUN_SECONDS=240  # a run takes about a minute

stop() {
  echo "logic.sh: $*" >&2
  exit 1
}

# compile NAME TOP ARGUMENTS...: TOP into $out/NAME.vvp, its messages in
# $out/NAME.compile.log
compile() {
  local name=$1 top=$2
  shift 2
  if ! iverilog -g2012 -Wall -I tests/logic -o "$out/$name.vvp" -s "$top" "$@" >"$out/$name.compile.log" 2>&1; then
    tail -n 20 "$out/$name.compile.log" >&2
    stop "$name did not compile; see $out/$name.compile.log"
  fi
}

# run TOP: its output in $out/TOP.log; a \$fatal or a time-out is a failed run
run() {
  local top=$1 code=0
  timeout "$RUN_SECONDS" vvp -n "$out/$top.vvp" +run_dir="$out" >"$out/$top.log" 2>&1 || code=$?
  if [ "$code" -ne 0 ]; then
    tail -n 20 "$out/$top.log" >&2
    [ "$code" -eq 124 ] && stop "$top did not finish within $RUN_SECONDS s; see $out/$top.log"
    stop "$top stopped with exit code $code; see $out/$top.log"
  fi
}

# figure TOP NAME: the one value of the line 'NAME = N' in TOP's log
figure() {
  local log=$out/$1.log name=$2 lines
  lines=$(grep -E "^[[:space:]]*$name[[:space:]]*=" "$log" || true)
  [ -n "$lines" ] || stop "$1 printed no '$name = N'; see $log"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || stop "$1 printed '$name' more than once; see $log"
  [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || stop "$1 printed a garbled figure: '$lines'; see $log"
  echo "${BASH_REMATCH[1]}"
}

compile ctrl_model_tb ctrl_model_tb "${RTL[@]}" model/benstim_rnm.sv tests/logic/ctrl_model_tb.sv
compile ctrl_reset_tb ctrl_reset_tb -P ctrl_reset_tb.CHANNELS=1 "${RTL[@]}" tests/logic/ctrl_reset_tb.sv
compile ctrl_reset4_tb ctrl_reset_tb -P ctrl_reset_tb.CHANNELS=4 "${RTL[@]}" tests/logic/ctrl_reset_tb.sv
compile engine_model_tb engine_model_tb "${RTL[@]}" model/benstim_rnm.sv \
  model/benstim_channels_rnm.sv tests/logic/engine_model_tb.sv

failures=0
checks=0
for top in ctrl_model_tb ctrl_reset_tb ctrl_reset4_tb engine_model_tb; do
  run "$top"
  made=$(figure "$top" checks)
  missed=$(figure "$top" failures)
  [ "$made" -gt 0 ] || stop "$top made no check; see $out/$top.log"
  [ "$missed" -le "$made" ] || stop "$top counts $missed failures in $made checks; see $out/$top.log"
  fails=$(grep -c '^FAIL' "$out/$top.log" || true)
  [ "$fails" -eq "$missed" ] || stop "$top counts $missed failures but printed $fails FAIL lines; see $out/$top.log"
  grep '^FAIL' "$out/$top.log" | head -n 50 >&2 || true
  [ "$fails" -le 50 ] || echo "logic.sh: $top: $((fails - 50)) more FAIL lines in $out/$top.log" >&2
  failures=$((failures + missed))
  checks=$((checks + made))
done
x_after_reset=$(( $(figure ctrl_reset_tb x_after_reset) + $(figure ctrl_reset4_tb x_after_reset) ))

echo "failures = $failures"
echo "checks = $checks"
echo "x_after_reset = $x_after_reset"

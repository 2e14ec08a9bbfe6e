#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
what=${1:-all}
work=${2:-$(mktemp -d /tmp/anktune_logic.XXXXXX)}
mkdir -p "$work"
rtl=("$root/rtl/sigma_delta.sv" "$root/rtl/integral_path.sv" "$root/rtl/anktune_ctrl.sv")

for tool in iverilog vvp verilator yosys python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

lint() {
  verilator --lint-only -Wall --top-module anktune_ctrl "${rtl[@]}"
  # abc hangs where TERM is unset and TMPDIR is long
  TMPDIR=/tmp yosys -q -p "read_slang ${rtl[*]} --top anktune_ctrl; hierarchy -check -top anktune_ctrl; proc; check -assert"
  echo "lint clean"
}

# Compile and run one bench, keep its log, and insist on the line that reports its result
bench() {
  local name=$1 pattern=$2
  shift 2
  iverilog -g2012 -o "$work/$name.vvp" "$root/tb/$name.sv" "$@"
  (cd "$work" && timeout 300 vvp -n "$name.vvp") | tee "$work/$name.log"
  grep -Eq "$pattern" "$work/$name.log" || { echo "error: $name did not report a result" >&2; exit 1; }
}

unit() {
  bench integral_path_tb '^[0-9]+ passed, 0 failed$' "$root/rtl/sigma_delta.sv" "$root/rtl/integral_path.sv"
  bench anktune_ctrl_tb '^[0-9]+ passed, 0 failed$' "$root/tb/behavioural_loop.sv" "${rtl[@]}"
}

reset() {
  bench reset_test '^unknown_outputs = 0$' "${rtl[@]}"
}

# CPU of this script and of every process it waited for, user and system, in minutes
cpu_minutes() {
  local fields
  read -ra fields < <(sed 's/.*) //' /proc/$$/stat)
  awk -v ticks="$(getconf CLK_TCK)" -v a="${fields[11]}" -v b="${fields[12]}" -v c="${fields[13]}" -v d="${fields[14]}" \
    'BEGIN { printf "cpu_min = %.4g\n", (a + b + c + d) / ticks / 60 }'
}

# The bench around the loop model, then the reset test; a case that could not run makes the exit non-zero
logic() {
  local status=0
  python3 "$root/tb/logic_bench.py" "$work/logic_bench" | tee "$work/logic_bench.log" || status=1
  reset
  cpu_minutes
  return $status
}

case $what in
  lint)  lint ;;
  unit)  unit ;;
  reset) reset ;;
  logic) logic ;;
  all)   lint; unit; reset ;;
  *)     echo "usage: tb/build.sh [lint|unit|reset|logic|all] [work folder]" >&2; exit 1 ;;
esac

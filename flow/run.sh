#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow/run.sh OUTPUT_FOLDER [MAKE_TARGET...]}
shift
mkdir -p "$out"
out=$(cd "$out" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Threads of the flow's tools, every core of the machine unless ANKTUNE_FLOW_CORES gives fewer.
# signoff sets OMP_NUM_THREADS=1 for its simulators, which nproc would report as one core.
cores=${ANKTUNE_FLOW_CORES:-$(env -u OMP_NUM_THREADS nproc)}
[[ $cores =~ ^[1-9][0-9]*$ ]] || { echo "ANKTUNE_FLOW_CORES must be a whole positive count, not '$cores'" >&2; exit 1; }

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores" "$@"

#!/usr/bin/env bash
# ============================================================================
# run.sh                 Stock ORFS flow of the lap counter
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OCPUF_ROOT=$root
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

for tool in openroad yosys; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no ORFS flow at $FLOW_HOME" >&2; exit 1; }

# Routing, fill and the final reports, then the routed netlist against the
# kit's CDL. The GDS and the flow's own LVS are left out: make lvs fails as
# installed, and no bench reads the GDS.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
results=$work/results/ihp-sg13g2/lap_counter/base
logs=$work/logs/ihp-sg13g2/lap_counter/base
start=$(date +%s)
orfs() {
  make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-3}" \
    CDL_FILE="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" "$@"
}
orfs route
orfs "$logs/6_report.log" "$results/6_final.sdc" "$results/6_final.cdl"

times > "$work/times.txt"
echo "flow_wall_s = $(( $(date +%s) - start ))"
tail -n 1 "$work/times.txt" | awk '{
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m")
    total += part[1] * 60 + part[2]
  }
  printf "flow_cpu_s = %.0f\n", total
}'

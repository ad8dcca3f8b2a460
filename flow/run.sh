#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
# Yosys keeps its command history under XDG_STATE_HOME, by default in HOME.
export XDG_STATE_HOME=$work/state

designs="tl_tx_ctrl tl_rx_ctrl"
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/$1/config.mk" WORK_HOME="$work" "${@:2}"
}

fail() {
  echo "flow: $1, see ${2#"$root"/}" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# place and route
for design in $designs; do
  log=$work/$design.log
  orfs "$design" > "$log" 2>&1 || fail "$design did not finish" "$log"
done

# each corner alone
figures=$work/figures.txt
: > "$figures"
for design in $designs; do
  settings=$work/$design.env
  orfs "$design" print-RESULTS_DIR print-REPORTS_DIR print-CONTROLLER_SDC \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES \
    | sed -E 's/^([A-Z_]+): (.*)$/export \1="\2"/' > "$settings" \
    || fail "$design settings not read" "$settings"
  for corner in slow fast; do
    log=$work/${design}_$corner.log
    (source "$settings" && export CORNER=$corner &&
      openroad -exit -no_init -no_splash "$root/flow/report.tcl") > "$log" 2>&1 \
      || fail "$design not reported at $corner" "$log"
    if warning=$(grep -m 1 "WARNING STA-" "$log"); then
      fail "$design constraints at $corner: $warning" "$log"
    fi
    for name in violations electrical_violations sync_link_cells setup_slack_ns hold_slack_ns; do
      line=$(grep -E "^$name -?[0-9.]+$" "$log") \
        || fail "$design has no $name at $corner" "$log"
      echo "$design $corner $line" >> "$figures"
    done
    if ! grep -q "^sync_link_cells 0$" "$log"; then
      fail "$design has cells between its synchroniser flops at $corner" "$log"
    fi
  done
done

# each controller and corner
sed 's/^/# /' "$figures"

# worst of all; violations add up over the two controllers
awk '
  $3 ~ /violations/ { key = $1 " " $3; count[key] = (key in count && count[key] > $4) ? count[key] : $4 }
  $3 ~ /slack/ { if (!($3 in worst) || $4 < worst[$3]) worst[$3] = $4 }
  END {
    for (key in count) { split(key, part, " "); total[part[2]] += count[key] }
    printf "violations = %d\n", total["violations"]
    printf "electrical_violations = %d\n", total["electrical_violations"]
    printf "setup_slack_ns = %.3f\n", worst["setup_slack_ns"]
    printf "hold_slack_ns = %.3f\n", worst["hold_slack_ns"]
  }' "$figures"

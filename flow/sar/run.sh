set -eu

: "${SIGNOFF_DIR:?}" "${FLOW_HOME:?}" "${PDK_ROOT:?}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || { echo "sar_flow: $tool not found" >&2; exit 1; }
done

# abc can hang under a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

root=$(pwd)
work=$(cd "$SIGNOFF_DIR" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sar/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "sar_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

exec python3 "$root/flow/sar/figures.py" "$work"

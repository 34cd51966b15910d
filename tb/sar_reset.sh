set -eu

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/sar_reset
export TMPDIR=/tmp

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "sar_reset: $tool is not on PATH" >&2
    exit 1
  fi
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! iverilog -g2012 -Wall -I"$root/tb" -s thrax_sar_reset_tb -o sar_reset.vvp \
    "$root/tb/thrax_sar_reset_tb.sv" "$root/rtl/thrax_sar.sv" >build.log 2>&1; then
  cat build.log >&2
  echo "sar_reset: the build failed; see $work/build.log" >&2
  exit 1
fi

status=0
vvp -n sar_reset.vvp >sim.log 2>&1 || status=$?
cat sim.log

if [ "$status" -ne 0 ] || [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' sim.log)" -ne 1 ]; then
  echo "sar_reset: the simulation exited with $status and no single final count; see $work/sim.log" >&2
  exit 1
fi

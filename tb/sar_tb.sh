set -eu

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/sar_tb
export TMPDIR=/tmp

if ! command -v verilator >/dev/null 2>&1; then
  echo "sar_tb: verilator is not on PATH" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# every run compiles afresh, with no object cache, and unoptimised since the build costs far more than the run
if ! verilator --binary --timing -Wall -j 2 -I"$root/tb" --top-module thrax_sar_tb -Mdir obj -MAKEFLAGS "OBJCACHE= OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    "$root/tb/thrax_sar_tb.sv" "$root/rtl/thrax_sar.sv" >build.log 2>&1; then
  tail -n 40 build.log >&2
  echo "sar_tb: the build failed; see $work/build.log" >&2
  exit 1
fi

status=0
./obj/Vthrax_sar_tb +verilator+seed+1 >sim.log 2>&1 || status=$?
grep -v '^- ' sim.log || true

if [ "$status" -ne 0 ] || [ "$(grep -c '^failures = [0-9][0-9]*$' sim.log)" -ne 1 ]; then
  echo "sar_tb: the simulation exited with $status and no single final count; see $work/sim.log" >&2
  exit 1
fi

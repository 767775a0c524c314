#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
name=${1:-}

# count is the figure that must be above zero, or nothing was checked
case "$name" in
  sequencer_bench)
    top=olosh_sequencer_tb
    sources=(rtl/olosh_sequencer.sv model/olosh_channel.sv tb/olosh_sequencer_tb.sv)
    figures=(failures checks)
    count=checks
    ;;
  reset_test)
    top=olosh_reset_test
    sources=(rtl/olosh_sequencer.sv tb/olosh_reset_test.sv)
    figures=(unknown_outputs readings)
    count=readings
    ;;
  *)
    echo "usage: bash tb/run.sh sequencer_bench|reset_test" >&2
    exit 2
    ;;
esac

work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"
log=$work/$name.log
rm -f "$work/$name.vvp" "$log"

# COMPILE
(cd "$root" && iverilog -g2012 -s "$top" -o "$work/$name.vvp" "${sources[@]}")

# RUN
status=0
vvp -n "$work/$name.vvp" > "$log" || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "$name: vvp exited with $status" >&2
  exit 1
fi

# FIGURES
for figure in "${figures[@]}"; do
  found=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
  if [ "$found" != 1 ]; then
    echo "$name: line '$figure = N' found $found times, expected once" >&2
    exit 1
  fi
done
if [ "$(sed -nE "s/^$count = ([0-9]+)$/\1/p" "$log")" -eq 0 ]; then
  echo "$name: $count is 0" >&2
  exit 1
fi

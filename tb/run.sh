#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  logic tests of seq in Icarus
# ------------------------------------------------------------------------------

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq/tb}
mkdir -p "$work"

# ------------------------------------------------------------------------------
# One simulation: compile, run, and take the figure it prints
# ------------------------------------------------------------------------------

# simulate BENCH FIGURE [SOURCE | +PLUSARG ...], sources relative to the root
simulate() {
  local bench=$1 figure=$2 log=$work/$1.log value arg
  local sources=("$root/rtl/seq.sv") plusargs=()
  shift 2
  for arg in "$@"; do
    case $arg in
      +*) plusargs+=("$arg") ;;
      *)  sources+=("$root/$arg") ;;
    esac
  done
  sources+=("$root/tb/$bench.sv")

  command -v iverilog > /dev/null && command -v vvp > /dev/null || {
    echo "error: iverilog or vvp is not on the PATH" >&2
    exit 2
  }

  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "${sources[@]}" \
       > "$work/$bench.compile.log" 2>&1; then
    cat "$work/$bench.compile.log" >&2
    echo "error: $bench did not compile" >&2
    exit 2
  fi

  if ! vvp -n "$work/$bench.vvp" "${plusargs[@]}" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "error: $bench did not run to its end" >&2
    exit 2
  fi

  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [[ $(grep -c "^$figure = " "$log") -ne 1 || -z $value ]]; then
    tail -20 "$log" >&2
    echo "error: $bench printed no single '$figure = N' line" >&2
    exit 2
  fi

  grep -v "^$figure = " "$log" | grep -v '\$finish called' >&2
  echo "$figure = $value"
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

simulate seq_reset_tb unknown_outputs
simulate seq_tb sequence_failures
simulate logic_tb failures model/romer.sv model/channel.sv +params="$root/tests/cases/model_typical.params"

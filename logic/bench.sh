#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/logic}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# the gate netlist that the long benches co-simulate
make -s seq >"$out/seq.log" 2>&1 || { cat "$out/seq.log" >&2; echo "make seq failed" >&2; exit 1; }

simulate() {
  name=$1
  top=$2
  shift 2
  iverilog -g2012 -Wno-timescale -o "$out/$name.vvp" -s "$top" "$@" >"$out/$name.compile.log" 2>&1 ||
    { cat "$out/$name.compile.log" >&2; echo "$name: iverilog failed" >&2; exit 1; }
  vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 ||
    { tail -20 "$out/$name.log" >&2; echo "$name: vvp failed" >&2; exit 1; }

  # vvp reports some run-time faults and still exits with 0
  if grep -qi 'error' "$out/$name.log"; then
    grep -i 'error' "$out/$name.log" | head -5 >&2
    echo "$name: vvp reported an error" >&2
    exit 1
  fi
}

# the single 'NAME = N' line of a log
count() {
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
  lines=$(grep -c "^$2 = " "$1" || true)
  if [ -z "$value" ] || [ "$lines" != 1 ]; then
    echo "$1: expected one line '$2 = N', found $lines" >&2
    exit 1
  fi
  echo "$value"
}

simulate rtl benlift_seq_tb logic/benlift_seq.sv logic/pump_model.sv logic/benlift_seq_tb.sv
simulate gate benlift_seq_tb "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" build/seq/benlift_seq.v \
  logic/pump_model.sv logic/benlift_seq_tb.sv
simulate reset benlift_seq_reset_tb "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" build/seq/benlift_seq.v \
  logic/benlift_seq_reset_tb.sv

rtl_fails=$(count "$out/rtl.log" fails)
gate_fails=$(count "$out/gate.log" fails)
x_outputs=$(count "$out/reset.log" x_outputs)

grep -h '^FAIL' "$out/rtl.log" "$out/gate.log" | head -20 >&2
echo "fails = $((rtl_fails + gate_fails))"
echo "x_outputs = $x_outputs"

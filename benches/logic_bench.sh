#!/usr/bin/env bash
# Self-checking bench and reset test of the register logic in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$out"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# Compile and run
iverilog -g2012 -Wall -o "$out/dac_registers_tb.vvp" -s dac_registers_tb \
    "$root/rtl/dac_registers.sv" "$root/benches/dac_registers_tb.sv" \
    > "$out/compile.log" 2>&1 || { cat "$out/compile.log" >&2; fail "compilation failed"; }

vvp -n "$out/dac_registers_tb.vvp" > "$out/logic_bench.log" 2>&1 \
    || { tail -5 "$out/logic_bench.log" >&2; fail "simulation failed"; }
grep -qx "bench finished" "$out/logic_bench.log" || fail "simulation did not finish"

# Figures
figure() {
    local lines
    lines=$(grep -E "^$1 = " "$out/logic_bench.log" || true)
    [[ $(grep -c . <<< "$lines") -eq 1 ]] || fail "expected one line of $1 in $out/logic_bench.log"
    [[ $lines =~ ^$1\ =\ ([0-9]+)$ ]] || fail "unreadable line: $lines"
    echo "${BASH_REMATCH[1]}"
}

checks=$(figure checks)
(( checks > 0 )) || fail "the bench made no checks"
failures=$(figure failures)
unknown_outputs=$(figure unknown_outputs)

grep -E "^(mismatch|unknown after)" "$out/logic_bench.log" | head -20 >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

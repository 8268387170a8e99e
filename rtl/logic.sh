#!/usr/bin/env bash
# Logic bench: the self-checking bench and reset test of rtl/balun_cal.sv in Icarus, in
# $SIGNOFF_DIR (build/logic by hand); prints failures and reset_unknowns.
set -u
root=$(pwd)
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" && cd "$out" || { echo "logic.sh: cannot work in $out"; exit 1; }

fail() { echo "logic.sh: $*"; exit 1; }

for t in iverilog vvp; do
  command -v "$t" >/dev/null || fail "$t is missing"
done

# SOURCES (the model and benches first: their timescale carries into balun_cal.sv)
model=$root/rtl/balun_model.sv
rtl=$root/rtl/balun_cal.sv
for f in "$model" "$rtl" "$root/rtl/balun_cal_tb.sv" "$root/rtl/balun_cal_reset_tb.sv"; do
  [ -f "$f" ] || fail "no $f"
done

# RUN: name, bench file, figure
run() {
  local name=$1 tb=$2 fig=$3 marker=$4 value
  rm -f "$name.vvp" "$name.log"
  iverilog -g2012 -Wall -o "$name.vvp" "$model" "$root/rtl/$tb" "$rtl" > "$name.build.log" 2>&1 \
    || { cat "$name.build.log"; fail "$tb does not compile"; }
  # balun_cal.sv has no timescale of its own; every other warning fails the build
  if grep -v -e 'timescale for balun_cal inherited' -e 'The inherited timescale is here' \
       "$name.build.log" | grep -q .; then
    cat "$name.build.log"; fail "$tb compiles with warnings"
  fi
  vvp -n "$name.vvp" > "$name.log" 2>&1 || { tail -n 20 "$name.log"; fail "vvp failed on $tb"; }
  grep -q "^$marker\$" "$name.log" || { tail -n 20 "$name.log"; fail "$tb did not reach its end"; }
  grep -E '^(FAIL|UNKNOWN) ' "$name.log" | head -n 20
  value=$(grep -E "^$fig = [0-9]+\$" "$name.log" | tail -n 1 | sed 's/.* = //')
  [ -n "$value" ] || fail "$tb printed no $fig"
  echo "$fig = $value"
}

run bench balun_cal_tb.sv failures "balun_cal_tb: end"
grep -E '^checks = [0-9]+$' bench.log
run reset balun_cal_reset_tb.sv reset_unknowns "balun_cal_reset_tb: end"

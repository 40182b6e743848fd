#!/bin/sh

cd "$(dirname "$0")/.." || exit 1
out=${SIGNOFF_DIR:-build/controller}
model=${MODEL_BUILD:-build/model}
params=params_typical.svh
mkdir -p "$out" || exit 1

fail() {
  echo "tb/run.sh: $*" >&2
  exit 1
}

figure() {
  line=$(grep -E "^$1 = [0-9]+$" "$2" | tail -n 1)
  [ -n "$line" ] || fail "no '$1' line in $2"
  echo "$line"
}

# model files
[ -f "$model/$params" ] || fail "$model/$params is missing; run 'make model-params CORNER=typical' first"
[ -f "$model/weights.svh" ] || fail "$model/weights.svh is missing; run 'make model-params CORNER=typical' first"

# controller bench around the model
python3 tb/vectors.py "$out/vectors.svh" || fail "vectors.py failed"
iverilog -g2012 -Wall -o "$out/controller.vvp" -s controller_tb \
  -I "$out" -I "$model" "-DNENSIGN_PARAMS=\"$params\"" \
  model/nensign_model.sv rtl/nensign_scan.sv tb/harness.sv tb/controller_tb.sv \
  > "$out/controller_compile.log" 2>&1 || { cat "$out/controller_compile.log" >&2; fail "controller bench does not compile"; }
timeout 600 vvp -n "$out/controller.vvp" > "$out/controller.log" 2>&1 || { cat "$out/controller.log" >&2; fail "controller bench stopped"; }

# reset test
iverilog -g2012 -Wall -o "$out/reset.vvp" -s reset_tb rtl/nensign_scan.sv tb/reset_tb.sv \
  > "$out/reset_compile.log" 2>&1 || { cat "$out/reset_compile.log" >&2; fail "reset test does not compile"; }
timeout 60 vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; fail "reset test stopped"; }

# figures
grep -hE "^(controller|reset|trip search):" "$out/controller.log" "$out/reset.log" | head -n 40
failures=$(figure failures "$out/controller.log") || exit 1
frames=$(figure frames "$out/controller.log") || exit 1
between=$(figure counts_between "$out/controller.log") || exit 1
unknown=$(figure unknown_outputs "$out/reset.log") || exit 1
checks=$(figure reset_checks "$out/reset.log") || exit 1
# a bench that checked nothing must not read as passed
[ "${frames#frames = }" -gt 0 ] || fail "the controller bench received no frame"
[ "${between#counts_between = }" -gt 0 ] || fail "no count fell between 0 and 256, so the test-mode frames checked nothing"
[ "${checks#reset_checks = }" -gt 0 ] || fail "the reset test made no check"
printf '%s\n' "$frames" "$between" "$failures" "$checks" "$unknown"

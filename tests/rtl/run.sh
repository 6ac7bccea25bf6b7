#!/usr/bin/env bash
# Logic tests in Icarus, Yosys read check, cosim build
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=()

# Compile and run one testbench, pass only on its own zero-failure line
run_bench() {
  local name=$1
  shift
  echo "== $name"
  if ! iverilog -g2012 -I tests/rtl -o "$work/$name.vvp" "$@"; then
    echo "   compile failed"
    failed+=("$name")
    return
  fi
  vvp -n "$work/$name.vvp" | tee "$work/$name.log"
  local status=${PIPESTATUS[0]}
  if [ "$status" -ne 0 ] || ! grep -Eq "checks = [1-9][0-9]*, failures = 0$" "$work/$name.log"; then
    failed+=("$name")
  fi
}

run_bench tdc_decoder tests/rtl/tdc_decoder_tb.sv rtl/tdc_decoder.sv
run_bench phase_detector tests/rtl/phase_detector_tb.sv rtl/phase_detector.sv rtl/tdc_decoder.sv
run_bench capture tests/rtl/capture_tb.sv rtl/phase_detector.sv rtl/tdc_decoder.sv
run_bench loop_filter tests/rtl/loop_filter_tb.sv rtl/loop_filter.sv rtl/lock_detect.sv
run_bench lock_detect tests/rtl/lock_detect_tb.sv rtl/lock_detect.sv
run_bench flyback_calibration tests/rtl/flyback_calibration_tb.sv rtl/flyback_calibration.sv
run_bench band_search tests/rtl/band_search_tb.sv rtl/band_search.sv
run_bench gain_normaliser tests/rtl/gain_normaliser_tb.sv rtl/gain_normaliser.sv
run_bench sequencer tests/rtl/sequencer_tb.sv rtl/sequencer.sv
run_bench reset tests/rtl/reset_tb.sv rtl/*.sv
run_bench top_loop tests/rtl/top_loop_tb.sv rtl/*.sv

# Synthesise the top, with no latch
echo "== yosys"
if yosys -q -l "$work/yosys.log" -p "read_slang rtl/*.sv --top umaret_logic; synth -top umaret_logic; check -assert; select -assert-none t:\$_DLATCH* t:\$dlatch t:\$adlatch t:\$_SR_* t:\$sr; tee -o $work/stat.txt stat" >/dev/null; then
  echo "   synthesised: $(grep -E '^ +[0-9]+ +cells$' "$work/stat.txt" | head -1 | xargs)"
else
  echo "   yosys failed"
  tail -20 "$work/yosys.log"
  failed+=(yosys)
fi

# Build the d_cosim wrapper the way a bench will
echo "== cosim build"
if iverilog -g2012 -DPRESET_ENABLE=1 -o "$work/umaret_cosim.vvp" benches/cosim/umaret_cosim.sv rtl/*.sv; then
  echo "   umaret_cosim.vvp built"
else
  failed+=(cosim)
fi

if [ ${#failed[@]} -ne 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
echo "all logic tests passed"

#!/usr/bin/env bash
# Block bench runner
set -euo pipefail

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
wire_scale=${WIRE_SCALE:-1.0}
# a run at another wire scale gets a folder of its own, so both can run side by side
case $wire_scale in
  1|1.0) run=$root/build/benches/$corner/$name ;;
  *) run=$root/build/benches/${corner}_wire$wire_scale/$name ;;
esac

# corner table
case $corner in
  tt)      process=TT; vdd=0.70;  temp=25;  rscale=1.00; cscale=1.00 ;;
  ss_hot)  process=SS; vdd=0.665; temp=125; rscale=1.15; cscale=1.15 ;;
  ss_cold) process=SS; vdd=0.665; temp=-40; rscale=0.85; cscale=1.15 ;;
  ff_cold) process=FF; vdd=0.735; temp=-40; rscale=0.85; cscale=0.85 ;;
  ff_hot_lv)       process=FF; vdd=0.665; temp=125; rscale=1.00; cscale=1.00 ;;
  ss_hot_rc_low)   process=SS; vdd=0.665; temp=125; rscale=0.85; cscale=0.85 ;;
  ss_cold_rc_low)  process=SS; vdd=0.665; temp=-40; rscale=0.85; cscale=0.85 ;;
  ff_cold_rc_high) process=FF; vdd=0.735; temp=-40; rscale=1.15; cscale=1.15 ;;
  *) echo "run_deck: unknown corner $corner" >&2; exit 2 ;;
esac

# run folder
rm -rf "$run"
mkdir -p "$run"
cat > "$run/header.sp" <<HDR
* $corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_$process.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$rscale
.param cscale=$cscale
.param wire_scale=$wire_scale
HDR
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$run/.spiceinit"
ln -s "$root/circuits" "$run/circuits"
ln -s "$root/benches" "$run/benches"
cp "$root/$deck" "$run/deck.sp"

# simulate
echo "run_deck: $name at $corner (wire_scale $wire_scale) in $run" >&2
cd "$run"
if ! ngspice -b deck.sp > run.log 2>&1; then
  echo "run_deck: ngspice failed, see $run/run.log" >&2
  exit 1
fi
if grep -qiE '^(error|.*fatal)|simulation interrupted|aborted|doAnalyses' run.log; then
  echo "run_deck: ngspice reported an error, see $run/run.log" >&2
  grep -iE 'error|fatal|abort' run.log | head -5 >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_.]* *= *[-+0-9.eE]+' run.log || true

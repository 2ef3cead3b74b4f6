#!/bin/sh
# Block bench at one corner

# Usage: benches/blocks/run_corner.sh CORNER DECK [RUN_DIR]
# CORNER is typical, slow_cold, fast_hot or fast_hot_low (ff, 1.08 V, 70 C).
set -e
corner=$1
deck=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
run_dir=${3:-$root/build/blocks/$corner}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

# pick the corner
case $corner in
  typical) mos=mos_tt; cap=cap_typ; vdd=1.2; temp=27 ;;
  slow_cold) mos=mos_ss; cap=cap_wcs; vdd=1.08; temp=0 ;;
  fast_hot) mos=mos_ff; cap=cap_bcs; vdd=1.32; temp=70 ;;
  fast_hot_low) mos=mos_ff; cap=cap_bcs; vdd=1.08; temp=70 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# rewrite the deck's typical lines and cell paths
mkdir -p "$run_dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run_dir/"
name=$(basename "$deck" .sp)
sed -e "s/ mos_tt\$/ $mos/" -e "s/ cap_typ\$/ $cap/" \
    -e "s/^\.param vdd=1.2\$/.param vdd=$vdd/" -e "s/^\.temp 27\$/.temp $temp/" \
    -e "s#\.\./\.\./cells/#$root/cells/#" "$deck" > "$run_dir/$name.sp"

# run and keep the log
echo "running $name at $corner in $run_dir"
cd "$run_dir"
ngspice -b "$name.sp" > "$name.log" 2>&1
if ! grep -E "^[a-z0-9_]+ = |^t = " "$name.log"; then
  echo "no figure printed by $name at $corner; see $run_dir/$name.log" >&2
  exit 1
fi
echo "done $name at $corner"

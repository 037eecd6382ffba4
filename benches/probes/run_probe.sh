#!/usr/bin/env bash
# Run a probe deck at one corner
set -euo pipefail
cd "$(dirname "$0")/../.."

deck=$1
corner=${2:-typ}
case $corner in
  typ) process=tt; vdd=3.3; temp=25 ;;
  slow) process=ss; vdd=3.0; temp=125 ;;
  *) echo "run_probe: corner is typ or slow" >&2; exit 2 ;;
esac
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
folder=build/probes/$(basename "$deck" .sp)${TAG:+_$TAG}/$corner
mkdir -p "$folder"

# give the deck the phase generator and, when named, a cell netlist
cp benches/phases.inc "$folder/phases.inc"
if [ -n "${CELL:-}" ]; then
  cp "$CELL" "$folder/cell.spice"
fi

# point the deck at the kit's models and set the corner
sed -E -e "s|^\.lib cornerMOShv\.lib mos_tt|.lib $models/cornerMOShv.lib mos_$process|" \
  -e "s|^\.temp 25$|.temp $temp|" \
  -e "s|^\.param vdd=3\.3$|.param vdd=$vdd|" "$deck" > "$folder/run.sp"

# load the kit's OSDI models through its own spiceinit
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
export PDK=ihp-sg13g2

echo "run_probe: $deck at $corner ($process, $vdd V, $temp C) in $folder"
(cd "$folder" && ngspice -b run.sp > run.log 2>&1)
grep -E '^[a-z0-9_]+ += ' "$folder/run.log" || true

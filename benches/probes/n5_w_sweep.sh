#!/usr/bin/env bash
# CPAL_BUF chain sweep
set -euo pipefail
cd "$(dirname "$0")/../.."

cell=cells/CPAL_BUF/CPAL_BUF.cell
schematic=cells/CPAL_BUF/CPAL_BUF.spice
n9_width=${N9_W:-0.50}
pulldown_width=${PULLDOWN_W:-}
pulldown_length=${PULLDOWN_L:-0.45}
tag=${TAG:-n9_${n9_width}${pulldown_width:+_pd_${pulldown_width}_${pulldown_length}}}
results=build/probes/sweep_${tag}${SCHEMATIC:+_schematic}.csv
mkdir -p build/probes
cp "$cell" "$cell.orig"
cp "$schematic" "$schematic.orig"
trap 'mv "$cell.orig" "$cell"; mv "$schematic.orig" "$schematic"' EXIT

# set N9, N10 and the pull-downs in both views
python3 - "$cell" "$schematic" "$n9_width" "$pulldown_width" "$pulldown_length" <<'PYTHON'
import re, sys
cell_path, schematic_path, n9_width, pulldown_width, pulldown_length = sys.argv[1:]
cell = open(cell_path).read()
for name in ("N9", "N10"):
    cell = re.sub(r'(name = "%s"\ntype = "sg13_hv_nmos"\nw = )[0-9.]+' % name, r"\g<1>" + n9_width, cell)
schematic = open(schematic_path).read()
schematic = re.sub(r"^(XN(9|10) .*? w=)[0-9.]+u", r"\g<1>%su" % n9_width, schematic, flags=re.M)
if pulldown_width:
    for name, drain, gate in (("N11", "X", "X_N"), ("N12", "X_N", "X")):
        cell += ('\n[[device]]\nname = "%s"\ntype = "sg13_hv_nmos"\nw = %s\nl = %s\n'
                 'drain = "%s"\ngate = "%s"\nsource = "VSS"\n' % (name, pulldown_width, pulldown_length, drain, gate))
    lines = ["* pull-downs of the rail that evaluates 0"]
    for name, drain, gate in (("N11", "X", "X_N"), ("N12", "X_N", "X")):
        lines.append("X%s %s %s VSS VSS sg13_hv_nmos m=1 w=%su l=%su ng=1" % (name, drain, gate, pulldown_width, pulldown_length))
    schematic = schematic.replace(".ends CPAL_BUF", "\n".join(lines) + "\n.ends CPAL_BUF")
open(cell_path, "w").write(cell)
open(schematic_path, "w").write(schematic)
PYTHON
cp "$schematic" "$schematic.base"

echo "n5_w,n9_w,pulldown,sites,corner,x_peak_v,x_n_peak_v,x_margin_v,swing_frac,low_frac,pattern_errors,stress_v,energy_fj" > "$results"
for width in "$@"; do
  log=build/probes/chain_${tag}_n5_${width}.log
  sed -E "/^X(N5|N6) /s/ w=[0-9.]+u/ w=${width}u/" "$schematic.base" > "$schematic"
  if [ -n "${SCHEMATIC:-}" ]; then
    sites=schematic
    log=build/probes/chain_${tag}_schematic_n5_${width}.log
    echo "$tag n5_w $width: simulate the schematic"
    signoff sim signoff/oxtrel.toml chain --schematic > "$log" 2>&1 || true
  else
    echo "$tag n5_w $width: generate"
    build/core/oxtrel cell --rules rules/sg13g2_hv.toml "$cell" \
      --gds build/gds/CPAL_BUF.gds --lef build/lef/CPAL_BUF.lef -p n5_w="$width"
    size=$(awk '/SIZE/ {print $2; exit}' build/lef/CPAL_BUF.lef)
    sites=$(awk -v size="$size" 'BEGIN {printf "%d", size/0.48 + 0.5}')

    echo "$tag n5_w $width: extract and simulate ($sites sites)"
    signoff extract signoff/oxtrel.toml CPAL_BUF
    signoff sim signoff/oxtrel.toml chain > "$log" 2>&1 || true
    cp build/extracted/CPAL_BUF.spice "build/probes/CPAL_BUF_${tag}_n5_${width}.spice"
  fi

  # collect the figures of each corner
  for corner in typ slow; do
    line=$(grep "^chain $corner:" "$log" || echo "")
    row="$width,$n9_width,${pulldown_width:+$pulldown_width/$pulldown_length},$sites,$corner"
    for figure in x_peak_v x_n_peak_v x_margin_v swing_frac low_frac pattern_errors stress_v energy_fj; do
      row="$row,$(echo "$line" | grep -oE "(^|, )$figure=[-0-9.e+]+" | head -1 | sed 's/.*=//')"
    done
    echo "$row" | tee -a "$results"
  done
done
rm -f "$schematic.base"

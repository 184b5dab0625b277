#!/usr/bin/env bash
set -euo pipefail
usage="usage: blockbench.sh CORNER bench/blocks/NAME.sp [PARAM=VALUE ...]: runs the deck at the corner in build/blocks/NAME/CORNER/ (NAME/CORNER_PARAM_VALUE/ with parameters) with the kit's corner libraries, .temp and .param vdd after its title, each PARAM=VALUE in place of the deck's own .param PARAM line (rate=2 halves IREF where the deck has rate), and prints its figures"
corner=${1:?$usage}; deck=${2:?$usage}; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$deck" ] || { echo "blockbench: no deck $deck" >&2; exit 2; }
: "${PDK_ROOT:?blockbench: PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
# the three corners of signoff/scamp.limits.toml, the crossings of the ranges, the MOS skews
case $corner in
  tt)          mos=tt; pas=typ; vdd=1.2;  temp=27 ;;
  ss_cold)     mos=ss; pas=wcs; vdd=1.08; temp=0 ;;
  ff_hot)      mos=ff; pas=bcs; vdd=1.32; temp=85 ;;
  ff_hot_lowv) mos=ff; pas=bcs; vdd=1.08; temp=85 ;;   # crossing: fast and hot at low supply
  ss_cold_bcs) mos=ss; pas=bcs; vdd=1.08; temp=0 ;;    # crossing: slow transistors, fast passives
  ff_hot_wcs)  mos=ff; pas=wcs; vdd=1.32; temp=85 ;;   # crossing: fast transistors, slow passives
  sf_cold)     mos=sf; pas=typ; vdd=1.08; temp=0 ;;    # crossings: NMOS and PMOS skewed apart, at
  sf_hot)      mos=sf; pas=typ; vdd=1.32; temp=85 ;;   # each end of the supply and temperature
  fs_cold)     mos=fs; pas=typ; vdd=1.08; temp=0 ;;
  fs_hot)      mos=fs; pas=typ; vdd=1.32; temp=85 ;;
  *) echo "blockbench: unknown corner '$corner' (tt ss_cold ff_hot ff_hot_lowv ss_cold_bcs ff_hot_wcs sf_cold sf_hot fs_cold fs_hot)" >&2; exit 2 ;;
esac
name=$(basename "$deck" .sp)
run=$corner
edits=()
for a in "$@"; do
  [[ $a =~ ^([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+[a-zA-Z]*)$ ]] || { echo "blockbench: '$a' is not PARAM=VALUE" >&2; echo "$usage" >&2; exit 2; }
  p=${BASH_REMATCH[1]}; v=${BASH_REMATCH[2]}
  grep -qiE "^\.param +$p *=" "$deck" || { echo "blockbench: $deck has no .param $p" >&2; exit 2; }
  edits+=(-e "s#^\.param \+$p *=.*#.param $p=$v#I")
  run=${run}_${p}_$v
done
out=$root/build/blocks/$name/$run
mkdir -p "$out"
[ "$pas" = typ ] && dio=tt || dio=$mos
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$pas"
  echo ".lib $models/cornerCAP.lib cap_$pas"
  echo ".lib $models/cornerDIO.lib dio_$dio"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck" | sed -e "s#^\.include \(\.\./\.\./\)\?netlist/#.include $root/netlist/#" "${edits[@]}"
} > "$out/run.sp"
init=$out/init; mkdir -p "$init"
{ echo "set num_threads=1"; for f in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $f"; done; } > "$init/.spiceinit"
cd "$out"
SPICE_USERINIT_DIR=$init ngspice -b run.sp > run.log 2>&1 || { echo "blockbench: ngspice failed, see $out/run.log" >&2; exit 1; }
if grep -qE "^(Error|ERROR)|Timestep too small|aborted" run.log; then
  grep -E "^(Error|ERROR)|Timestep too small|aborted" run.log | head -5 >&2
  echo "blockbench: the run had errors, see $out/run.log" >&2; exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_(),.]* *= " run.log || { echo "blockbench: no figure printed, see $out/run.log" >&2; exit 1; }

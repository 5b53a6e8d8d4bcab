#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# spice_run.sh  Run one block deck at a kit corner
# ----------------------------------------------------------------------------
# usage: scripts/spice_run.sh DECK [CORNER] [OUTDIR]
set -euo pipefail

deck=$(realpath "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
out=${3:-$root/build/blocks/$(basename "$deck" .sp)/$corner}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

# corner table
case $corner in
  tt)        mos=tt; pas=typ; vdd=2.5;  temp=27  ;;
  slow_hot)  mos=ss; pas=wcs; vdd=2.25; temp=120 ;;
  fast_cold) mos=ff; pas=bcs; vdd=2.75; temp=-20 ;;
  slow_cold) mos=ss; pas=wcs; vdd=2.25; temp=-20 ;;
  fast_hot)  mos=ff; pas=bcs; vdd=2.75; temp=120 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
dio=$mos

mkdir -p "$out"
cd "$out"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set numdgt=10"
  for f in "$osdi"/*.osdi; do echo "osdi $f"; done
  echo "setcs sourcepath = ( \$sourcepath '$root' )"
} > .spiceinit
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerMOShv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$pas"
  echo ".lib $models/cornerCAP.lib cap_$pas"
  echo ".lib $models/cornerHBT.lib hbt_$pas"
  echo ".lib $models/cornerDIO.lib dio_$dio"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck"
} > run.sp
SPICE_USERINIT_DIR=$out PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
# a singular-matrix warning of the first Newton pass is recovered by gmin stepping
if grep -qiE '^error|fatal|timestep too small|aborted|could not be simulated' run.log; then
  grep -iE '^error|fatal|timestep|aborted|could not' run.log | head >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log || true

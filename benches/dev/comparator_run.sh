#!/bin/sh
# ============================================================================
# comparator_run.sh : run a comparator bench at one corner
# ============================================================================
# usage: comparator_run.sh BENCH CORNER OUTDIR [FILE NAME]
#   BENCH  comparator_tb (offset, 20 samples), comparator_dyn_tb or
#          comparator_load_tb
#   CORNER tt, ss_cold or ff_hot, as in the sign-off configuration, or
#          the crossing ss_cold_bcs (ss, 1.08 V, -40 C, passives bcs)
#   VCMIN  (environment) overrides the IF pins' common mode
#   FILE NAME  the comparator that comparator_load_tb puts on the pins
#          (default spice/comparator.sp, subcircuit comparator)
# The bench's corner.inc (models, temperature, supply) is written into
# OUTDIR, and ngspice runs there with the kit's OSDI models.
set -e
here=$(cd "$(dirname "$0")" && pwd)
bench=$1 corner=$2 out=$3 loadfile=${4:-} loadname=${5:-comparator}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $bench in
  comparator_tb) mos=_mismatch ;;
  *)             mos= ;;
esac
# The last field is the IF pins' common mode at the operating point of the
# offset search (tt and ff_hot sample 1, ss_cold sample 18).
case $corner in
  tt)      set -- tt 27  1.2  typ 0.415 ;;
  ss_cold) set -- ss -40 1.08 wcs 0.537 ;;
  ff_hot)  set -- ff 85  1.32 bcs 0.46 ;;
  ss_cold_bcs) set -- ss -40 1.08 bcs 0.30 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
[ -n "${VCMIN:-}" ] && set -- $1 $2 $3 $4 $VCMIN
mkdir -p "$out"
cat > "$out/corner.inc" <<INC
* corner $corner
.lib $models/cornerMOSlv.lib mos_$1$mos
.lib $models/cornerRES.lib res_$4$mos
.lib $models/cornerCAP.lib cap_$4$mos
.param vdd=$3 vcmin=$5
.temp $2
INC
{
  [ -n "$loadfile" ] && echo ".include $(cd "$(dirname "$loadfile")" && pwd)/$(basename "$loadfile")"
  echo ".subckt cmpload inp inn clk clk_en out vdd vss"
  echo "x1 inp inn clk clk_en out vdd vss $loadname"
  echo ".ends cmpload"
} > "$out/load.inc"
cat > "$out/.spiceinit" <<INIT
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
set num_threads=1
INIT
cd "$out"
ngspice -b "$here/$bench.sp" > run.log 2>&1

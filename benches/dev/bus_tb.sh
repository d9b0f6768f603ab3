#!/bin/sh
# ============================================================================
# bus_tb.sh : LO drive into the extracted gate-bus load
# ============================================================================
# usage: bus_tb.sh CORNER CONFIGS   (tt, ss_cold or ff_hot; CONFIGS a
# file of "wdp wdn wnen wswu wplo wswl cbus wnlo" lines, each a value with
# its unit; configuration 0 is always the first cut's widths on 50 fF)
# The mixer schematic with each gate bus loaded by a lumped capacitor of
# the merged extraction's wiring (cbus, to ground), mixer nodes and RF
# nodes held by sources. Prints per configuration the gate peak, the time
# each pulse spends within 50 mV of vdd, the overlap at vdd/2, the current
# each quad passes and the buffers' supply power. Development only:
# writes build/dev/bus/CORNER; fails when no configuration printed.
set -e
corner=$1; configs=${2:-}
[ -r "$configs" ] || { echo "usage: bus_tb.sh CORNER CONFIGS" >&2; exit 2; }
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/dev/bus/$corner
mkdir -p "$out"
m=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)      mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=27 ;;
  ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
  ff_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
  *)       echo "bus_tb.sh: unknown corner $corner" >&2; exit 2 ;;
esac
sed 's/^\.ends mixer/cbus0 g0 vss {cbus}\ncbus90 g90 vss {cbus}\ncbus180 g180 vss {cbus}\ncbus270 g270 vss {cbus}\n.ends mixer/' \
    "$root/spice/mixer.sp" > "$out/mixer_bus.sp"
sed -i 's/^\.subckt mixer .*/& cbus=50f/' "$out/mixer_bus.sp"
{
cat <<HEAD
bus_tb : LO drive into the gate-bus load at $corner
.lib $m/cornerMOSlv.lib $mos
.lib $m/cornerRES.lib $res
.lib $m/cornerCAP.lib $cap
.option seed=1 method=gear reltol=1e-3
.temp $temp
.param vdd=$vdd
.include mixer_bus.sp
.include $root/benches/common/surroundings.sp
vsup  vdd 0 {vdd}
ven   en  0 {vdd}
xlo   lo0 lo90 lo180 lo270 lo_quad flo=2.438e9
cl0   lo0   0 20f
cl90  lo90  0 20f
cl180 lo180 0 20f
cl270 lo270 0 20f
vrn   rf_n 0 0.65
vrp   rf_p 0 0.20
vip   mip 0 0.33
vin   min 0 0.33
vqp   mqp 0 0.33
vqn   mqn 0 0.33
xmix  rf_p rf_n lo0 lo90 lo180 lo270 en mip min mqp mqn vdd 0 mixer
.control
set numdgt=5
save v(vdd) v(xmix.g0) v(xmix.g90) i(vrn) i(vrp) i(vsup)
let tlo = 1/2.438e9
let tw0 = 5*tlo
let tw1 = 7*tlo
HEAD
echo "compose cwdp values 4.5u $(awk 'NF==8{printf "%s ",$1}' $configs)"
echo "compose cwdn values 4.5u $(awk 'NF==8{printf "%s ",$2}' $configs)"
echo "compose cwnen values 16u $(awk 'NF==8{printf "%s ",$3}' $configs)"
echo "compose cwswu values 45u $(awk 'NF==8{printf "%s ",$4}' $configs)"
echo "compose cwplo values 10u $(awk 'NF==8{printf "%s ",$5}' $configs)"
echo "compose cwswl values 30u $(awk 'NF==8{printf "%s ",$6}' $configs)"
echo "compose cwbus values 50f $(awk 'NF==8{printf "%s ",$7}' $configs)"
echo "compose cwnlo values 12u $(awk 'NF==8{printf "%s ",$8}' $configs)"
cat <<'BODY'
let nc = length(cwdp)
let k = 0
while k lt nc
  let a = cwdp[k]
  let b = cwdn[k]
  let c = cwnen[k]
  let d = cwswu[k]
  let e = cwplo[k]
  let f = cwswl[k]
  let g = cwbus[k]
  let h = cwnlo[k]
  alterparam mixer wnlo=$&h
  alterparam mixer cbus=$&g
  alterparam mixer wplo=$&e
  alterparam mixer wdp=$&a
  alterparam mixer wdn=$&b
  alterparam mixer wnen=$&c
  alterparam mixer wswu=$&d
  alterparam mixer wswl=$&f
  reset
  tran 0.5p 2.9n
  let vd = v(vdd)[0]
  let th = vd/2
  let tfull = vd - 0.05
  let gpk = 0
  let iup = 0
  let ilo = 0
  let isup = 0
  let tr = -1
  let tf = -1
  let tr90 = -1
  let tu = -1
  let td = -1
  meas tran gpk max v(xmix.g0) from=$&tw0 to=$&tw1
  meas tran iup avg i(vrn) from=$&tw0 to=$&tw1
  meas tran ilo avg i(vrp) from=$&tw0 to=$&tw1
  meas tran isup avg i(vsup) from=$&tw0 to=$&tw1
  meas tran tr when v(xmix.g0)=$&th rise=1 td=$&tw0
  meas tran tf when v(xmix.g0)=$&th fall=1 td=$&tr
  meas tran tr90 when v(xmix.g90)=$&th rise=1 td=$&tr
  let twide = 0
  if gpk gt tfull
    meas tran tu when v(xmix.g0)=$&tfull rise=1 td=$&tw0
    meas tran td when v(xmix.g0)=$&tfull fall=1 td=$&tu
    let twide = 1e12*(td - tu)
  end
  let ov = 1e12*(tf - tr90)
  let pw = 1e12*(tf - tr)
  let iup_ma = -1e3*iup
  let ilo_ma = 1e3*ilo
  let buf_mw = -1e3*vd*isup
  echo "cfg $&k wdp $&a wdn $&b wnen $&c wswu $&d wplo $&e wswl $&f cbus $&g wnlo $&h peak $&gpk full_ps $&twide pw_ps $&pw ov_ps $&ov up_ma $&iup_ma lo_ma $&ilo_ma buf_mw $&buf_mw"
  let k = k + 1
end
.endc
.end
BODY
} > "$out/bus_tb.sp"
osdi=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi
{ printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\n'
  for f in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$f.osdi"; done; } > "$out/.spiceinit"
cd "$out" && SPICE_USERINIT_DIR=$out ngspice -b bus_tb.sp > bus_tb.log 2>&1 || true
grep '^cfg' bus_tb.log || { tail -20 bus_tb.log; exit 1; }

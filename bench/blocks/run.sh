#!/usr/bin/env bash
# ==============================================================================
# run.sh -- one block testbench at one corner, plain ngspice
# ==============================================================================
# usage: bench/blocks/run.sh CORNER DECK [RUNDIR] [SEED]
#   CORNER        tt, ss, ff (the locked corners), tt_mm (mismatch on), tt_0c,
#                 tt_105c, or a crossed corner (below)
#   RING_NETLIST  the ring's extracted netlist, in place of spice/ilo_ring.spice
set -euo pipefail
corner=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(readlink -f "$2")
run=${3:-$root/build/blocks/$(basename "$deck" .sp)_$corner}
seed=${4:-1}
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# The locked ss and ff corners move supply, temperature and passives together
# with the transistors. The crossed corners break those pairings inside the same
# ranges (1.71 to 1.89 V, 0 to 105 C) and are run outside sign-off.
#   ss_0c       slow and cold, where low-overdrive stages are slowest
#   ff_105c_lv  fast and hot at low supply, fast devices with the least headroom
#   ff_105c     fast and hot at high supply, the locked ff corner at the other end
#               of the temperature range, because the ring's code-0 frequency
#               rises with temperature at tt
#   ss_rclo     slow transistors with low resistors and capacitors
#   ff_rchi     fast transistors with high resistors and capacitors, so the
#               I-DAC reference current and the transistors pull apart
#   sf_105c_lv  slow NMOS and fast PMOS on the slow corner's supply and temperature,
#   fs_105c_lv  and the reverse, where edges are slowest, so an N/P imbalance costs
#               the most duty cycle

# process, res/cap, rescap file, temperature, supply, mismatch
case $corner in
  tt)         set -- tt nom  res_typical__cap_typical 27  1.80 0 ;;
  ss)         set -- ss high res_high__cap_high       105 1.71 0 ;;
  ff)         set -- ff low  res_low__cap_low         0   1.89 0 ;;
  tt_mm)      set -- tt nom  res_typical__cap_typical 27  1.80 1 ;;
  tt_0c)      set -- tt nom  res_typical__cap_typical 0   1.80 0 ;;
  tt_105c)    set -- tt nom  res_typical__cap_typical 105 1.80 0 ;;
  ss_0c)      set -- ss high res_high__cap_high       0   1.71 0 ;;
  ff_105c_lv) set -- ff low  res_low__cap_low         105 1.71 0 ;;
  ff_105c)    set -- ff low  res_low__cap_low         105 1.89 0 ;;
  ss_rclo)    set -- ss low  res_low__cap_low         105 1.71 0 ;;
  ff_rchi)    set -- ff high res_high__cap_high       0   1.89 0 ;;
  sf_105c_lv) set -- sf nom  res_typical__cap_typical 105 1.71 0 ;;
  fs_105c_lv) set -- fs nom  res_typical__cap_typical 105 1.71 0 ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
[ -d "$lib" ] || { echo "run.sh: no SKY130 models at $lib" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Ring netlist
# ------------------------------------------------------------------------------
# The extracted netlist is the one that signoff simulates for the drawn ring
# (signoff extract signoff/lane.toml ilo_ring). It must define ilo_ring and
# carry capacitors, which the schematic has none of.
ring=$root/spice/ilo_ring.spice
if [ -n "${RING_NETLIST:-}" ]; then
  ring=$(readlink -m "$RING_NETLIST")
  [ -s "$ring" ] || { echo "run.sh: no ring netlist at $ring" >&2; exit 2; }
  grep -Eqi '^\.subckt +ilo_ring ' "$ring" || { echo "run.sh: $ring defines no ilo_ring" >&2; exit 2; }
  grep -Eqi '^c' "$ring" || { echo "run.sh: $ring carries no extracted capacitance" >&2; exit 2; }
fi

mkdir -p "$run"
{
  head -n 1 "$deck"
  echo ".param MC_MM_SWITCH=$6 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in parameters_fet_$1 parameters_res_$2 parameters_cap_$2 models_global models_fet \
           models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $lib/continuous/$f.spice"
  done
  echo ".include $lib/corners/$1.spice"
  echo ".include $lib/corners/$1/specialized_cells.spice"
  echo ".include $lib/rescap/$3.spice"
  echo ".include $lib/rescap/$3__lin.spice"
  echo ".option seed=$seed"
  echo ".temp $4"
  echo ".param vdd=$5"
  for f in "$root"/spice/*.spice; do
    [ "$f" = "$root/spice/ilo_ring.spice" ] && f=$ring
    echo ".include $f"
  done
  tail -n +2 "$deck"
} > "$run/run.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath %s )\n' \
  "$root" > "$run/.spiceinit"
cd "$run"
ngspice -b run.sp > run.log 2>&1 || { echo "run.sh: ngspice failed, see $run/run.log" >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z_0-9]* += +[-+0-9.eE]+$' run.log || true

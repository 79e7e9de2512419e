#!/usr/bin/env bash
# ============================================================================
# header.sh  model header for decks run outside signoff
# ============================================================================
# Writes the same continuous-model includes that signoff's header holds, for
# sizing decks only. Signoff benches take $SIGNOFF_HEADER instead.
set -eu
corner=${1:-tt}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
[ -d "$kit" ] || { echo "header.sh: no kit at $kit" >&2; exit 1; }

case $corner in
  tt) res=nom;  cap=nom;  rescap=res_typical__cap_typical; temp=27;  vdd=1.8  ;;
  ss) res=high; cap=high; rescap=res_high__cap_high;       temp=105; vdd=1.71 ;;
  ff) res=low;  cap=low;  rescap=res_low__cap_low;         temp=-40; vdd=1.89 ;;
  *)  echo "header.sh: unknown corner $corner" >&2; exit 1 ;;
esac

cat <<HEADER
* $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$corner.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$corner.spice
.include $kit/corners/$corner/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER

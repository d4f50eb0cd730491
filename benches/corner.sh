#!/usr/bin/env bash
# corner header for the block decks, with the same model files and conditions as sign-off's
set -euo pipefail
combined=${PDK_ROOT:?}/sky130A/libs.tech/combined
case "$1" in
    tt) fet=tt res=nom cap=nom rescap=res_typical__cap_typical vdd=1.8 temp=27 ;;
    ss) fet=ss res=high cap=high rescap=res_high__cap_high vdd=1.71 temp=105 ;;
    ff) fet=ff res=low cap=low rescap=res_low__cap_low vdd=1.89 temp=-40 ;;
    ss_cold) fet=ss res=high cap=high rescap=res_high__cap_high vdd=1.71 temp=-40 ;;
    *) echo "corner.sh: unknown corner $1" >&2; exit 1 ;;
esac
cat <<END
* $1
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $combined/continuous/parameters_fet_$fet.spice
.include $combined/continuous/parameters_res_$res.spice
.include $combined/continuous/parameters_cap_$cap.spice
END
for models in global fet bjt diodes resistors capacitors; do
    echo ".include $combined/continuous/models_$models.spice"
done
cat <<END
.include $combined/corners/$fet.spice
.include $combined/corners/$fet/specialized_cells.spice
.include $combined/rescap/$rescap.spice
.include $combined/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
END

#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# corner_run.sh    one block bench at one corner
# ----------------------------------------------------------------------------
# usage: benches/blocks/corner_run.sh BENCH PROCESS VDD TEMP PASSIVES TAG
#   for example: benches/blocks/corner_run.sh ref_rx ss 1.14 -40 wcs ss_cold_wcs
# The bench is copied to build/crossings/BENCH_tb.TAG.sp with its corner lines
# replaced, and run there by ngspice on one thread. The log is beside it.
set -euo pipefail

if [ $# -ne 6 ]; then
    echo "usage: $0 BENCH PROCESS VDD TEMP PASSIVES TAG" >&2
    exit 2
fi
bench=$1 process=$2 vdd=$3 temp=$4 passives=$5 tag=$6
root=$(cd "$(dirname "$0")/../.." && pwd)
source_deck=$root/benches/blocks/${bench}_tb.sp
work=$root/build/crossings
deck=$work/${bench}_tb.$tag.sp
log=$work/${bench}_tb.$tag.log
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

# ---- checks -----------------------------------------------------------------
case $process in tt|ss|ff) ;; *) echo "unknown process $process" >&2; exit 2 ;; esac
case $passives in typ|wcs|bcs) ;; *) echo "unknown passives $passives" >&2; exit 2 ;; esac
[ -f "$source_deck" ] || { echo "no bench $source_deck" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 2; }

# ---- deck at the corner -----------------------------------------------------
# The deck stays two folders below the root, so its relative includes hold.
mkdir -p "$work"
sed -e "s/ mos_tt$/ mos_$process/" \
    -e "s/ res_typ$/ res_$passives/" \
    -e "s/ cap_typ$/ cap_$passives/" \
    -e "/ cap_$passives$/a .lib $models/models/cornerHBT.lib hbt_$passives" \
    -e "s/^\.temp 27$/.temp $temp/" \
    -e "s/^\.param vdd=1\.2$/.param vdd=$vdd/" \
    "$source_deck" > "$deck"

# Every corner line must have been replaced, else the run is not at the corner.
for line in "mos_$process" "res_$passives" "cap_$passives" "hbt_$passives" \
            "^\.temp $temp$" "^\.param vdd=$vdd$"; do
    if [ "$(grep -c -e "$line" "$deck")" -ne 1 ]; then
        echo "corner line $line not set in $deck" >&2
        exit 1
    fi
done

# Two runs may share the folder, so the init file is replaced in one step.
cat > "$work/.spiceinit.$$" <<EOF
set num_threads=1
osdi '$models/osdi/psp103.osdi'
osdi '$models/osdi/psp103_nqs.osdi'
osdi '$models/osdi/r3_cmc.osdi'
osdi '$models/osdi/mosvar.osdi'
EOF
mv -f "$work/.spiceinit.$$" "$work/.spiceinit"

# ---- run --------------------------------------------------------------------
# ngspice can end with status 0 after an error, so the log is read as well.
echo "$bench $tag: $process $vdd V $temp C $passives, started $(date -u '+%Y-%m-%d %H:%M') UTC"
cd "$work"
status=0
ngspice -b "$(basename "$deck")" > "$log" 2>&1 || status=$?
if [ $status -ne 0 ] || grep -qiE "^\s*error|fatal|aborted|singular matrix|timestep too small" "$log"; then
    echo "$bench $tag: ngspice failed, see $log" >&2
    exit 1
fi
echo "$bench $tag: ended $(date -u '+%Y-%m-%d %H:%M') UTC, log $log"

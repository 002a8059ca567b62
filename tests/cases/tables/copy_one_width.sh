#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# copy_one_width.sh    rows of the one-width tables for tables.test
# ------------------------------------------------------------------------------
# Copies rows of the tables that held one 10 um finger a device (make tables at d282107)
# into one_width.csv: every device at tt_1v2 and fs_1v2, L 0.5 um, 27 C, VSB 0.2 V,
# VDS 0.5 V, VGS from 0 in 0.2 V steps and the sub-grid VGS 0.6 V. Usage:
#   tests/cases/tables/copy_one_width.sh DIR    (DIR: the tables of that build)
set -euo pipefail
dir=${1:?usage: copy_one_width.sh TABLE_DIR}
out=$(dirname "$0")/one_width.csv
{
    echo "# copied by tests/cases/tables/copy_one_width.sh from make tables at d282107 (one 10 um finger a device)"
    echo "# device,corner, then the row as that table wrote it"
    for device in nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt; do
        for corner in tt_1v2 fs_1v2; do
            grep -E '^0\.5e-6,27,0\.2,0\.5,(0|0\.2|0\.4|0\.6|0\.8|1),' "$dir/$device/$corner.csv" \
                | sed "s/^/$device,$corner,/"
        done
    done
} > "$out"

#!/bin/sh
# osc bench on Magic's flat extraction and on the merged copy, at one corner
set -e
corner=${1:-sf_cold}
work=$(mktemp -d /tmp/review_layout_flat.XXXXXX)
rsync -a --exclude build/signoff --exclude build/studies ./ "$work/"
cd "$work"
sed 's#extracted = "build/reduced/osc_core.spice"#extracted = "build/extracted/osc_core.spice"#' signoff/osc.toml > signoff/osc_flat.toml
nice -n 10 signoff sim signoff/osc.toml osc --corner "$corner" --samples 0 --at io=20n -j 1 --out "$work/merged" | grep -E "^osc|thd_20n,|freq_20n,"
nice -n 10 signoff sim signoff/osc_flat.toml osc --corner "$corner" --samples 0 --at io=20n -j 1 --out "$work/flat" | grep -E "^osc|thd_20n,|freq_20n,"

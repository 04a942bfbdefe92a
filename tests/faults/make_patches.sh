#!/usr/bin/env bash
# writes the planted fault patches from the committed sources
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

plant() {
    local file=$1 out=$2 text=$3 edit=$4
    mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
    cp "$file" "$work/a/$file"
    sed -e "$edit" "$file" > "$work/b/$file"
    if cmp -s "$work/a/$file" "$work/b/$file"; then
        echo "make_patches: $out changes nothing in $file" >&2
        exit 1
    fi
    {
        printf '%s\n' "$text"
        echo
        (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true)
    } > "tests/faults/$out"
}

plant zipfa/pcells/fa_cmos.py cut_cmos_con.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the con track of
zipfa_fa_cmos_1 stops short of the carry inverter's gate, which cuts the con
node in the layout. lvs must fail." \
's/^    track(canvas, centre\[4\] - CONT \/ 2 - ENDCAP, con + CONT, rows.channel)$/    track(canvas, centre[5], con + CONT, rows.channel)/'

plant lef/zipfa_fa_cmos_1.lef lef_sum_carry_swap.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the S and CO pins
of zipfa_fa_cmos_1 exchange their names in the LEF abstract, so each pin lies
on the other net. lef must fail." \
's/^  PIN CO$/  PIN @/; s/^  END CO$/  END @/; s/^  PIN S$/  PIN CO/; s/^  END S$/  END CO/; s/^  PIN @$/  PIN S/; s/^  END @$/  END S/'

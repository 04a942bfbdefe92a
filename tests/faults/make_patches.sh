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

# patches over the files of one cell in PAIR_FILES, written apart from plant()
pair_start() {
    local dir=$1 file
    for file in "${PAIR_FILES[@]}"; do
        mkdir -p "$dir/a/$(dirname "$file")" "$dir/b/$(dirname "$file")"
        cp "$file" "$dir/a/$file"
    done
}

pair_check() {
    local dir=$1 file=$2 count=$3 message=$4
    [ "$(diff "$dir/a/$file" "$dir/b/$file" | grep -c '^<')" -eq "$count" ] ||
        { echo "make_patches: $message" >&2; exit 1; }
}

pair_write() {
    local dir=$1 out=$2 text=$3 file
    {
        printf '%s\n' "$text"
        echo
        for file in "${PAIR_FILES[@]}"; do
            (cd "$dir" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true)
        done
    } > "tests/faults/$out"
}

plant zipfa/pcells/fa_cmos.py cut_cmos_con.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the con track of
zipfa_fa_cmos_1 stops short of the carry inverter's gate, which cuts the con
node in the layout. lvs must fail." \
's/^    ("bottom", "track", "channel", ("pickup", "con", -ENDCAP), ("gap", "b_mid", CONT)),$/    ("bottom", "track", "channel", ("centre", "a_mid"), ("gap", "b_mid", CONT)),/'

plant lef/zipfa_fa_cmos_1.lef lef_sum_carry_swap.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the S and CO pins
of zipfa_fa_cmos_1 exchange their names in the LEF abstract, so each pin lies
on the other net. lef must fail." \
's/^  PIN CO$/  PIN @/; s/^  END CO$/  END @/; s/^  PIN S$/  PIN CO/; s/^  END S$/  END CO/; s/^  PIN @$/  PIN S/; s/^  END @$/  END S/'

plant block/adders.v block_carry_cut.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: bit 4 of the
zipfa_fa_cmos_1 ripple adder takes the block's carry in instead of the carry
of bit 3. The gate-level simulation must fail." \
's/^          \.CI(carry\[i\]),$/          .CI(i == 4 ? carry[0] : carry[i]),/'

plant block/adders.v block_one_sum.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the carry out
register of the zipfa_fa_cmos_1 ripple adder takes a low for the one operand
set 0xFF + 0x01 with carry in, so exactly one of the block's sums is wrong.
The gate-level simulation must fail." \
's/^  always @(posedge clk) {co_cmos, s_cmos} <= {co_cmos_d, s_cmos_d};$/  always @(posedge clk) {co_cmos, s_cmos} <= {co_cmos_d \& ~(a_q == 8'"'"'hFF \&\& b_q == 8'"'"'h01 \&\& ci_q), s_cmos_d};/'

plant zipfa/pcells/fa_zipper.py cut_zipper_node.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the metal1 track
that joins the two contacts of the bridge node q of zipfa_fa_zipper_1 is left
out, which cuts q in the layout. lvs must fail." \
'/^        ("bottom", "track", y\["q"\], ("gap", "b_par"), ("gap", "a_ser", CONT)),$/d'

plant zipfa/pcells/fa_multi.py cut_multi_node.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the metal1 track
that joins the two contacts of the bridge node p of zipfa_fa_multi_1 is left
out, which cuts p in the layout. lvs must fail." \
'/^        ("bottom", "lane", "n", 1, \[("before", "an1"), ("gap", "cn")\]),$/d'

# patches over the schematic and the PCell of zipfa_fa_multi_1
PAIR_FILES=(cells/zipfa_fa_multi_1.spice zipfa/pcells/fa_multi.py)

multi_keep="$work/multi_keeper"
pair_start "$multi_keep"
sed -e '/^XP8 c cb VDD VDD /d' -e '/^XP12 sn sb VDD VDD /d' -e '/^XP13 x sb VDD VDD /d' \
    cells/zipfa_fa_multi_1.spice > "$multi_keep/b/cells/zipfa_fa_multi_1.spice"
sed -e 's/^\(        Column("ck", \)\[("cb", "tp", "tp")\]/\1[]/' \
    -e 's/^\(        Column("kx", \)\[("sb", "tp", "tp")\]/\1[]/' \
    -e 's/^\(        Column("ksn", \)\[("sb", "tp", "tp")\]/\1[]/' \
    -e '/^            ("top", "diffusion", ("left", column, -POLY_TO_ACTIV), ("right", column, POLY_TO_ACTIV),$/,+1d' \
    -e 's/^            ("top", "diffusion", ("right", column, POLY_TO_ACTIV), ("gap", column, NARROW_SHIFT + CONT + ENCLOSURE),$/            ("top", "diffusion", ("right", column, -0.2), ("gap", column, NARROW_SHIFT + CONT + ENCLOSURE),/' \
    -e '/^    pickup("ck", TOP_X)$/d' -e '/^    pickup("kx", TOP_LOW)$/d' -e '/^    pickup("ksn", TOP_LOW)$/d' \
    zipfa/pcells/fa_multi.py > "$multi_keep/b/zipfa/pcells/fa_multi.py"
pair_check "$multi_keep" cells/zipfa_fa_multi_1.spice 3 \
    "multi_keeper_removed.patch does not remove exactly XP8, XP12 and XP13"
pair_check "$multi_keep" zipfa/pcells/fa_multi.py 9 "multi_keeper_removed.patch misses a line of zipfa/pcells/fa_multi.py"
pair_write "$multi_keep" multi_keeper_removed.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: the three keeper
PMOS of zipfa_fa_multi_1 (XP8 on c, XP12 on sn and XP13 on x) are left out of
its schematic, and its PCell draws no keeper gates, with the diffusion cut where
they stood. The pad right of each keeper reaches into the place of its gate, so
that the lone c pad of the carry keeper keeps the kit's least diffusion area.
In state 000 x then leaks onto the discharged carry node through
XN10 to XN12, with sn following it through M6, until sb rises and S_N falls, so
spec row multi_retention_s_n_high must fail."

m6="$work/m6"
pair_start "$m6"
sed -e '/^X[A-Z0-9]* /s/ x / sn /g' -e '/^X[A-Z0-9]* /s/ x / sn /g' \
    cells/zipfa_fa_multi_1.spice > "$m6/b/cells/zipfa_fa_multi_1.spice"
sed -e 's/^        ("top", "spot", ("gap", "m6"), p_contact),$/&\n        ("top", "track", p_contact, (x_kx[0], x_kx[1], x_kx[2] - ENDCAP), ("gap", "m6", CONT + ENDCAP)),/' \
    zipfa/pcells/fa_multi.py > "$m6/b/zipfa/pcells/fa_multi.py"
pair_check "$m6" cells/zipfa_fa_multi_1.spice 8 "multi_m6_removed.patch does not move every terminal of x onto sn"
[ "$(diff "$m6/a/zipfa/pcells/fa_multi.py" "$m6/b/zipfa/pcells/fa_multi.py" | grep -c '^>')" -eq 1 ] ||
    { echo "make_patches: multi_m6_removed.patch does not add the shorting track" >&2; exit 1; }
pair_write "$m6" multi_m6_removed.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: M6 of
zipfa_fa_multi_1 is replaced by a short. Its node x is joined to sn in the
schematic, and in the PCell a metal1 track joins M6's x and sn contacts across
its gate, so M6 has every terminal on sn. This is the primary schema of the
paper, whose carry is wrong at A = B = CI = 1, so logic must fail."

# a new file, so written apart from plant()
mkdir -p "$work/rows/a/block" "$work/rows/b/block"
cp block/config.mk "$work/rows/a/block/config.mk"
cp block/config.mk "$work/rows/b/block/config.mk"
printf '\n%s\n' 'export POST_DETAIL_PLACE_TCL = $(ZIPFA_ROOT)/block/move_cell.tcl' >> "$work/rows/b/block/config.mk"
cat > "$work/rows/b/block/move_cell.tcl" <<'TCL'
# deliberate test bug: bit 3 of the zipfa_fa_cmos_1 adder moves up by one kit
# row after detailed placement, so it stands with VDD at its bottom edge
set block [ord::get_db_block]
set pitch [[[lindex [$block getRows] 0] getSite] getHeight]
set inst [$block findInst {adder_cmos.slice\[3\].fa}]
lassign [$inst getLocation] x y
$inst setLocation $x [expr {$y + $pitch}]
$inst setPlacementStatus FIRM
TCL
{
    printf '%s\n' "Deliberate test bug, written by tests/faults/make_patches.sh: after detailed
placement one zipfa_fa_cmos_1 instance is moved up by one kit row and fixed
there, so its outer VSS rails lie on VDD rails of the block. The flow's
placement check must stop make block."
    echo
    (cd "$work/rows" && diff -uN --label a/block/config.mk --label b/block/config.mk a/block/config.mk b/block/config.mk || true)
    (cd "$work/rows" && diff -uN --label /dev/null --label b/block/move_cell.tcl a/block/move_cell.tcl b/block/move_cell.tcl || true)
} > tests/faults/block_rail_order.patch

# patches over the schematic and the PCell of zipfa_fa_zipper_1
PAIR_FILES=(cells/zipfa_fa_zipper_1.spice zipfa/pcells/fa_zipper.py)

keep="$work/keeper"
pair_start "$keep"
sed -e '/^XP3 CO_N cb VDD VDD /d' -e '/^XN10 S_N sb VSS VSS /d' \
    cells/zipfa_fa_zipper_1.spice > "$keep/b/cells/zipfa_fa_zipper_1.spice"
sed -e 's/^        Column("keep", \[("cb", "bp", "bp"), ("sb", "tn", "tn")\], length=keeper_l),$/        Column("keep", [], length=keeper_l),/' \
    -e '/^    pad_low = round(y\["cb"\] - PAD, 4)$/d' \
    -e '/^        ("bottom", "extend", "keep", pad_low, bottom_pmos_edge),$/d' \
    -e '/^        ("bottom", "pickup", "keep", y\["cb"\]),$/d' \
    -e '/^        ("bottom", "track", y\["cb"\], ("before", "inv"), ("pickup", "keep", CONT + ENDCAP)),$/d' \
    -e '/^        ("top", "wire", ("before", "inv"), y\["sb"\], ("nmos", "low", ENCLOSURE)),$/d' \
    -e '/^        ("top", "poly_pad", ("before", "inv"), y\["sb"\]),$/d' \
    -e '/^        ("top", "poly_wire", ("before", "inv", -PAD), ("right", "keep"), y\["sb_wire"\]),$/d' \
    -e '/^        ("top", "extend", "keep", y\["sb_wire"\], tn_edge),$/d' \
    -e 's/^        ("bottom", "activ", ("before", "inv", -ENCLOSURE), ("gap", "clk", CONT + ENCLOSURE), ("p",)),$/        ("bottom", "activ", ("before", "inv", -ENCLOSURE), ("gap", "inv", CONT + ENCLOSURE), ("p",)),\n        ("bottom", "activ", ("gap", "keep", -ENCLOSURE), ("gap", "clk", CONT + ENCLOSURE), ("p",)),/' \
    -e 's/^        ("top", "activ", ("before", "inv", -ENCLOSURE), n_end, ("n",)),$/        ("top", "activ", ("before", "inv", -ENCLOSURE), ("gap", "inv", CONT + ENCLOSURE), ("n",)),\n        ("top", "activ", ("gap", "keep", -ENCLOSURE), n_end, ("n",)),/' \
    zipfa/pcells/fa_zipper.py > "$keep/b/zipfa/pcells/fa_zipper.py"
pair_check "$keep" cells/zipfa_fa_zipper_1.spice 2 "zipper_keeper_removed.patch does not remove exactly XP3 and XN10"
pair_check "$keep" zipfa/pcells/fa_zipper.py 11 "zipper_keeper_removed.patch misses a line of zipfa/pcells/fa_zipper.py"
pair_write "$keep" zipper_keeper_removed.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: both keepers of
zipfa_fa_zipper_1 (XP3 on CO_N and XN10 on S_N) are left out of its schematic,
and its PCell draws no keeper gates, with the diffusion cut where they stood.
The held-low S_N is then charged by leakage, so spec row
zipper_retention_s_n_low must fail."

swap="$work/swap"
pair_start "$swap"
sed -e '/^X[NP][0-9]* [^ ]* CLK_\{0,1\}N\{0,1\} /{s/ CLK_N / @ /;s/ CLK / CLK_N /;s/ @ / CLK /}' \
    cells/zipfa_fa_zipper_1.spice > "$swap/b/cells/zipfa_fa_zipper_1.spice"
sed -e 's/^        ("bottom", "pin", "CLK", /        ("bottom", "pin", "CLK_N", /' \
    -e 's/^        ("top", "pin", "CLK_N", /        ("top", "pin", "CLK", /' \
    zipfa/pcells/fa_zipper.py > "$swap/b/zipfa/pcells/fa_zipper.py"
pair_check "$swap" cells/zipfa_fa_zipper_1.spice 4 "zipper_clock_swap.patch does not move the four clocked gates"
pair_check "$swap" zipfa/pcells/fa_zipper.py 2 "zipper_clock_swap.patch misses a pin of zipfa/pcells/fa_zipper.py"
pair_write "$swap" zipper_clock_swap.patch \
"Deliberate test bug, written by tests/faults/make_patches.sh: CLK and CLK_N
of zipfa_fa_zipper_1 are exchanged, on the four clocked gates of its schematic
and on the two clock pins of its PCell, so schematic and layout still match but
each stage evaluates in the other phase. logic must fail."

#!/usr/bin/env bash
# Draws the three layouts with Magic, extracts them with signoff, prints each block's area and wiring capacitance.
# Run: bash scripts/layout.sh (make layout). Needs magic, the kit's magicrc, signoff, and klayout in $PYTHON_EXE.
set -euo pipefail
cd "$(dirname "$0")/.."

CELLS=(bv_core bv_igen bv_su_igen)
PY=${PYTHON_EXE:-python3}
RC=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc

die() { echo "layout.sh: $*" >&2; exit 1; }
command -v magic >/dev/null || die "magic not found on PATH: it draws the layouts"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set: the kit's magicrc is \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$RC" ] || die "kit missing: $RC not found"
command -v signoff >/dev/null || die "signoff not found on PATH: it extracts the layouts"
"$PY" -c 'import klayout.db' 2>/dev/null || die "no klayout module in $PY (set PYTHON_EXE): it reads the GDS bounding boxes"

mkdir -p build/layout
for c in "${CELLS[@]}"; do
    [ -f "layout/$c.tcl" ] || die "layout/$c.tcl not found"
    [ -f "signoff/$c.toml" ] || die "signoff/$c.toml not found"
    log=build/layout/$c.magic.log
    rm -f "build/layout/$c.gds" "build/extracted/$c.spice"   # a stale file never stands in for this run's
    echo "magic layout/$c.tcl (log $log)"
    # Magic stops a script at its first Tcl error without quitting: no GDS then, and stdin's end ends it
    st=0; timeout 900 magic -dnull -noconsole -rcfile "$RC" "layout/$c.tcl" </dev/null >"$log" 2>&1 || st=$?
    [ "$st" = 0 ] || { tail -n 20 "$log" >&2; die "magic failed on layout/$c.tcl (status $st, 124 is the 900 s time-out; log $log)"; }
    ! grep -q '^Error parsing' "$log" || { grep '^Error parsing' "$log" >&2; die "layout/$c.tcl stopped at a Tcl error (log $log)"; }
    [ -s "build/layout/$c.gds" ] || { tail -n 20 "$log" >&2; die "layout/$c.tcl wrote no build/layout/$c.gds (log $log)"; }
    echo "signoff extract signoff/$c.toml $c"
    signoff extract "signoff/$c.toml" "$c" || die "signoff extract failed for $c"
    [ -s "build/extracted/$c.spice" ] || die "signoff extract wrote no build/extracted/$c.spice"
done

echo
"$PY" - "${CELLS[@]}" <<'EOF'
# area: the top cell's bounding box in build/layout/CELL.gds; wiring: the sum of the C lines in build/extracted/CELL.spice
import re, sys
import klayout.db as db

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

def farads(word):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not m:
        sys.exit(f"layout.sh: cannot read capacitance {word!r}")
    unit = m.group(2).lower()
    return float(m.group(1)) * (SUFFIX.get(unit[:1], 1.0) if not unit.startswith("meg") else 1e6)

for cell in sys.argv[1:]:
    gds, spice = f"build/layout/{cell}.gds", f"build/extracted/{cell}.spice"
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        sys.exit(f"layout.sh: {gds} has top cells {[t.name for t in tops]}, not {cell}")
    box = tops[0].dbbox()
    caps = [farads(w[3]) for w in (line.split() for line in open(spice))
            if len(w) >= 4 and w[0][0] in "Cc" and w[1] != w[2]]
    if not caps:
        sys.exit(f"layout.sh: no capacitor in {spice}: the extraction lost its parasitics")
    print(f"{cell:11s} area {box.width() * box.height():8.1f} um2 ({box.width():.2f} x {box.height():.2f} um,"
          f" bounding box of {gds})   wiring {sum(caps) * 1e15:7.2f} fF (sum of {len(caps)} C in {spice})")
EOF

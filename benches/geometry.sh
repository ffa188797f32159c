#!/bin/sh
# Magic prints its own lines on stdout, so the figures go through a file.
rm -f "$SIGNOFF_DIR/geometry.txt"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" benches/geometry.tcl \
    > "$SIGNOFF_DIR/magic.log" 2>&1 || { tail -5 "$SIGNOFF_DIR/magic.log" >&2; exit 1; }
cat "$SIGNOFF_DIR/geometry.txt"

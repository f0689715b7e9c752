# ==================================================================
# lef.tcl  LEF abstract of one cell from its GDS
# ==================================================================
# Run as magic -dnull -noconsole -rcfile KIT_MAGICRC lef.tcl, with CELL, GDS and LEF set.

gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell

# labels on metal become the pins
port makeall
lef write $env(LEF) -hide
quit -noprompt

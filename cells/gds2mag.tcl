# Reads one cell's GDS into build/mag. Run from build/mag with CELL set.
gds readonly false
gds rescale false
gds read ../gds/$::env(CELL).gds
load $::env(CELL)
save $::env(CELL).mag
quit -noprompt

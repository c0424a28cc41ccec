# Reads a macro's GDS into Magic over the library's own leaf cells, from build/mag, and saves it with them.
# Run from the macro's Magic folder with MACRO (its name) and LEAVES (the leaf cells) set.
addpath ../../mag
foreach leaf $::env(LEAVES) {
    load $leaf
}
gds readonly false
gds rescale false
gds noduplicates true
gds read ../$::env(MACRO).gds
load $::env(MACRO)
save $::env(MACRO).mag
gds write ../$::env(MACRO)_magic.gds
quit -noprompt

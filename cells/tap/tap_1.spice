* tap_1: nwell tap to VPWR, substrate tap to VGND
.subckt tap_1 VGND VPWR
.ends

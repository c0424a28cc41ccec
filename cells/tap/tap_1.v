// Well and substrate tap.
module tap_1 ();
    supply1 VPWR;
    supply0 VGND;
endmodule

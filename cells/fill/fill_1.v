// Filler, one site.
module fill_1 ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
endmodule

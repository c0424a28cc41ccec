// Long-channel delay inverter, drive 2.
module dlyinv_2 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule

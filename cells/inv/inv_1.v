// Inverter, drive 1.
module inv_1 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule

// D flip-flop, Q takes D at CLK rising, drive 1.
module dff_1 (
    input      CLK,
    input      D,
    output reg Q
);
    always @(posedge CLK)
        Q <= D;
endmodule

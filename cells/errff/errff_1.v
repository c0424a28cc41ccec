// Error-detecting flip-flop, Q takes D at CLK rising and ERR flags a late D, drive 1.
module errff_1 (
    input      CLK,
    input      D,
    output     ERR,
    output reg Q
);
    reg shadow;

    always @(posedge CLK)
        Q <= D;

    // The shadow clock is a delayed copy of CLK, so in a static vector the latch is open while CLK is low.
    always @(CLK or D)
        if (!CLK)
            shadow <= D;

    assign ERR = Q ^ shadow;
endmodule

// Exclusive OR of two inputs, drive 1.
module xor2_1 (
    input  A,
    input  B,
    output X
);
    assign X = A ^ B;
endmodule

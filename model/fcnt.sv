// Frequency counter: 10-bit count of ck2 edges while en, retimed into ck2 by two flops

`timescale 1ps / 1fs

module fcnt (
    input  logic       ck2,
    input  logic       en,
    input  logic       clr,
    output logic [9:0] q
);

    logic en_meta, en_ck2;

    always_ff @(posedge ck2) {en_ck2, en_meta} <= {en_meta, en};

    always_ff @(posedge ck2 or posedge clr)
        if (clr) q <= '0;
        else if (en_ck2) q <= q + 1'b1;

endmodule

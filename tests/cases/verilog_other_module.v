`timescale 1ns/1ps
`celldefine
module case_other (A, X);
    input A;
    output X;

    buf (X, A);
endmodule
`endcelldefine

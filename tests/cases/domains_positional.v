module amvel_bridge (VDD,
    VSS,
    d,
    q);
 inout VDD;
 inout VSS;
 input [1:0] d;
 output q;


 sg13g2_buf_1 u_buf (d[1], q, VDD, VSS);
endmodule

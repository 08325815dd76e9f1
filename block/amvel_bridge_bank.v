// the core's register bank at 1.2 V; the data registers also fold in their own rotated value,
// so that synthesis keeps some logic between them
module amvel_bridge_bank (
    input            clk,
    input            rst_n,
    input      [3:0] d,
    input            park,
    input            sel,
    output reg [3:0] data,
    output reg       parked,
    output reg       select
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data   <= 4'b0;
            parked <= 1'b0;
            select <= 1'b0;
        end else begin
            data   <= d ^ {data[2:0], data[3]};
            parked <= park;
            select <= sel;
        end
    end

endmodule

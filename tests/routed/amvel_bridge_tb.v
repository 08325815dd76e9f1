`timescale 1ns/1ps
// drives the routed amvel_bridge with random inputs from a fixed seed and compares every
// output, 4 ns after each rising edge, with a model of the block's function
module amvel_bridge_tb;
    reg clk = 0, rst_n = 0, park = 0, sel = 0;
    reg [3:0] d = 0;
    wire q_conv, q_gate, q_mux, q_park, q_sel;

    amvel_bridge dut (
        .clk(clk), .rst_n(rst_n), .d(d), .park(park), .sel(sel),
        .q_conv(q_conv), .q_gate(q_gate), .q_mux(q_mux), .q_park(q_park), .q_sel(q_sel)
    );

    reg [3:0] data = 0;
    reg parked = 0, select = 0;
    integer seed = 20261220, cycle, mismatches = 0, checked = 0;

    always #5 clk = ~clk;

    task check;
        reg [4:0] expected, seen;
        begin
            expected = {data[0], parked ? 1'b1 : data[1], select ? data[3] : data[2], parked, select};
            seen = {q_conv, q_gate, q_mux, q_park, q_sel};
            checked = checked + 1;
            if (seen !== expected) begin
                mismatches = mismatches + 1;
                if (mismatches <= 5) $display("cycle %0d: outputs %b, expected %b", cycle, seen, expected);
            end
        end
    endtask

    initial begin
        #22 rst_n = 1;
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            @(negedge clk);
            d = $random(seed);
            park = $random(seed);
            sel = $random(seed);
            @(posedge clk);
            data = d ^ {data[2:0], data[3]};
            parked = park;
            select = sel;
            #4 check;
        end
        $display("checked = %0d", checked);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule

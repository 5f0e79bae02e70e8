`timescale 1ns/1ps

// trim_search ports with registers that reset leaves unknown
module trim_search #(parameter int WINDOW_LOG2 = 12, SETTLE_PERIODS = 16) (
    input  wire ref_clk, clk, rst_n, start,
    output reg  [5:0] trim,
    output reg  done
);
    always @(posedge ref_clk)
        if (start) begin
            trim <= trim + 1'b1;
            done <= 1'b1;
        end
endmodule

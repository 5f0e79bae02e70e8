`timescale 1ns/1ps

module trim_search_reset_tb;

    reg        ref_clk = 1'b0;
    reg        clk = 1'b0;
    reg        clk_running = 1'b1;
    reg        rst_n = 1'bx;
    reg        start = 1'bx;
    wire [5:0] trim;
    wire       done;
    wire [6:0] outputs = {trim, done};

    trim_search #(.WINDOW_LOG2(6), .SETTLE_PERIODS(8)) dut (
        .ref_clk(ref_clk), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim), .done(done)
    );

    always #250 ref_clk = ~ref_clk;
    always #238 if (clk_running) clk = ~clk;

    integer samples = 0;
    integer unknown = 0;
    integer index;

    task automatic check;
        begin
            samples = samples + 1;
            for (index = 0; index < 7; index = index + 1)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                    unknown = unknown + 1;
                    $display("unknown output bit %0d at %.3f us", index, $realtime / 1e3);
                end
        end
    endtask

    task automatic sample(input integer periods);
        repeat (periods) begin
            @(negedge ref_clk);
            check;
        end
    endtask

    initial begin
        // power-up with every input unknown, then reset while start is still unknown
        #100 rst_n = 1'b0;
        #1 check;
        sample(4);
        start = 1'b0;
        sample(2);
        rst_n = 1'b1;
        sample(20);

        // reset in the middle of a search
        start = 1'b1;
        sample(4);
        start = 1'b0;
        sample(100);
        rst_n = 1'b0;
        #1 check;
        sample(4);
        rst_n = 1'b1;
        sample(10);

        // reset and release with clk stopped, then a search to the end
        clk_running = 1'b0;
        rst_n = 1'b0;
        #1 check;
        sample(4);
        rst_n = 1'b1;
        sample(10);
        clk_running = 1'b1;
        start = 1'b1;
        sample(4);
        start = 1'b0;
        sample(6 * 90);

        $display("result samples=%0d unknown=%0d", samples, unknown);
        $finish;
    end

endmodule

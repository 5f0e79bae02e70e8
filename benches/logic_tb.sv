`timescale 1ns/1ps

module trim_search_tb;

    parameter int WINDOW_LOG2    = 12;
    parameter int SETTLE_PERIODS = 16;

    localparam real REF_HZ   = 2.0e6;
    localparam real LIMIT_HZ = 2.008e6;
    localparam int  WINDOW   = 1 << WINDOW_LOG2;
    localparam int  THRESHOLD = (WINDOW * 2008) / 2000;
    // the model lags a code change, so decisions this close to the band edge are not judged
    localparam real LAG_SHARE = 1.0e-4;

    reg        ref_clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    wire       clk;
    wire [5:0] trim;
    wire       done;

    bunsen_clock_model model (.trim(trim), .clk(clk));

    trim_search #(.WINDOW_LOG2(WINDOW_LOG2), .SETTLE_PERIODS(SETTLE_PERIODS)) dut (
        .ref_clk(ref_clk), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim), .done(done)
    );

    always #(1e9 / (2.0 * REF_HZ)) ref_clk = ~ref_clk;

    integer failures = 0;
    real    frequency [0:63];
    integer best;

    task automatic fail(input [8*80-1:0] text);
        begin
            failures = failures + 1;
            $display("failure at %.3f us: %0s", $realtime / 1e3, text);
        end
    endtask

    // expected decision on one trial: 1 keep, 0 drop, -1 either
    function automatic integer expected_keep(input [5:0] code);
        real edges;
        begin
            edges = frequency[code] * WINDOW / REF_HZ;
            if (edges * (1.0 + LAG_SHARE) <= THRESHOLD) expected_keep = 1;
            else if (edges * (1.0 - LAG_SHARE) >= THRESHOLD + 1) expected_keep = 0;
            else expected_keep = -1;
        end
    endfunction

    // one search, followed from its trials
    task automatic search(output integer result);
        integer bit_index, rule;
        reg [5:0] trial, kept;
        realtime last_change;
        begin
            @(negedge ref_clk) start = 1'b1;
            repeat (4) @(negedge ref_clk);
            start = 1'b0;

            wait (!done && trim == 6'b100000);
            kept = 6'b000000;
            trial = 6'b100000;
            last_change = $realtime;
            for (bit_index = 5; bit_index >= 0; bit_index = bit_index - 1) begin
                fork : trial_wait
                    @(trim or done) disable trial_wait;
                    begin
                        #((SETTLE_PERIODS + WINDOW + 64) * 1e9 / REF_HZ);
                        fail("no decision within its window");
                        disable trial_wait;
                    end
                join
                if ($realtime - last_change < (SETTLE_PERIODS + WINDOW) * 1e9 / REF_HZ)
                    fail("trial shorter than the settling wait and the window");
                last_change = $realtime;
                #1;

                rule = expected_keep(trial);
                if (trim[bit_index] && rule == 0) fail("bit kept above the limit");
                if (!trim[bit_index] && rule == 1) fail("bit dropped at or below the limit");
                if (trim[bit_index]) kept = trial;
                if (bit_index > 0) begin
                    trial = kept | (6'b1 << (bit_index - 1));
                    if (trim !== trial || done) fail("next trial is not the kept bits and the next bit");
                end else begin
                    if (trim !== kept || done !== 1'b1) fail("done or the final code is wrong");
                end
                trial = trim;
            end

            // the result holds
            repeat (64) begin
                @(negedge ref_clk);
                if (trim !== kept || done !== 1'b1) fail("result moved after done");
            end
            result = kept;
        end
    endtask

    // outputs never unknown once reset is applied
    always @(negedge ref_clk)
        if (^{trim, done} === 1'bx) fail("unknown output");

    reg [8*256-1:0] path;
    real    value;
    integer searches = 1;
    integer pass, code, worst;

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters file given");
        model.load_parameters(path);
        if ($value$plusargs("temperature=%f", value)) model.temperature = value;
        if ($value$plusargs("supply=%f", value)) model.supply = value;
        if ($value$plusargs("offset_tpc=%f", value)) model.offset_tpc = value;
        if ($value$plusargs("offset_replica=%f", value)) model.offset_replica = value;
        void'($value$plusargs("searches=%d", searches));

        // best code by the search's own rule: the highest code at or below the limit
        best = 0;
        for (code = 0; code < 64; code = code + 1) begin
            frequency[code] = model.frequency_hz(code);
            if (frequency[code] <= LIMIT_HZ) best = code;
        end
        for (code = 1; code < 64; code = code + 1)
            if (frequency[code] <= frequency[code - 1]) fail("model frequency not rising with the code");

        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);

        for (pass = 0; pass < searches; pass = pass + 1) begin
            search(code);
            if (pass == 0 || (code > best ? code - best : best - code) > (worst > best ? worst - best : best - worst))
                worst = code;
            $display("search %0d: code %0d at %.4f MHz, best %0d at %.4f MHz", pass, code,
                     frequency[code] / 1e6, best, frequency[best] / 1e6);
        end

        $display("result best=%0d code=%0d window=%0d failures=%0d", best, worst, WINDOW, failures);
        $finish;
    end

    // whole run bound, a hung search is a failure
    initial begin
        #((6 * (SETTLE_PERIODS + WINDOW + 64) + 128) * 1e9 / REF_HZ * 4);
        $display("failure: run did not finish");
        $display("result best=%0d code=-1 window=%0d failures=%0d", best, WINDOW, failures + 1);
        $finish;
    end

endmodule

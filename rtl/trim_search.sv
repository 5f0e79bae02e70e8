`timescale 1ns/1ps

module trim_search #(
    parameter int WINDOW_LOG2    = 12,
    // 8 us at 2 MHz, over twice the 3 us that the bias loops take to settle to 0.1 %,
    // because the extracted core still rings for about 2 us after a code change
    parameter int SETTLE_PERIODS = 16,
    parameter int REF_KHZ        = 2000,
    // 2.00 MHz plus half a trim step (design review R2-2)
    parameter int LIMIT_KHZ      = 2008
) (
    input  wire       ref_clk,
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    output reg  [5:0] trim,
    output reg        done
);

    localparam int WINDOW = 1 << WINDOW_LOG2;
    // a bit is kept while the count is at or below the count of LIMIT_KHZ over the window
    localparam longint THRESHOLD = (longint'(WINDOW) * LIMIT_KHZ) / REF_KHZ;
    localparam int COUNT_WIDTH = WINDOW_LOG2 + 2;
    localparam int TIMER_WIDTH = (WINDOW_LOG2 > $clog2(SETTLE_PERIODS) ? WINDOW_LOG2 : $clog2(SETTLE_PERIODS)) + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, WINDOW_OPEN, HANDBACK} state_t;

    // reset synchronisers
    reg ref_reset_meta, ref_reset_n;
    reg clk_reset_meta, clk_reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
        else        {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {clk_reset_n, clk_reset_meta} <= 2'b00;
        else        {clk_reset_n, clk_reset_meta} <= {clk_reset_meta, 1'b1};

    // edge counter, clk domain
    reg                   gate;
    reg                   gate_meta, gate_sync, gate_last;
    reg [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge clk_reset_n)
        if (!clk_reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            count     <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync && !gate_last)
                count <= 1;
            else if (gate_sync && count != '1)
                count <= count + 1'b1;
        end

    // The count is handed back by a four-phase handshake on the gate. It changes last on the
    // clk edge that drops gate_sync, and it is read only once that low level has come through
    // two reference flops, so every bit has been still for at least one reference period.
    reg ack_meta, ack_sync;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) {ack_sync, ack_meta} <= 2'b00;
        else              {ack_sync, ack_meta} <= {ack_meta, gate_sync};

    // start synchroniser
    reg start_meta, start_sync, start_last;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) {start_last, start_sync, start_meta} <= 3'b000;
        else              {start_last, start_sync, start_meta} <= {start_sync, start_meta, start};

    // successive approximation, reference domain
    state_t               state;
    reg [2:0]             bit_index;
    reg [TIMER_WIDTH-1:0] timer;
    reg                   seen;
    wire                  keep = seen && count <= THRESHOLD;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state     <= IDLE;
            bit_index <= 3'd5;
            timer     <= '0;
            seen      <= 1'b0;
            gate      <= 1'b0;
            trim      <= 6'b100000;
            done      <= 1'b0;
        end else if (start_sync && !start_last) begin
            state     <= SETTLE;
            bit_index <= 3'd5;
            timer     <= TIMER_WIDTH'(SETTLE_PERIODS - 1);
            gate      <= 1'b0;
            trim      <= 6'b100000;
            done      <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    if (timer == 0) begin
                        state <= WINDOW_OPEN;
                        timer <= TIMER_WIDTH'(WINDOW - 1);
                        seen  <= 1'b0;
                        gate  <= 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                WINDOW_OPEN: begin
                    if (ack_sync)
                        seen <= 1'b1;
                    if (timer == 0) begin
                        state <= HANDBACK;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // a stopped clk never raises the acknowledge, so its bit is cleared
                HANDBACK:
                    if (!ack_sync) begin
                        if (!keep)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            trim[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            timer     <= TIMER_WIDTH'(SETTLE_PERIODS - 1);
                            state     <= SETTLE;
                        end
                    end

                default: ;
            endcase
        end

endmodule

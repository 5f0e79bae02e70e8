`timescale 1ns/1ps

// oscillator of known frequency, f0_hz * ratio ** code, behind the model's ports
module bunsen_clock_model (
    input  wire [5:0] trim,
    output reg        clk
);
    real temperature = 27.0;
    real supply = 3.3;
    real offset_tpc = 0.0;
    real offset_replica = 0.0;
    real f0_hz = 0.0;
    real ratio = 0.0;

    task load_parameters(input [8*256-1:0] path);
        integer channel, fields;
        reg [8*64-1:0] name;
        real value;
        begin
            channel = $fopen(path, "r");
            if (channel == 0) $fatal(1, "no parameter file %0s", path);
            while (!$feof(channel)) begin
                fields = $fscanf(channel, "%s %f\n", name, value);
                if (fields != 2) $fatal(1, "unreadable line in %0s", path);
                if (name == "f0_hz") f0_hz = value;
                else if (name == "ratio") ratio = value;
                else $fatal(1, "unknown parameter %0s", name);
            end
            $fclose(channel);
            if (f0_hz <= 0.0 || ratio <= 1.0) $fatal(1, "f0_hz or ratio missing in %0s", path);
        end
    endtask

    function real frequency_hz(input [5:0] code);
        frequency_hz = f0_hz * ratio ** code;
    endfunction

    initial begin
        clk = 1'b0;
        wait (f0_hz > 0.0 && ratio > 1.0);
        forever begin
            #(1e9 / (2.0 * frequency_hz(trim)));
            clk = ~clk;
        end
    end
endmodule

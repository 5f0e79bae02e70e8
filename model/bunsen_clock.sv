`timescale 1ns/1ps

module bunsen_clock_model (
    input  wire [5:0] trim,
    output reg        clk
);

    // operating conditions and mismatch
    real temperature = 27.0;
    real supply = 3.3;
    real offset_tpc = 0.0;
    real offset_replica = 0.0;

    // first-order lag of the bias loops after a code change, none when zero
    real settle_tau = 0.0;

    // every parameter below comes from the parameter file, and stays not a number until it is read;
    // temperatures in C, supply in V, currents in A, resistances in ohm
    localparam real UNSET = 0.0 / 0.0;
    reg loaded = 1'b0;
    real temperature_ref = UNSET;
    real supply_ref = UNSET;

    // i_cp, a pmos v_sg over rppd, relative coefficients per K, K^2 and V
    real icp = UNSET;
    real icp_tc1 = UNSET;
    real icp_tc2 = UNSET;
    real icp_line = UNSET;

    // sensor v_sg and its difference to m228, which sets i_fb across r_top
    real vsg = UNSET;
    real vsg_tc1 = UNSET;
    real vsg_tc2 = UNSET;
    real vdiff = UNSET;
    real vdiff_tc1 = UNSET;
    real vdiff_tc2 = UNSET;

    // chain at the reference temperature, r_fix and the string as their rsil and rhigh parts,
    // the string's above each tap
    real r_top = UNSET;
    real r_fix = UNSET;
    real r_fix_high = UNSET;
    real string_high [0:63];
    real string_sil [0:63];
    real rhigh_tc1 = UNSET;
    real rhigh_tc2 = UNSET;
    real rsil_tc1 = UNSET;
    real rsil_tc2 = UNSET;

    // ring: the loads' threshold as the ring sees it, and the constant (W/L ratio over 2 N C0)
    real ring_vt = UNSET;
    real ring_vt_tc1 = UNSET;
    real ring_vt_tc2 = UNSET;
    real ring_gain = UNSET;
    real ring_gain_tc1 = UNSET;
    real ring_gain_tc2 = UNSET;

    real settled_frequency;
    real edge_time;

    function real polynomial(input real value, input real tc1, input real tc2);
        real delta;
        begin
            delta = temperature - temperature_ref;
            polynomial = value + tc1 * delta + tc2 * delta * delta;
        end
    endfunction

    function real relative(input real value, input real tc1, input real tc2);
        real delta;
        begin
            delta = temperature - temperature_ref;
            relative = value * (1.0 + tc1 * delta + tc2 * delta * delta);
        end
    endfunction

    function real i_cp;
        i_cp = relative(icp, icp_tc1, icp_tc2) * (1.0 + icp_line * (supply - supply_ref));
    endfunction

    // (r_fix + r_string) / r_top at the present temperature
    function real chain_ratio(input [5:0] code);
        real high, sil;
        begin
            high = relative(1.0, rhigh_tc1, rhigh_tc2);
            sil = relative(1.0, rsil_tc1, rsil_tc2);
            chain_ratio = ((r_fix + string_sil[code]) * sil + (r_fix_high + string_high[code]) * high)
                / (r_top * high);
        end
    endfunction

    // an offset of the tpc ota moves both the sense node and i_fb, so it reaches
    // v_sw multiplied by 1 + (r_fix + r_string) / r_top
    function real v_sw(input [5:0] code);
        real ratio;
        begin
            ratio = chain_ratio(code);
            v_sw = polynomial(vsg, vsg_tc1, vsg_tc2) + polynomial(vdiff, vdiff_tc1, vdiff_tc2) * ratio
                + offset_tpc * (1.0 + ratio) + offset_replica;
        end
    endfunction

    // 1 + c, the load overdrive over the sensor overdrive
    function real one_plus_c(input [5:0] code);
        real threshold;
        begin
            threshold = polynomial(ring_vt, ring_vt_tc1, ring_vt_tc2);
            one_plus_c = (v_sw(code) - threshold) / (polynomial(vsg, vsg_tc1, vsg_tc2) - threshold);
        end
    endfunction

    function real frequency_hz(input [5:0] code);
        real gain;
        begin
            gain = relative(ring_gain, ring_gain_tc1, ring_gain_tc2);
            frequency_hz = gain * i_cp() * one_plus_c(code) ** 2 / v_sw(code);
        end
    endfunction

    // a line without its newline is the end of a file cut short, whose last value may have lost digits
    task load_parameters(input [8*256-1:0] path);
        integer file, index, fields, code;
        reg [8*256-1:0] line;
        reg [8*64-1:0] name, rest;
        real value;
        begin
            if (loaded)
                $fatal(1, "%0s: the model already holds a parameter file", path);
            for (code = 0; code < 64; code = code + 1) begin
                string_high[code] = UNSET;
                string_sil[code] = UNSET;
            end
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "no parameter file %0s", path);
            while (!$feof(file)) begin
                line = 0;
                fields = $fgets(line, file);
                name = 0;
                if (fields > 0 && line[7:0] != "\n")
                    $fatal(1, "%0s is cut short in line %0s", path, line);
                fields = $sscanf(line, "%s %f %s", name, value, rest);
                if (fields <= 0 || name[8*64-1:0] == 0 || line[8*256-1:0] == 0)
                    ;
                else if (first_char(name) == "#")
                    ;
                else if (fields == 1)
                    $fatal(1, "%0s: no value in line %0s", path, line);
                else if (fields != 2)
                    $fatal(1, "%0s: more than a name and a value in line %0s", path, line);
                else if ($sscanf(name, "string_high_%d", index) == 1 && index >= 0 && index < 64)
                    string_high[index] = value;
                else if ($sscanf(name, "string_sil_%d", index) == 1 && index >= 0 && index < 64)
                    string_sil[index] = value;
                else
                    set_parameter(name, value, path);
            end
            $fclose(file);
            check_parameters(path);
            loaded = 1'b1;
        end
    endtask

    function [7:0] first_char(input [8*64-1:0] text);
        integer position;
        begin
            first_char = 0;
            for (position = 63; position >= 0; position = position - 1)
                if (first_char == 0 && text[8*position +: 8] != 0)
                    first_char = text[8*position +: 8];
        end
    endfunction

    task set_parameter(input [8*64-1:0] name, input real value, input [8*256-1:0] path);
        case (name)
            "temperature_ref": temperature_ref = value;
            "supply_ref": supply_ref = value;
            "icp": icp = value;
            "icp_tc1": icp_tc1 = value;
            "icp_tc2": icp_tc2 = value;
            "icp_line": icp_line = value;
            "vsg": vsg = value;
            "vsg_tc1": vsg_tc1 = value;
            "vsg_tc2": vsg_tc2 = value;
            "vdiff": vdiff = value;
            "vdiff_tc1": vdiff_tc1 = value;
            "vdiff_tc2": vdiff_tc2 = value;
            "r_top": r_top = value;
            "r_fix": r_fix = value;
            "r_fix_high": r_fix_high = value;
            "rhigh_tc1": rhigh_tc1 = value;
            "rhigh_tc2": rhigh_tc2 = value;
            "rsil_tc1": rsil_tc1 = value;
            "rsil_tc2": rsil_tc2 = value;
            "ring_vt": ring_vt = value;
            "ring_vt_tc1": ring_vt_tc1 = value;
            "ring_vt_tc2": ring_vt_tc2 = value;
            "ring_gain": ring_gain = value;
            "ring_gain_tc1": ring_gain_tc1 = value;
            "ring_gain_tc2": ring_gain_tc2 = value;
            default: $fatal(1, "%0s: unknown parameter %0s", path, name);
        endcase
    endtask

    task require(input [8*64-1:0] name, input real value, input [8*256-1:0] path);
        if (value != value)
            $fatal(1, "%0s: no parameter %0s", path, name);
    endtask

    task check_parameters(input [8*256-1:0] path);
        integer code;
        begin
            require("temperature_ref", temperature_ref, path);
            require("supply_ref", supply_ref, path);
            require("icp", icp, path);
            require("icp_tc1", icp_tc1, path);
            require("icp_tc2", icp_tc2, path);
            require("icp_line", icp_line, path);
            require("vsg", vsg, path);
            require("vsg_tc1", vsg_tc1, path);
            require("vsg_tc2", vsg_tc2, path);
            require("vdiff", vdiff, path);
            require("vdiff_tc1", vdiff_tc1, path);
            require("vdiff_tc2", vdiff_tc2, path);
            require("r_top", r_top, path);
            require("r_fix", r_fix, path);
            require("r_fix_high", r_fix_high, path);
            require("rhigh_tc1", rhigh_tc1, path);
            require("rhigh_tc2", rhigh_tc2, path);
            require("rsil_tc1", rsil_tc1, path);
            require("rsil_tc2", rsil_tc2, path);
            require("ring_vt", ring_vt, path);
            require("ring_vt_tc1", ring_vt_tc1, path);
            require("ring_vt_tc2", ring_vt_tc2, path);
            require("ring_gain", ring_gain, path);
            require("ring_gain_tc1", ring_gain_tc1, path);
            require("ring_gain_tc2", ring_gain_tc2, path);
            for (code = 0; code < 64; code = code + 1) begin
                if (string_high[code] != string_high[code])
                    $fatal(1, "%0s: no parameter string_high_%0d", path, code);
                if (string_sil[code] != string_sil[code])
                    $fatal(1, "%0s: no parameter string_sil_%0d", path, code);
            end
        end
    endtask

    // half period from the present code at every edge, once the parameters are in
    initial begin
        clk = 1'b0;
        settled_frequency = 0.0;
        edge_time = 0.0;
        wait (loaded);
        #0;
        settled_frequency = frequency_hz(trim);
        forever begin
            if (settle_tau > 0.0)
                settled_frequency = settled_frequency + (frequency_hz(trim) - settled_frequency)
                    * (1.0 - $exp(-($realtime - edge_time) * 1.0e-9 / settle_tau));
            else
                settled_frequency = frequency_hz(trim);
            edge_time = $realtime;
            #(0.5e9 / settled_frequency) clk = ~clk;
        end
    end

endmodule

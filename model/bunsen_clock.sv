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

    // temperatures in C, supply in V, currents in A, resistances in ohm, times in s; the
    // defaults are the tt fit rounded, and a parameter file that leaves a name out keeps its default
    real temperature_ref = 27.0;
    real supply_ref = 3.3;

    // i_cp, a pmos v_sg over rppd, relative coefficients per K, K^2 and V
    real icp = 4.93e-6;
    real icp_tc1 = -1.08e-3;
    real icp_tc2 = -2.4e-6;
    real icp_line = 0.0;

    // sensor v_sg and its difference to m228, which sets i_fb across r_top
    real vsg = 1.063;
    real vsg_tc1 = -5.8e-4;
    real vsg_tc2 = -2.3e-6;
    real vdiff = 0.219;
    real vdiff_tc1 = -2.5e-5;
    real vdiff_tc2 = -1.0e-6;

    // chain at the reference temperature, r_fix and the string as their rsil and rhigh parts,
    // the string's above each tap
    real r_top = 44.0e3;
    real r_fix = 10.6e3;
    real r_fix_high = 0.0;
    real string_high [0:63];
    real string_sil [0:63];
    real rhigh_tc1 = -2.3e-3;
    real rhigh_tc2 = 2.1e-6;
    real rsil_tc1 = 3.1e-3;
    real rsil_tc2 = 3.0e-7;

    // ring: the loads' threshold as the ring sees it, and the constant (W/L ratio over 2 N C0)
    real ring_vt = 0.673;
    real ring_vt_tc1 = -1.06e-3;
    real ring_vt_tc2 = -1.7e-6;
    real ring_gain = 2.63e11;
    real ring_gain_tc1 = 1.2e-4;
    real ring_gain_tc2 = 1.3e-6;

    // first-order lag of the bias loops after a code change, none when zero
    real settle_tau = 0.0;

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

    // default string: near-geometric steps of 0.84 % below code 32 and 0.74 % above,
    // with an rsil share of 0.32 in every unit
    function real proxy(input real swing);
        proxy = (swing - ring_vt) ** 2 / swing;
    endfunction

    task default_string;
        real target, low, high, middle, swing;
        integer code, step;
        begin
            for (code = 0; code < 64; code = code + 1) begin
                target = proxy(1.213) * (code < 32 ? 1.00844 : 1.00736) ** (code - 32);
                low = ring_vt + 1.0e-3;
                high = 3.0;
                for (step = 0; step < 50; step = step + 1) begin
                    middle = (low + high) / 2.0;
                    if (proxy(middle) < target)
                        low = middle;
                    else
                        high = middle;
                end
                swing = (low + high) / 2.0;
                string_high[code] = 0.68 * ((swing - vsg) * r_top / vdiff - r_fix);
                string_sil[code] = 0.32 * ((swing - vsg) * r_top / vdiff - r_fix);
            end
        end
    endtask

    task load_parameters(input [8*256-1:0] path);
        integer file, index, fields;
        reg [8*256-1:0] line;
        reg [8*64-1:0] name;
        real value;
        begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "no parameter file %0s", path);
            while (!$feof(file)) begin
                line = 0;
                fields = $fgets(line, file);
                name = 0;
                fields = $sscanf(line, "%s %f", name, value);
                if (fields <= 0 || name[8*64-1:0] == 0 || line[8*256-1:0] == 0)
                    ;
                else if (first_char(name) == "#")
                    ;
                else if (fields != 2)
                    $fatal(1, "%0s: no value in line %0s", path, line);
                else if ($sscanf(name, "string_high_%d", index) == 1 && index >= 0 && index < 64)
                    string_high[index] = value;
                else if ($sscanf(name, "string_sil_%d", index) == 1 && index >= 0 && index < 64)
                    string_sil[index] = value;
                else
                    set_parameter(name, value, path);
            end
            $fclose(file);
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
            "settle_tau": settle_tau = value;
            default: $fatal(1, "%0s: unknown parameter %0s", path, name);
        endcase
    endtask

    initial default_string;

    // half period from the present code at every edge
    initial begin
        clk = 1'b0;
        settled_frequency = 0.0;
        edge_time = 0.0;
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

`timescale 1ns/1ps
// Real-number model of pp_filter. Defaults are the typical corner; another corner's parameters are
// loaded at run time with +pp_model_params=FILE (build/model/CORNER.params from make model), and
// +pp_seed=N and +pp_gx_mismatch=X override SEED and GX_MISMATCH. SEED = 0 gives no offsets, and
// GX_MISMATCH = 0.02 makes the Gx cells into Q 2 % stronger than those into I.

// The four differential nodes 1I, 1Q, 2I and 2Q are integrated together with fourth-order
// Runge-Kutta on a fixed step of STEP_NS, each node's C dv/dt being the sum of its cells' currents.
// Every cell is a whole number of one unit transconductor, whose gm comes from a 16-entry trim table
// and which adds its output conductance to the node that it drives, an input offset and a cubic term.
// The inputs are sampled once a step and the outputs are the node-2 voltages.
module pp_filter_model #(
    parameter real STEP_NS = 5.0,
    parameter int SEED = 1,
    parameter real GX_MISMATCH = 0.0
) (
    input real in_i,
    input real in_q,
    input logic [3:0] trim,
    input logic xcouple_off,
    input logic inputs_short,
    output real out_i,
    output real out_q
);

    // unit counts of the design
    localparam int GIN_UNITS = 6;
    localparam int G_UNITS = 3;
    localparam int GX_UNITS = 17;
    localparam int NODE1_UNITS = GIN_UNITS + 2 * G_UNITS + GX_UNITS;
    localparam int NODE2_UNITS = 2 * G_UNITS + GX_UNITS;
    localparam int CELLS = 14;

    // parameters of the unit and the nodes
    real gm_code [0:15];
    real gout_code [0:15];
    real c_node1;
    real c_node2;
    real cubic;
    real offset_sigma;

    int seed;
    real gx_mismatch;
    real offset [0:CELLS-1];
    int cell_units [0:CELLS-1];

    real v1i, v1q, v2i, v2q;

    // typical corner, from make model (build/model/tt.params)
    task automatic load_typical();
        gm_code[0] = 3.9204e-06;  gm_code[1] = 4.0368e-06;  gm_code[2] = 4.1662e-06;  gm_code[3] = 4.2984e-06;
        gm_code[4] = 4.4527e-06;  gm_code[5] = 4.6046e-06;  gm_code[6] = 4.7753e-06;  gm_code[7] = 4.9515e-06;
        gm_code[8] = 5.1692e-06;  gm_code[9] = 5.3777e-06;  gm_code[10] = 5.6155e-06;  gm_code[11] = 5.8648e-06;
        gm_code[12] = 6.1653e-06;  gm_code[13] = 6.4708e-06;  gm_code[14] = 6.8273e-06;  gm_code[15] = 7.2101e-06;
        gout_code[0] = 2.8415e-08;  gout_code[1] = 2.9622e-08;  gout_code[2] = 3.1021e-08;  gout_code[3] = 3.2497e-08;
        gout_code[4] = 3.4321e-08;  gout_code[5] = 3.6182e-08;  gout_code[6] = 3.8403e-08;  gout_code[7] = 4.0819e-08;
        gout_code[8] = 4.4105e-08;  gout_code[9] = 4.7458e-08;  gout_code[10] = 5.1693e-08;  gout_code[11] = 5.6620e-08;
        gout_code[12] = 6.3587e-08;  gout_code[13] = 7.1906e-08;  gout_code[14] = 8.4168e-08;  gout_code[15] = 1.0178e-07;
        c_node1 = 7.2476e-12;
        c_node2 = 7.2287e-12;
        cubic = 0.2744;
        offset_sigma = 6.8142e-03;
    endtask

    // a plain decimal or exponent number, nothing else
    function automatic bit is_number(input string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    // The words of a line, at most two returned; $sscanf counts differ between simulators.
    task automatic split_words(input string line, output int words, output string first, output string second);
        int start;
        int position;
        words = 0;
        first = "";
        second = "";
        position = 0;
        while (position < line.len()) begin
            while (position < line.len() && (line[position] == " " || line[position] == "\t"
                   || line[position] == "\n" || line[position] == "\r")) position++;
            if (position >= line.len()) break;
            start = position;
            while (position < line.len() && !(line[position] == " " || line[position] == "\t"
                   || line[position] == "\n" || line[position] == "\r")) position++;
            if (words == 0) first = line.substr(start, position - 1);
            if (words == 1) second = line.substr(start, position - 1);
            words++;
        end
    endtask

    function automatic string parameter_name(input int index);
        if (index < 16) return $sformatf("gm_code%0d", index);
        if (index < 32) return $sformatf("gout_code%0d", index - 16);
        case (index)
            32: return "c_node1";
            33: return "c_node2";
            34: return "cubic";
            default: return "offset_sigma";
        endcase
    endfunction

    // parameter file: "name value" lines, # comments; every name exactly once
    task automatic load_file(input string path);
        int handle;
        int count;
        int line_number;
        int found;
        string line;
        string name;
        string text;
        real value;
        bit seen [0:35];

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "pp_filter_model: cannot open parameter file %s", path);
        for (int k = 0; k < 36; k++) seen[k] = 0;
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count == 0) break;
            line_number++;
            split_words(line, count, name, text);
            if (count == 0 || name[0] == "#") continue;
            if (count != 2 || !is_number(text))
                $fatal(1, "pp_filter_model: %s line %0d is not 'name number': %s", path, line_number, line);
            count = $sscanf(text, "%f", value);
            found = -1;
            for (int code = 0; code < 16; code++) begin
                if (name == $sformatf("gm_code%0d", code)) begin
                    gm_code[code] = value;
                    found = code;
                end
                if (name == $sformatf("gout_code%0d", code)) begin
                    gout_code[code] = value;
                    found = 16 + code;
                end
            end
            if (name == "c_node1") begin c_node1 = value; found = 32; end
            if (name == "c_node2") begin c_node2 = value; found = 33; end
            if (name == "cubic") begin cubic = value; found = 34; end
            if (name == "offset_sigma") begin offset_sigma = value; found = 35; end
            if (found < 0) $fatal(1, "pp_filter_model: %s line %0d: unknown name %s", path, line_number, name);
            if (seen[found]) $fatal(1, "pp_filter_model: %s line %0d: %s given twice", path, line_number, name);
            seen[found] = 1;
        end
        $fclose(handle);
        for (int k = 0; k < 36; k++)
            if (!seen[k]) $fatal(1, "pp_filter_model: %s lacks %s", path, parameter_name(k));
        for (int code = 0; code < 16; code++)
            if (gm_code[code] <= 0.0 || gout_code[code] < 0.0)
                $fatal(1, "pp_filter_model: %s: gm_code%0d must be positive and gout_code%0d not negative", path, code, code);
        if (c_node1 <= 0.0 || c_node2 <= 0.0 || cubic < 0.0 || offset_sigma < 0.0)
            $fatal(1, "pp_filter_model: %s: capacitances must be positive, cubic and offset_sigma not negative", path);
    endtask

    // Offsets come from our own generator, so Icarus and Verilator draw the same values for a seed.
    int unsigned random_state;

    function automatic real uniform();
        random_state = random_state * 32'd1664525 + 32'd1013904223;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real first;
        real second;
        first = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // One cell of units, input x (V). The cubic is held at its peak beyond x = 1/sqrt(3 cubic), to
    // keep a large step from turning the current back.
    function automatic real cell_current(input real transconductance, input real x, input real input_offset);
        real total;
        real limit;
        total = x + input_offset;
        if (cubic > 0.0) begin
            limit = 1.0 / $sqrt(3.0 * cubic);
            if (total > limit) total = limit;
            if (total < -limit) total = -limit;
        end
        return transconductance * (total - cubic * total * total * total);
    endfunction

    // node currents over C
    task automatic slope(input real n1i, input real n1q, input real n2i, input real n2q,
                         output real d1i, output real d1q, output real d2i, output real d2q);
        real unit;
        real load;
        real gin;
        real g;
        real gx_into_i;
        real gx_into_q;
        real drive_i;
        real drive_q;
        real x1i, x1q, x2i, x2q;

        unit = gm_code[trim];
        load = gout_code[trim];
        gin = GIN_UNITS * unit;
        g = G_UNITS * unit;
        gx_into_i = GX_UNITS * unit * (1.0 - 0.5 * gx_mismatch);
        gx_into_q = GX_UNITS * unit * (1.0 + 0.5 * gx_mismatch);
        drive_i = inputs_short ? 0.0 : in_i;
        drive_q = inputs_short ? 0.0 : in_q;
        x1i = xcouple_off ? 0.0 : n1i;
        x1q = xcouple_off ? 0.0 : n1q;
        x2i = xcouple_off ? 0.0 : n2i;
        x2q = xcouple_off ? 0.0 : n2q;

        d1i = (cell_current(gin, drive_i, offset[0]) - cell_current(g, n1i, offset[1]) - cell_current(g, n2i, offset[2])
               - cell_current(gx_into_i, x1q, offset[3]) - NODE1_UNITS * load * n1i) / c_node1;
        d1q = (cell_current(gin, drive_q, offset[4]) - cell_current(g, n1q, offset[5]) - cell_current(g, n2q, offset[6])
               + cell_current(gx_into_q, x1i, offset[7]) - NODE1_UNITS * load * n1q) / c_node1;
        d2i = (cell_current(g, n1i, offset[8]) - cell_current(g, n2i, offset[9])
               - cell_current(gx_into_i, x2q, offset[10]) - NODE2_UNITS * load * n2i) / c_node2;
        d2q = (cell_current(g, n1q, offset[11]) - cell_current(g, n2q, offset[12])
               + cell_current(gx_into_q, x2i, offset[13]) - NODE2_UNITS * load * n2q) / c_node2;
    endtask

    // set-up
    initial begin
        string path;
        load_typical();
        if ($value$plusargs("pp_model_params=%s", path)) load_file(path);
        seed = SEED;
        gx_mismatch = GX_MISMATCH;
        if ($value$plusargs("pp_seed=%d", seed)) ;
        if ($value$plusargs("pp_gx_mismatch=%f", gx_mismatch)) ;

        cell_units = '{GIN_UNITS, G_UNITS, G_UNITS, GX_UNITS, GIN_UNITS, G_UNITS, G_UNITS, GX_UNITS,
                       G_UNITS, G_UNITS, GX_UNITS, G_UNITS, G_UNITS, GX_UNITS};
        random_state = seed;
        for (int k = 0; k < CELLS; k++)
            offset[k] = (seed == 0) ? 0.0 : offset_sigma / $sqrt(real'(cell_units[k])) * gaussian();

        v1i = 0.0;
        v1q = 0.0;
        v2i = 0.0;
        v2q = 0.0;
        out_i = 0.0;
        out_q = 0.0;
    end

    // fixed-step integration
    // Nodes hold while a control is unknown, for instance before the sequencer leaves reset.
    always begin
        real h;
        real a1i, a1q, a2i, a2q;
        real b1i, b1q, b2i, b2q;
        real c1i, c1q, c2i, c2q;
        real e1i, e1q, e2i, e2q;

        #(STEP_NS);
        h = STEP_NS * 1.0e-9;
        if ((^{trim, xcouple_off, inputs_short}) !== 1'bx) begin
            slope(v1i, v1q, v2i, v2q, a1i, a1q, a2i, a2q);
            slope(v1i + 0.5 * h * a1i, v1q + 0.5 * h * a1q, v2i + 0.5 * h * a2i, v2q + 0.5 * h * a2q,
                  b1i, b1q, b2i, b2q);
            slope(v1i + 0.5 * h * b1i, v1q + 0.5 * h * b1q, v2i + 0.5 * h * b2i, v2q + 0.5 * h * b2q,
                  c1i, c1q, c2i, c2q);
            slope(v1i + h * c1i, v1q + h * c1q, v2i + h * c2i, v2q + h * c2q, e1i, e1q, e2i, e2q);
            v1i = v1i + h / 6.0 * (a1i + 2.0 * b1i + 2.0 * c1i + e1i);
            v1q = v1q + h / 6.0 * (a1q + 2.0 * b1q + 2.0 * c1q + e1q);
            v2i = v2i + h / 6.0 * (a2i + 2.0 * b2i + 2.0 * c2i + e2i);
            v2q = v2q + h / 6.0 * (a2q + 2.0 * b2q + 2.0 * c2q + e2q);
        end
        out_i = v2i;
        out_q = v2q;
    end

endmodule

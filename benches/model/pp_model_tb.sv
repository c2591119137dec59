`timescale 1ns/1ps
// Tone testbench of pp_filter_model. It plays the segments of a plan file (+plan=FILE), one a line:
// settle_us window_us f1 a1 f2 a2 m1 m2 m3 m4, frequencies in Hz and amplitudes in V peak. A signed
// tone f is I = a cos(2 pi f t), Q = a sin(2 pi f t), so +2 MHz is the passband and -2 MHz its image.
// After settling, the I and Q outputs are correlated over the window at each nonzero |m|, and one
// "measure" line is printed for each, with amplitude (V) and phase (degrees, of a cosine).
module pp_model_tb #(
    parameter real STEP_NS = 5.0
);
    real in_i;
    real in_q;
    real out_i;
    real out_q;
    logic [3:0] trim;
    logic xcouple_off;
    logic inputs_short;

    pp_filter_model #(.STEP_NS(STEP_NS)) dut (
        .in_i(in_i), .in_q(in_q), .trim(trim), .xcouple_off(xcouple_off),
        .inputs_short(inputs_short), .out_i(out_i), .out_q(out_q)
    );

    localparam real TWO_PI = 6.283185307179586;

    initial begin
        string plan;
        string record;
        string line;
        int handle;
        int record_handle;
        int count;
        int segment;
        int trim_code;
        int control;
        real settle_us, window_us, f1, a1, f2, a2;
        real measure_at [0:3];
        real sum_i_cos [0:3];
        real sum_i_sin [0:3];
        real sum_q_cos [0:3];
        real sum_q_sin [0:3];
        real h;
        real t;
        real t_out;
        longint settle_steps;
        longint window_steps;
        real amplitude_i, phase_i, amplitude_q, phase_q;

        if (!$value$plusargs("plan=%s", plan)) $fatal(1, "pp_model_tb: give +plan=FILE");
        trim_code = 9;
        if ($value$plusargs("trim=%d", trim_code)) ;
        trim = trim_code[3:0];
        control = 0;
        xcouple_off = 0;
        if ($value$plusargs("xcouple_off=%d", control)) xcouple_off = (control != 0);
        control = 0;
        inputs_short = 0;
        if ($value$plusargs("inputs_short=%d", control)) inputs_short = (control != 0);
        record_handle = 0;
        if ($value$plusargs("record=%s", record)) begin
            record_handle = $fopen(record, "w");
            if (record_handle == 0) $fatal(1, "pp_model_tb: cannot write %s", record);
        end

        handle = $fopen(plan, "r");
        if (handle == 0) $fatal(1, "pp_model_tb: cannot open plan %s", plan);
        h = STEP_NS * 1.0e-9;
        in_i = 0.0;
        in_q = 0.0;

        // Inputs change half a step before the model steps, so each step sees the input at its
        // midpoint, and the outputs read then belong to the step before.
        #(0.5 * STEP_NS);
        segment = 0;
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count == 0) break;
            count = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f", settle_us, window_us, f1, a1, f2, a2,
                            measure_at[0], measure_at[1], measure_at[2], measure_at[3]);
            if (count <= 0) continue;
            if (count != 10 || window_us <= 0.0 || settle_us < 0.0)
                $fatal(1, "pp_model_tb: plan line %0d needs 10 numbers: %s", segment + 1, line);
            segment++;
            settle_steps = longint'($rtoi(settle_us * 1.0e3 / STEP_NS + 0.5));
            window_steps = longint'($rtoi(window_us * 1.0e3 / STEP_NS + 0.5));
            for (int k = 0; k < 4; k++) begin
                sum_i_cos[k] = 0.0;
                sum_i_sin[k] = 0.0;
                sum_q_cos[k] = 0.0;
                sum_q_sin[k] = 0.0;
            end

            for (longint step = 0; step < settle_steps + window_steps; step++) begin
                t = $realtime * 1.0e-9;
                in_i = a1 * $cos(TWO_PI * f1 * t) + a2 * $cos(TWO_PI * f2 * t);
                in_q = a1 * $sin(TWO_PI * f1 * t) + a2 * $sin(TWO_PI * f2 * t);
                #(STEP_NS);
                if (step >= settle_steps) begin
                    t_out = $realtime * 1.0e-9 - 0.5 * h;
                    for (int k = 0; k < 4; k++) begin
                        if (measure_at[k] != 0.0) begin
                            sum_i_cos[k] += out_i * $cos(TWO_PI * measure_at[k] * t_out);
                            sum_i_sin[k] += out_i * $sin(TWO_PI * measure_at[k] * t_out);
                            sum_q_cos[k] += out_q * $cos(TWO_PI * measure_at[k] * t_out);
                            sum_q_sin[k] += out_q * $sin(TWO_PI * measure_at[k] * t_out);
                        end
                    end
                    if (record_handle != 0) $fwrite(record_handle, "%.9e %.9e %.9e\n", t_out, out_i, out_q);
                end
            end

            for (int k = 0; k < 4; k++) begin
                if (measure_at[k] != 0.0) begin
                    amplitude_i = 2.0 / window_steps * $sqrt(sum_i_cos[k] ** 2 + sum_i_sin[k] ** 2);
                    amplitude_q = 2.0 / window_steps * $sqrt(sum_q_cos[k] ** 2 + sum_q_sin[k] ** 2);
                    phase_i = $atan2(-sum_i_sin[k], sum_i_cos[k]) * 360.0 / TWO_PI;
                    phase_q = $atan2(-sum_q_sin[k], sum_q_cos[k]) * 360.0 / TWO_PI;
                    $display("measure %0d %.6e %.9e %.4f %.9e %.4f", segment, measure_at[k],
                             amplitude_i, phase_i, amplitude_q, phase_q);
                end
            end
        end
        $fclose(handle);
        if (record_handle != 0) $fclose(record_handle);
        if (segment == 0) $fatal(1, "pp_model_tb: plan %s has no segments", plan);
        $display("done %0d", segment);
        $finish;
    end
endmodule

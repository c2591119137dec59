`timescale 1ns/1ps

// Sequencer driving the filter model, with the clock and the I/Q tone, for the cocotb bench
module sequencer_harness;

    parameter real CLOCK_NS = 20.0;
    parameter real TONE_STEP_NS = 2.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [15:0] hold_cycles;
    logic        xcouple_off;
    logic        inputs_short;
    logic        strobe;
    logic        busy;
    logic        error;

    // the tone is set from the bench, and the model runs at trim code 9, the typical choice
    real         amplitude = 0.0;
    real         frequency = 2.0e6;
    logic [3:0]  trim = 4'd9;
    real         in_i = 0.0;
    real         in_q = 0.0;
    real         out_i;
    real         out_q;

    always #(CLOCK_NS / 2) clk = ~clk;

    // +2 MHz tone: I leads Q by 90 degrees
    always #(TONE_STEP_NS) begin
        in_i = amplitude * $cos(2.0 * 3.141592653589793 * frequency * $realtime * 1.0e-9);
        in_q = amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1.0e-9);
    end

    pp_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hold_cycles(hold_cycles),
        .xcouple_off(xcouple_off),
        .inputs_short(inputs_short),
        .strobe(strobe),
        .busy(busy),
        .error(error)
    );

    pp_filter_model model (
        .in_i(in_i),
        .in_q(in_q),
        .trim(trim),
        .xcouple_off(xcouple_off),
        .inputs_short(inputs_short),
        .out_i(out_i),
        .out_q(out_q)
    );

endmodule

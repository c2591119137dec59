`timescale 1ns/1ps

// Reset test of pp_sequencer in Icarus: no output may be X or Z once reset has been asserted
module pp_sequencer_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [15:0] hold_cycles;
    logic        xcouple_off;
    logic        inputs_short;
    logic        strobe;
    logic        busy;
    logic        error;

    logic        checking = 1'b0;
    int          unknown = 0;
    int          samples = 0;

    always #10 clk = ~clk;

    pp_sequencer sequencer (.*);

    task automatic sample(string where);
        logic [4:0] outputs;
        outputs = {xcouple_off, inputs_short, strobe, busy, error};
        samples++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown output %b (xcouple_off inputs_short strobe busy error) %s at %0.0f ns",
                         outputs, where, $realtime);
            end
        end
    endtask

    // every falling edge once reset has been asserted
    always @(negedge clk) if (checking) sample("at a falling edge");

    task automatic pulse_start(input logic [15:0] hold);
        @(negedge clk);
        hold_cycles = hold;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    initial begin
        // Reset comes before the first clock edge, because Icarus takes the else branch of an
        // unknown condition, and a clocked edge would hide a register that reset leaves out.
        rst_n = 1'bx;
        start = 1'bx;
        hold_cycles = 16'hxxxx;
        #2;
        rst_n = 1'b0;
        #1;
        sample("1 ns after power-up reset");
        checking = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        hold_cycles = 16'd0;
        @(negedge clk);
        rst_n = 1'b1;

        // a whole sequence, then a zero hold
        pulse_start(16'd3);
        repeat (24) @(negedge clk);
        pulse_start(16'd0);
        repeat (4) @(negedge clk);

        // reset in mid-sequence, between edges, with unknown inputs while it is held
        pulse_start(16'd5);
        repeat (12) @(negedge clk);
        #3;
        rst_n = 1'b0;
        start = 1'bx;
        hold_cycles = 16'hxxxx;
        #1;
        sample("1 ns after reset in mid-sequence");
        repeat (3) @(negedge clk);
        start = 1'b0;
        hold_cycles = 16'd2;
        @(negedge clk);
        rst_n = 1'b1;
        pulse_start(16'd2);
        repeat (16) @(negedge clk);

        $display("reset test: %0d samples of 5 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

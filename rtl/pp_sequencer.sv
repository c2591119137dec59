`timescale 1ns/1ps

// Steps pp_filter through normal mode, cross-coupling off and inputs shorted on a rising edge of
// start, each mode for 2 x hold_cycles clock cycles: the filter settles for the first hold_cycles and
// strobe is high for the second while the tester measures. A zero hold raises error for one cycle
// instead, and a start while busy is ignored. rst_n clears every register asynchronously, so the
// filter returns to normal mode as soon as reset is asserted.
module pp_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] hold_cycles,
    output logic        xcouple_off,
    output logic        inputs_short,
    output logic        strobe,
    output logic        busy,
    output logic        error
);

    logic        start_last;
    logic        start_edge;
    logic [15:0] hold;
    logic [15:0] count;

    assign start_edge = start && !start_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last   <= 1'b0;
            hold         <= 16'd0;
            count        <= 16'd0;
            xcouple_off  <= 1'b0;
            inputs_short <= 1'b0;
            strobe       <= 1'b0;
            busy         <= 1'b0;
            error        <= 1'b0;
        end else begin
            start_last <= start;
            error      <= 1'b0;

            if (!busy) begin
                // idle
                if (start_edge && hold_cycles == 16'd0) begin
                    error <= 1'b1;
                end else if (start_edge) begin
                    busy  <= 1'b1;
                    hold  <= hold_cycles;
                    count <= hold_cycles - 16'd1;
                end
            end else if (count != 16'd0) begin
                count <= count - 16'd1;

            // settle over, measure
            end else if (!strobe) begin
                count  <= hold - 16'd1;
                strobe <= 1'b1;

            // window over, next mode
            end else begin
                count  <= hold - 16'd1;
                strobe <= 1'b0;
                if (inputs_short) begin
                    inputs_short <= 1'b0;
                    busy         <= 1'b0;
                end else if (xcouple_off) begin
                    xcouple_off  <= 1'b0;
                    inputs_short <= 1'b1;
                end else begin
                    xcouple_off <= 1'b1;
                end
            end
        end
    end

endmodule

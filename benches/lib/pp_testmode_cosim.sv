// pp_sequencer for d_cosim in benches/testmode.sp
`timescale 1ns/1ps

// d_cosim maps the nodes of each bracket onto a vector from its top bit down
module pp_testmode_cosim (input logic [18:0] pins_in, output logic [4:0] pins_out);
  pp_sequencer sequencer (
    .clk(pins_in[18]),
    .rst_n(pins_in[17]),
    .start(pins_in[16]),
    .hold_cycles(pins_in[15:0]),
    .xcouple_off(pins_out[4]),
    .inputs_short(pins_out[3]),
    .strobe(pins_out[2]),
    .busy(pins_out[1]),
    .error(pins_out[0])
  );
endmodule

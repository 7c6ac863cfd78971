// Flat-vector shell of nenreg_seq for ngspice's d_cosim, which maps one input and one output vector.
`timescale 1ns / 1ps

module nenreg_seq_cosim (
    input  logic [11:0] pins_in,
    output logic [8:0]  pins_out
);

  nenreg_seq sequencer (
      .clk        (pins_in[0]),
      .pd         (pins_in[1]),
      .dec        (pins_in[5:2]),
      .above      (pins_in[8:6]),
      .below      (pins_in[11:9]),
      .run        (pins_out[0]),
      .amp        (pins_out[1]),
      .enc        (pins_out[2]),
      .charge     (pins_out[5:3]),
      .short_rails(pins_out[7:6]),
      .pull       (pins_out[8])
  );

endmodule

// ngspice d_cosim view of the sequencer, with one input and one output vector.

`timescale 1ns / 1ps

module hadsece_seq_ngspice (
  input  logic [12:0] pins_in,   // clk rst_n trig vm zero sece_en count[6:0]
  output logic [4:0]  pins_out   // tg1_on n1_on n2_on hold clk_req
);

  hadsece_seq sequencer (
    .clk     (pins_in[12]),
    .rst_n   (pins_in[11]),
    .trig    (pins_in[10]),
    .vm      (pins_in[9]),
    .zero    (pins_in[8]),
    .sece_en (pins_in[7]),
    .count   (pins_in[6:0]),
    .tg1_on  (pins_out[4]),
    .n1_on   (pins_out[3]),
    .n2_on   (pins_out[2]),
    .hold    (pins_out[1]),
    .clk_req (pins_out[0])
  );

endmodule

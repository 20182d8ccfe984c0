// -----------------------------------------------------------------------
// nesqo_ctrl_cosim.sv  nesqo_ctrl on one vector each way for d_cosim
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket list onto the vector's
// most significant bit, so the deck lists the pins in this order.
// d_cosim holds every output at 0 through the operating point, which
// would start the band bank at band 0. band[2], whose reset value is 1,
// therefore leaves inverted, and the deck's bridge for it inverts back.
module nesqo_ctrl_cosim (
  input  logic [5:0] pins_in,    // clk rst_n en_in band_in[2:0]
  output logic [4:0] pins_out    // en ~band[2] band[1:0] ready
);

  logic [2:0] band;

  nesqo_ctrl ctrl (
    .clk     (pins_in[5]),
    .rst_n   (pins_in[4]),
    .en_in   (pins_in[3]),
    .band_in (pins_in[2:0]),
    .en      (pins_out[4]),
    .band    (band),
    .ready   (pins_out[0])
  );

  assign pins_out[3:1] = {~band[2], band[1:0]};

endmodule

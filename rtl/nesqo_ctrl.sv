// -----------------------------------------------------------------------
// nesqo_ctrl.sv  Nesqo enable, band register and ready flag
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

module nesqo_ctrl (
  input  logic       clk,        // 16 MHz chip clock
  input  logic       rst_n,
  input  logic       en_in,
  input  logic [2:0] band_in,
  output logic       en,
  output logic [2:0] band,
  output logic       ready
);

  localparam logic [2:0] BAND_RESET = 3'd4;

  // EN reaches the core with no clock, so the oscillator starts at once
  assign en = en_in;

  // band register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) band <= BAND_RESET;
    else        band <= band_in;

  // Start-up count: reset or EN low clears it at once, and EN high is
  // counted in on the clock, as in a reset synchroniser. The first two
  // stages synchronise EN and the next two wait two more cycles, so ready
  // rises on the fourth rising edge after EN (187.5 to 250 ns), well after
  // the 100 ns start-up, and falls with EN. Each clear has its own edge, so
  // a reset with EN already low still clears the count (failure 59). The
  // clears are two branches, because Yosys matches each branch of an
  // asynchronous load to one signal of the event list and refuses an OR.
  logic [3:0] settle;

  always_ff @(posedge clk or negedge rst_n or negedge en_in)
    if (!rst_n)      settle <= 4'b0000;
    else if (!en_in) settle <= 4'b0000;
    else             settle <= {settle[2:0], 1'b1};

  assign ready = settle[3];

endmodule

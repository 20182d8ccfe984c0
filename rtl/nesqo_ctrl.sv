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

  // EN synchroniser
  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en_sync <= 2'b00;
    else        en_sync <= {en_sync[0], en_in};

  // ready two cycles after the synchronised EN, 125 ns against the
  // 100 ns start-up
  logic [1:0] settle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           settle <= 2'b00;
    else if (!en_sync[1]) settle <= 2'b00;
    else                  settle <= {settle[0], 1'b1};

  // ready drops with EN itself, since the oscillator stops at once
  assign ready = settle[1] & en_in;

endmodule

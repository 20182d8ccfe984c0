// -----------------------------------------------------------------------
// nesqo_ctrl_reset_tb.sv  Reset test of the control logic
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

module nesqo_ctrl_reset_tb;

  localparam real HALF_NS = 31.25;            // 16 MHz

  logic       clk = 1'b0;
  logic       rst_n, en_in, en, ready;
  logic [2:0] band_in, band;

  nesqo_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en_in(en_in), .band_in(band_in),
    .en(en), .band(band), .ready(ready)
  );

  // A second copy has EN low from time zero and reset driven from its
  // power-up value, with no clock edge before the check, so only the
  // reset and EN levels can set its outputs. The levels are declaration
  // values, because a time-zero assignment gives Icarus an x-to-0 edge.
  logic       rst_low_n = 1'bx;
  logic       en_low = 1'b0;
  logic       en_out_low, ready_low;
  logic [2:0] band_low;

  nesqo_ctrl ctrl_low (
    .clk(clk), .rst_n(rst_low_n), .en_in(en_low), .band_in(3'd1),
    .en(en_out_low), .band(band_low), .ready(ready_low)
  );

  always #(HALF_NS) clk = ~clk;

  int failures = 0;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, message);
  endfunction

  // checks of one copy's outputs, named by copy
  function automatic void known_outputs(string copy, logic en_o, logic [2:0] band_o, logic ready_o);
    if ($isunknown(en_o))    fail($sformatf("%s: en %b", copy, en_o));
    if ($isunknown(band_o))  fail($sformatf("%s: band %b", copy, band_o));
    if ($isunknown(ready_o)) fail($sformatf("%s: ready %b", copy, ready_o));
  endfunction

  function automatic void reset_values(string copy, logic en_o, logic [2:0] band_o, logic ready_o, logic en_i);
    if (band_o !== 3'd4)  fail($sformatf("%s: band %b in reset, expected 100", copy, band_o));
    if (ready_o !== 1'b0) fail($sformatf("%s: ready %b in reset", copy, ready_o));
    if (en_o !== en_i)    fail($sformatf("%s: en %b in reset with en_in %b", copy, en_o, en_i));
  endfunction

  // every output known 0.5 ns after every clock edge, once reset is applied
  bit armed = 0;

  always @(clk)
    if (armed) begin
      #0.5;
      known_outputs("sequence", en, band, ready);
      if (rst_n === 1'b0) reset_values("sequence", en, band, ready, en_in);
    end

  // --------------------------------------------------------------------
  // Reset from power-up with EN low
  // --------------------------------------------------------------------
  initial begin
    #0.5 rst_low_n = 1'b0;
    #0.1;
    known_outputs("EN low from power-up", en_out_low, band_low, ready_low);
    reset_values("EN low from power-up", en_out_low, band_low, ready_low, en_low);
  end

  // --------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------
  // band_in is unknown for the first edges of reset, which the reset
  // must hold off the band register. EN is high from the start, so
  // reset alone must keep ready low.
  initial begin
    en_in   = 1'b1;
    band_in = 3'bx;
    rst_n   = 1'b1;
    #5;
    rst_n = 1'b0;
    #0.1;
    armed = 1;
    known_outputs("sequence", en, band, ready);
    reset_values("sequence", en, band, ready, en_in);

    repeat (2) @(posedge clk);
    #10 band_in = 3'd2;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;

    // running: ready and a band change
    repeat (5) @(posedge clk);
    #10;
    if (ready !== 1'b1) fail("ready not high five edges after reset was released with EN high");
    if (band !== 3'd2) fail($sformatf("band %0d after release, expected 2", band));
    band_in = 3'd7;

    // reset applied between edges takes effect at once
    @(posedge clk);
    #25 rst_n = 1'b0;
    #0.1;
    known_outputs("sequence", en, band, ready);
    reset_values("sequence", en, band, ready, en_in);

    // EN low and high again in reset, then released with EN low
    repeat (2) @(posedge clk);
    #15 en_in = 1'b0;
    @(posedge clk);
    #15 en_in = 1'b1;
    @(posedge clk);
    #15 en_in = 1'b0;
    @(posedge clk);
    #40 rst_n = 1'b1;
    #0.1;
    known_outputs("sequence", en, band, ready);
    repeat (2) @(posedge clk);
    #10 en_in = 1'b1;
    repeat (6) @(posedge clk);
    #10;
    if (ready !== 1'b1 || band !== 3'd7)
      fail($sformatf("ready %b band %0d after the second release, expected 1 and 7", ready, band));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

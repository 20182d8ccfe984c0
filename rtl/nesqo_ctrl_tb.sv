// -----------------------------------------------------------------------
// nesqo_ctrl_tb.sv  Control logic driving the oscillator model
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

module nesqo_ctrl_tb;

  localparam real HALF_NS  = 31.25;           // 16 MHz
  localparam real LIMIT_NS = 10000.0;

  logic       clk = 1'b0;
  logic       rst_n, en_in, en, ready;
  logic [2:0] band_in, band;
  real        vtune, vdd, lo_i, lo_q, freq_hz, phase_i;

  nesqo_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en_in(en_in), .band_in(band_in),
    .en(en), .band(band), .ready(ready)
  );

  nesqo_model model (
    .en(en), .band(band), .vtune(vtune), .vdd(vdd),
    .lo_i(lo_i), .lo_q(lo_q), .freq_hz(freq_hz), .phase_i(phase_i)
  );

  always #(HALF_NS) clk = ~clk;

  // --------------------------------------------------------------------
  // Failure count
  // --------------------------------------------------------------------
  int failures = 0;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, message);
  endfunction

  // --------------------------------------------------------------------
  // Model parameters that the checks need
  // --------------------------------------------------------------------
  real bit_u [3];
  real vdd0, lo_vpp, t90_ns;
  int  known;

  task automatic read_params();
    string file, key;
    int    fd, count, index;
    real   value;

    if (!$value$plusargs("nesqo_params=%s", file)) $fatal(1, "no +nesqo_params=");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", file);
    known = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %f\n", key, index, value);
      if (count != 3) begin
        if (count > 0) $fatal(1, "%s: unreadable line after %s", file, key);
        continue;
      end
      if (key == "bit_u" && index >= 0 && index < 3) begin
        bit_u[index] = value;
        known |= 1 << index;
      end
      else if (key == "vdd0")   begin vdd0   = value; known |= 8;  end
      else if (key == "lo_vpp") begin lo_vpp = value; known |= 16; end
      else if (key == "t90_ns") begin t90_ns = value; known |= 32; end
    end
    $fclose(fd);
    if (known != 63) $fatal(1, "%s: bit_u 0 to 2, vdd0, lo_vpp or t90_ns missing", file);
  endtask

  // --------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------
  int      edges_after_en = 0;
  realtime en_rise_ns, en_fall_ns, ready_rise_ns, ready_fall_ns;

  always @(posedge en_in) begin
    edges_after_en = 0;
    en_rise_ns     = $realtime;
  end

  always @(negedge en_in) en_fall_ns = $realtime;

  always @(posedge clk) edges_after_en++;

  // EN never changes at a rising edge in this bench, so the edge count is
  // unambiguous: ready must rise at the fourth rising edge after EN.
  always @(posedge ready) begin
    ready_rise_ns = $realtime;
    if (en_in !== 1'b1 || edges_after_en != 4)
      fail($sformatf("ready rose %0d rising edges after EN (en_in %b), expected at the fourth",
                     edges_after_en, en_in));
  end

  always @(negedge ready) begin
    ready_fall_ns = $realtime;
    if (en_in !== 1'b0 && rst_n === 1'b1) fail("ready fell while EN was high");
  end

  always @(clk)
    if (rst_n === 1'b1 && en_in === 1'b0 && ready !== 1'b0) fail($sformatf("ready %b while EN is low", ready));

  initial begin
    #(LIMIT_NS);
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  // --------------------------------------------------------------------
  // LO measurements
  // --------------------------------------------------------------------
  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Both start 5 ps after a rising clock edge. The model steps on a 10 ps
  // grid from zero and the clock edges lie on it, so every sample falls
  // between two model steps.
  task automatic lo_peak(input real window_ns, output real peak);
    peak = 0.0;
    @(posedge clk);
    #0.005;
    repeat (int'(window_ns / 0.01)) begin
      if (magnitude(lo_i) > peak) peak = magnitude(lo_i);
      if (magnitude(lo_q) > peak) peak = magnitude(lo_q);
      #0.01;
    end
  endtask

  // Q leads I by the time from Q's last rising zero crossing to I's, over
  // I's own period.
  task automatic q_lead(input real window_ns, output real lead_deg, output int cycles);
    real i_last, q_last, ti, ti_last, tq_last, lead, sum;

    ti_last = -1.0;
    tq_last = -1.0;
    sum     = 0.0;
    cycles  = 0;
    @(posedge clk);
    #0.005;
    i_last = lo_i;
    q_last = lo_q;
    repeat (int'(window_ns / 0.01)) begin
      #0.01;
      if (q_last < 0.0 && lo_q >= 0.0) tq_last = $realtime - 0.01 * lo_q / (lo_q - q_last);
      if (i_last < 0.0 && lo_i >= 0.0) begin
        ti = $realtime - 0.01 * lo_i / (lo_i - i_last);
        if (ti_last > 0.0 && tq_last > 0.0) begin
          lead = 360.0 * (ti - tq_last) / (ti - ti_last);
          if (lead > 180.0) lead -= 360.0;
          sum += lead;
          cycles++;
        end
        ti_last = ti;
      end
      i_last = lo_i;
      q_last = lo_q;
    end
    lead_deg = cycles > 0 ? sum / cycles : 0.0;
  endtask

  // --------------------------------------------------------------------
  // EN and ready
  // --------------------------------------------------------------------
  // EN rises offset_ns after a rising edge and ready must rise exactly at
  // the fourth rising edge after it: the first two take EN through the
  // synchroniser and the next two are the settle count. From EN that is
  // (62.5 - offset_ns) + 187.5 ns, between 187.5 and 250 ns in general.
  task automatic raise_en(input real offset_ns);
    realtime expected_ns;

    @(posedge clk);
    #(offset_ns);
    en_in = 1'b1;
    expected_ns = $realtime + (2.0 * HALF_NS - offset_ns) + 6.0 * HALF_NS;
    #1;
    if (ready !== 1'b0) fail("ready high 1 ns after EN rose");
    for (int rise = 1; rise <= 4; rise++) begin
      @(posedge clk);
      #1;
      if (ready !== (rise == 4))
        fail($sformatf("ready %b 1 ns after rising edge %0d from EN, expected %b", ready, rise, rise == 4));
    end
    if (ready_rise_ns != expected_ns)
      fail($sformatf("ready rose %.3f ns after EN, expected %.3f", ready_rise_ns - en_rise_ns,
                     expected_ns - en_rise_ns));
  endtask

  // ready drops with EN itself, before any clock edge
  task automatic drop_en(input real offset_ns);
    @(posedge clk);
    #(offset_ns);
    en_in = 1'b0;
    #0.1;
    if (ready !== 1'b0) fail("ready still high 0.1 ns after EN fell");
    else if (ready_fall_ns != en_fall_ns) fail("ready did not fall with EN");
  endtask

  // --------------------------------------------------------------------
  // Band register and model frequency
  // --------------------------------------------------------------------
  // band_in changes 10 ns after a rising edge, ahead of the falling edge,
  // so a register on either the wrong edge or a path around it shows at
  // the model before the next rising edge.
  task automatic step_band(input logic [2:0] next);
    logic [2:0] previous;
    real        f_previous, f_expected, u;
    bit         moved, drifted;

    @(posedge clk);
    #10;
    previous = band;
    f_previous = freq_hz;
    band_in  = next;
    moved    = 0;
    drifted  = 0;
    repeat (51) begin
      #1;
      if (band !== previous) moved = 1;
      if (freq_hz != f_previous) drifted = 1;
    end
    if (moved)   fail($sformatf("band at the model left %0d before the rising edge", previous));
    if (drifted) fail("frequency moved before the rising edge");

    @(posedge clk);
    #1;
    if (band !== next) fail($sformatf("band at the model %0d after the rising edge, expected %0d", band, next));

    // each closed bit adds its step to 1/f^2
    u = 1.0 / ((f_previous / 1e9) ** 2);
    for (int k = 0; k < 3; k++)
      u += (real'(next[k]) - real'(previous[k])) * bit_u[k];
    f_expected = 1e9 / $sqrt(u);
    if (magnitude(freq_hz - f_expected) > 1e3)
      fail($sformatf("band %0d to %0d: %.6f GHz, expected %.6f", previous, next, freq_hz / 1e9, f_expected / 1e9));
    if ((next > previous && freq_hz >= f_previous) || (next < previous && freq_hz <= f_previous))
      fail($sformatf("band %0d to %0d moved the frequency from %.6f to %.6f GHz", previous, next,
                     f_previous / 1e9, freq_hz / 1e9));

    f_previous = freq_hz;
    drifted  = 0;
    repeat (60) begin
      #1;
      if (freq_hz != f_previous) drifted = 1;
    end
    if (drifted) fail($sformatf("frequency moved between rising edges at band %0d", next));
  endtask

  // --------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------
  logic [2:0] bands [8] = '{3'd5, 3'd3, 3'd7, 3'd0, 3'd6, 3'd1, 3'd2, 3'd4};
  real        peak, lead, f_held;
  int         cycles;

  initial begin
    read_params();
    rst_n   = 1'b0;
    en_in   = 1'b0;
    band_in = 3'd4;
    vtune   = 0.9;
    vdd     = vdd0;

    // reset
    #1;
    if (band !== 3'd4 || ready !== 1'b0 || en !== 1'b0)
      fail($sformatf("after reset band %b ready %b en %b, expected 100 0 0", band, ready, en));
    #69;
    rst_n = 1'b1;

    // idle: ready low and the LO silent
    repeat (3) @(posedge clk);
    lo_peak(5.0, peak);
    if (peak > 1e-3 * lo_vpp) fail($sformatf("LO %.4f V peak before EN", peak));

    // start with EN 20 ns after an edge; by ready the LO is within 10 % of its swing
    raise_en(20.0);
    lo_peak(2.0, peak);
    if (peak < 0.9 * lo_vpp / 2.0 || peak > 1.01 * lo_vpp / 2.0)
      fail($sformatf("LO %.4f V peak at ready, settled swing %.4f V", peak, lo_vpp / 2.0));

    // Q leads I
    q_lead(20.0, lead, cycles);
    $display("Q leads I by %.2f degrees over %0d cycles", lead, cycles);
    if (cycles < 40) fail($sformatf("%0d LO cycles in 20 ns", cycles));
    else if (lead < 87.5 || lead > 92.5) fail($sformatf("Q leads I by %.2f degrees", lead));

    // band steps, each bit both ways, then a pulse on band_in between edges
    foreach (bands[k]) step_band(bands[k]);
    f_held = freq_hz;
    @(posedge clk);
    #10 band_in = 3'd6;
    #30 band_in = 3'd4;
    @(posedge clk);
    #1;
    if (band !== 3'd4 || freq_hz != f_held) fail("a band_in pulse between rising edges reached the model");
    if (ready !== 1'b1) fail("ready fell during band steps");

    // stop, then start again across a single rising edge with EN 50 ns after an edge
    drop_en(45.0);
    raise_en(50.0);

    // EN high across three rising edges only: ready must stay low
    drop_en(45.0);
    repeat (4) @(posedge clk);
    #30 en_in = 1'b1;
    repeat (3) @(posedge clk);
    #20 en_in = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (ready !== 1'b0) fail("ready high after a three-edge EN pulse");

    // LO decays after EN falls
    repeat (int'(10.0 * t90_ns / (2.0 * HALF_NS)) + 1) @(posedge clk);
    lo_peak(2.0, peak);
    if (peak > 0.01 * lo_vpp / 2.0) fail($sformatf("LO %.4f V peak long after EN fell", peak));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// -----------------------------------------------------------------------
// nesqo_model_tb.sv  Model runs for the model bench
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

module nesqo_model_tb;

  localparam real PI = 3.14159265358979;

  logic       en;
  logic [2:0] band;
  real        vtune, vdd, lo_i, lo_q, freq_hz, phase_i;

  nesqo_model dut (
    .en(en), .band(band), .vtune(vtune), .vdd(vdd),
    .lo_i(lo_i), .lo_q(lo_q), .freq_hz(freq_hz), .phase_i(phase_i)
  );

  string points_file, out_file;
  real   ripple_hz, ripple_vpp, vdd0, start_ns, stop_ns, hold_ns;
  int    out;

  // --------------------------------------------------------------------
  // Static points: each line of +points= is band, VTUNE and VDD
  // --------------------------------------------------------------------
  // Each point is held for +hold_ns, many times the high-pass time
  // constant, and the frequency output is averaged over the last 10 ns.
  task automatic static_points();
    int  fd, count, b;
    real v, s, sum;

    fd = $fopen(points_file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", points_file);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d %f %f\n", b, v, s);
      if (count != 3) begin
        if (count > 0) $fatal(1, "%s: unreadable line", points_file);
        continue;
      end
      band  = b[2:0];
      vtune = v;
      vdd   = s;
      #(hold_ns);
      sum = 0.0;
      for (int k = 0; k < 1000; k++) begin
        #0.01;
        sum += freq_hz;
      end
      $fdisplay(out, "%0d %.4f %.4f %.3f", b, v, s, sum / 1000.0);
    end
    $fclose(fd);
  endtask

  // --------------------------------------------------------------------
  // Square ripple on VDD with 1 ns edges; phase and LO every 0.5 ns, or
  // every 10 ps with +fine
  // --------------------------------------------------------------------
  real half_ns, sample_ns;

  task automatic ripple();
    fork
      forever begin
        for (int k = 1; k <= 100; k++) begin
          vdd = vdd0 + ripple_vpp * (k / 100.0 - 0.5);
          #0.01;
        end
        #(half_ns - 1.0);
        for (int k = 1; k <= 100; k++) begin
          vdd = vdd0 + ripple_vpp * (0.5 - k / 100.0);
          #0.01;
        end
        #(half_ns - 1.0);
      end
      begin
        #(start_ns);
        while ($realtime < stop_ns) begin
          $fdisplay(out, "%.4f %.9f %.6f %.6f", $realtime, phase_i, lo_i, lo_q);
          #(sample_ns);
        end
      end
    join_any
    disable fork;
  endtask

  initial begin
    int b;
    real v;

    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=");
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "%s: cannot write", out_file);
    en = 1'b0;
    band = 3'd4;
    vtune = 0.9;
    vdd = 1.8;
    #1 en = 1'b1;

    if ($value$plusargs("points=%s", points_file)) begin
      if (!$value$plusargs("hold_ns=%f", hold_ns)) $fatal(1, "points need +hold_ns");
      static_points();
    end
    else if ($value$plusargs("ripple_hz=%f", ripple_hz)) begin
      if (!($value$plusargs("ripple_vpp=%f", ripple_vpp) && $value$plusargs("vdd=%f", vdd0)
            && $value$plusargs("band=%d", b) && $value$plusargs("vtune=%f", v)
            && $value$plusargs("start_ns=%f", start_ns) && $value$plusargs("stop_ns=%f", stop_ns)))
        $fatal(1, "ripple needs +ripple_vpp +vdd +band +vtune +start_ns +stop_ns");
      band    = b[2:0];
      vtune   = v;
      half_ns   = 0.5e9 / ripple_hz;
      sample_ns = $test$plusargs("fine") ? 0.01 : 0.5;
      ripple();
    end
    else $fatal(1, "give +points= or +ripple_hz=");

    $fclose(out);
    $finish;
  end

endmodule

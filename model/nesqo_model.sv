// -----------------------------------------------------------------------
// nesqo_model.sv  Nesqo real-number model of the quadrature LO
// -----------------------------------------------------------------------
`timescale 1ns / 1ps

module nesqo_model #(
  parameter string PARAMS  = "nesqo_model.par",
  parameter real   STEP_NS = 0.01,
  parameter int    SEED    = 1
) (
  input  logic       en,
  input  logic [2:0] band,
  input  real        vtune,
  input  real        vdd,
  output real        lo_i,       // differential LO at the mixer input, V
  output real        lo_q,
  output real        freq_hz,
  output real        phase_i     // I phase in cycles, noise included
);

  localparam real PI         = 3.14159265358979;
  localparam int  MAX_POINTS = 16;

  // --------------------------------------------------------------------
  // Parameters of one corner
  // --------------------------------------------------------------------
  int  band_fit;                   // band whose tuning curve is tabled
  int  points;
  real table_v   [MAX_POINTS];     // VTUNE, V
  real table_u   [MAX_POINTS];     // 1/f^2 of band_fit, 1/GHz^2
  real bit_u     [3];              // 1/f^2 step of each closed band bit
  real vdd0;                       // supply of the fitted runs, V
  real ks;                         // static pushing, Hz/V
  real kd;                         // high-pass pushing, Hz/V
  real fc;                         // its corner, Hz
  real q_lead;                     // degrees by which Q leads I
  real t90;                        // EN to 90 % amplitude, ns
  real lo_vpp;                     // settled swing, V
  real l1m;                        // phase noise at 1 MHz, dBc/Hz

  // +nesqo_params=FILE names another file at run time
  string file = PARAMS;

  localparam int KEYS = 12;
  bit    seen [KEYS];
  string need [KEYS] = '{"band_fit", "vtune", "f_ghz", "bit_u", "vdd0", "ks_mhz_per_v", "kd_mhz_per_v",
                     "fc_mhz", "q_lead_deg", "t90_ns", "lo_vpp", "l1m_dbc"};

  int  f_points;
  bit  bit_seen [3];

  function automatic void put(string key, int index, real value);
    if (index < 0 || index >= MAX_POINTS || (key == "bit_u" && index >= 3))
      $fatal(1, "%s: index %0d of %s out of range", file, index, key);
    if      (key == "band_fit")     band_fit = int'(value);
    else if (key == "vtune")        table_v[index] = value;
    else if (key == "f_ghz")        table_u[index] = 1.0 / (value * value);
    else if (key == "bit_u")        begin bit_u[index] = value; bit_seen[index] = 1; end
    else if (key == "vdd0")         vdd0 = value;
    else if (key == "ks_mhz_per_v") ks = value * 1e6;
    else if (key == "kd_mhz_per_v") kd = value * 1e6;
    else if (key == "fc_mhz")       fc = value * 1e6;
    else if (key == "q_lead_deg")   q_lead = value;
    else if (key == "t90_ns")       t90 = value;
    else if (key == "lo_vpp")       lo_vpp = value;
    else if (key == "l1m_dbc")      l1m = value;
    else $fatal(1, "%s: unknown parameter %s", file, key);
    if (key == "vtune") points++;
    if (key == "f_ghz") f_points++;
    for (int k = 0; k < KEYS; k++)
      if (need[k] == key) seen[k] = 1;
  endfunction

  initial begin : read_params
    int    fd, count, index;
    string key;
    real   value;

    void'($value$plusargs("nesqo_params=%s", file));
    points = 0;
    f_points = 0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", file);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %f\n", key, index, value);
      if (count == 3) put(key, index, value);
      else if (count > 0) $fatal(1, "%s: unreadable line after %s", file, key);
    end
    $fclose(fd);

    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "%s: no %s", file, need[k]);
    if (points < 2 || points != f_points) $fatal(1, "%s: %0d VTUNE and %0d f_ghz points", file, points, f_points);
    for (int k = 0; k < 3; k++)
      if (!bit_seen[k]) $fatal(1, "%s: no bit_u %0d", file, k);
    for (int k = 1; k < points; k++)
      if (table_v[k] <= table_v[k - 1]) $fatal(1, "%s: VTUNE points must rise", file);
  end

  // --------------------------------------------------------------------
  // Tuning: 1/f^2 = u(VTUNE) + sum of the closed bits' steps
  // --------------------------------------------------------------------
  // The band bank adds its capacitance to the tank, so each bit adds its
  // own step to 1/f^2 at any VTUNE. u(VTUNE) is a monotone cubic through
  // the table (Fritsch and Butland slopes), which keeps the fold at low
  // VTUNE from ringing between points.
  function automatic real slope_at(int k);
    real left, right;
    if (k == 0)
      return (table_u[1] - table_u[0]) / (table_v[1] - table_v[0]);
    if (k == points - 1)
      return (table_u[k] - table_u[k - 1]) / (table_v[k] - table_v[k - 1]);
    left  = (table_u[k] - table_u[k - 1]) / (table_v[k] - table_v[k - 1]);
    right = (table_u[k + 1] - table_u[k]) / (table_v[k + 1] - table_v[k]);
    if (left * right <= 0.0) return 0.0;
    return 2.0 * left * right / (left + right);
  endfunction

  function automatic real u_of(real v);
    int  k;
    real h, s, s2, s3;
    if (v <= table_v[0]) return table_u[0];
    if (v >= table_v[points - 1]) return table_u[points - 1];
    k = 0;
    while (v > table_v[k + 1]) k++;
    h  = table_v[k + 1] - table_v[k];
    s  = (v - table_v[k]) / h;
    s2 = s * s;
    s3 = s2 * s;
    return (2.0 * s3 - 3.0 * s2 + 1.0) * table_u[k] + (s3 - 2.0 * s2 + s) * h * slope_at(k)
         + (-2.0 * s3 + 3.0 * s2) * table_u[k + 1] + (s3 - s2) * h * slope_at(k + 1);
  endfunction

  function automatic real f_band(logic [2:0] b, real v);
    real u;
    u = u_of(v);
    for (int k = 0; k < 3; k++)
      u += (real'(b[k]) - real'(band_fit[k])) * bit_u[k];
    return 1e9 / $sqrt(u);
  endfunction

  // --------------------------------------------------------------------
  // Phase noise: a random walk of the phase
  // --------------------------------------------------------------------
  // A walk of sigma per step dt gives L(fm) = sigma^2 / (dt (2 pi fm)^2).
  int seed = SEED;

  // $dist_normal returns an integer, so its deviation is scaled by 1e6
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1e6;
  endfunction

  // --------------------------------------------------------------------
  // Time steps
  // --------------------------------------------------------------------
  real dt, tau_hp, tau_amp, sigma;
  real hp, vdd_last, amplitude, walk, cycles;
  bit  warned;

  initial begin
    #0;
    dt       = STEP_NS * 1e-9;
    tau_hp   = 1.0 / (2.0 * PI * fc);
    tau_amp  = t90 * 1e-9 / $ln(10.0);
    sigma    = 2.0 * PI * 1e6 * $sqrt(10.0 ** (l1m / 10.0) * dt);
    hp       = 0.0;
    vdd_last = vdd;
    amplitude = 0.0;
    walk     = 0.0;
    cycles   = 0.0;
    forever begin
      step();
      #(STEP_NS);
    end
  end

  task automatic step();
    real f;

    if (!warned && (vtune < table_v[0] || vtune > table_v[points - 1])) begin
      $warning("VTUNE %.3f V lies outside the fitted %.2f to %.2f V", vtune, table_v[0], table_v[points - 1]);
      warned = 1;
    end
    if (en === 1'b1 && $isunknown(band))
      $error("band %b unknown while enabled", band);

    // first-order high-pass of the supply
    hp       = tau_hp / (tau_hp + dt) * (hp + vdd - vdd_last);
    vdd_last = vdd;

    f = $isunknown(band) ? 0.0 : f_band(band, vtune) + ks * (vdd - vdd0) + kd * hp;

    // amplitude: first order from EN, reaching 90 % at t90
    if (en === 1'b1) amplitude += (lo_vpp / 2.0 - amplitude) * dt / tau_amp;
    else             amplitude -= amplitude * dt / tau_amp;

    walk    += sigma * gaussian();
    cycles  += f * dt;
    phase_i  = cycles + walk / (2.0 * PI);
    freq_hz  = f;
    lo_i     = amplitude * $cos(2.0 * PI * phase_i);
    lo_q     = amplitude * $cos(2.0 * PI * phase_i + q_lead * PI / 180.0);
  endtask

endmodule

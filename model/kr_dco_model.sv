`timescale 1ns / 1fs
// Real-number ring oscillator. The band and fine capacitors add to the period,
// T(band, fine) = T0(band) + (T127(band) - T0(band)) * (x + bow(band) x (1 - x))
// with x = fine / 127, from a table fitted to the transistor ring at the corner.
// With no table the period is the straight line T_BASE + T_BAND band + T_FINE fine.
// The table is the ring with its bias settled. After enable the frequency
// drifts as the transistor ring does, f(t) = f(band, fine) (1 + rate t - settle
// exp(-t_bias / tau)), with the linear rate in ppm/us held after DRIFT_US (0:
// never) and the settle in ppm. t_bias counts from bias_on_at, which a bench
// that sees the bias enable may set, and otherwise from the ring's enable.
// A step on the ring's own supply adds pushing_hz_per_v times its size from
// supply_step_at on, at once or through a first-order lag of supply_tau_ns.
module kr_dco_model #(
  parameter real   T_BASE           = 0.700,   // ns, all capacitors off
  parameter real   T_BAND           = 0.0307,  // ns a band step, 60% of the fine range
  parameter real   T_FINE           = 0.0004,  // ns a fine step, 0.4 MHz at 1 GHz
  parameter string TABLE            = "",
  parameter real   DRIFT_PPM_PER_US = 0.0,
  parameter real   DRIFT_US         = 0.0,
  parameter real   SETTLE_PPM       = 0.0,
  parameter real   SETTLE_TAU_US    = 1.0
) (
  input  logic       en,
  input  logic [5:0] band,
  input  logic [6:0] fine,
  output logic       ck
);

  real t0 [64];
  real t127 [64];
  real bow [64];
  real drift_ppm_per_us = DRIFT_PPM_PER_US;
  real drift_us = DRIFT_US;
  real settle_ppm = SETTLE_PPM;
  real settle_tau_us = SETTLE_TAU_US;
  real bias_on_at = -1.0;

  // supply step
  real supply_step_v = 0.0;
  real supply_step_at = -1.0;
  real pushing_hz_per_v = 0.0;
  real supply_tau_ns = 0.0;

  real    enabled_at = 0.0;
  real    next_edge = 0.0;
  real    period;
  real    frequency_hz;
  real    shift_hz;
  longint edges = 0;

  // Rows are "band t0_ns t127_ns bow"; every band must be given.
  function automatic void load_table(input string path);
    int file, code, row, seen;
    real first, last, curve;
    seen = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kr_dco_model: cannot open %s", path);
    while (!$feof(file)) begin
      code = $fscanf(file, "%d %f %f %f\n", row, first, last, curve);
      if (code == 4 && row >= 0 && row < 64) begin
        t0[row] = first;
        t127[row] = last;
        bow[row] = curve;
        seen++;
      end else if (code > 0) begin
        $fatal(1, "kr_dco_model: bad row in %s", path);
      end
    end
    $fclose(file);
    if (seen != 64) $fatal(1, "kr_dco_model: %s holds %0d bands, not 64", path, seen);
  endfunction

  function automatic real period_ns(input int b, input int f);
    real x;
    x = f / 127.0;
    return t0[b] + (t127[b] - t0[b]) * (x + bow[b] * x * (1.0 - x));
  endfunction

  // A ring enabled long before its bias has settled crawls; it is held at 5%
  // of its frequency so that the period stays finite.
  function automatic real drift(input real now);
    real elapsed_us, ramp_us, bias_us, scale;
    elapsed_us = (now - enabled_at) / 1000.0;
    ramp_us = drift_us > 0.0 && elapsed_us > drift_us ? drift_us : elapsed_us;
    bias_us = bias_on_at >= 0.0 ? (now - bias_on_at) / 1000.0 : elapsed_us;
    scale = 1.0 + 1.0e-6 * (drift_ppm_per_us * ramp_us - settle_ppm * $exp(-bias_us / settle_tau_us));
    return scale < 0.05 ? 0.05 : scale;
  endfunction

  function automatic real supply_shift_hz(input real now);
    real shift;
    if (supply_step_at < 0.0 || now < supply_step_at) return 0.0;
    shift = pushing_hz_per_v * supply_step_v;
    if (supply_tau_ns > 0.0) shift = shift * (1.0 - $exp(-(now - supply_step_at) / supply_tau_ns));
    return shift;
  endfunction

  initial begin
    for (int b = 0; b < 64; b++) begin
      t0[b] = T_BASE + T_BAND * b;
      t127[b] = t0[b] + 127.0 * T_FINE;
      bow[b] = 0.0;
    end
    if (TABLE != "") load_table(TABLE);
  end

  // codes in range
  always @(band or fine) if (en === 1'b1) begin
    assert ((^{band, fine}) !== 1'bx)
      else $error("kr_dco_model: unknown code band=%b fine=%b", band, fine);
  end

  // Each half period is placed from the previous edge time, so that the 1 fs
  // grid never rounds the frequency.
  initial begin
    ck = 1'b0;
    forever begin
      wait (en === 1'b1);
      enabled_at = $realtime;
      next_edge = $realtime;
      while (en === 1'b1) begin
        period = period_ns(int'(band), int'(fine)) / drift(next_edge);
        shift_hz = supply_shift_hz(next_edge);
        if (shift_hz != 0.0) period = 1.0e9 / (1.0e9 / period + shift_hz);
        frequency_hz = 1.0e9 / period;
        next_edge = next_edge + period / 2.0;
        #(next_edge - $realtime);
        if (en === 1'b1) begin
          ck = ~ck;
          edges++;
        end
      end
      ck = 1'b0;
    end
  end

endmodule

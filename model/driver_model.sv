// Coil driver: one damped current pulse of the transition's sign at each data transition.
`timescale 1ps/1fs
module driver_model #(
  parameter real PEAK_MA = 19.0,
  parameter real DAMPING = 1.1,
  parameter real NATURAL_GRAD_S = 12.0,
  parameter real EDGE_PS = 40.0,
  parameter real DELAY_PS = 60.0,
  parameter real STEP_PS = 10.0
) (
  input  logic tick,
  input  real  now_ps,             // time of this tick
  input  logic d,
  input  logic en,
  output real  current,            // A
  output real  current_slope       // A/s
);

  // SERIES LOOP
  // The bridge drives the loop's charge q towards its full value for data high and to
  // none for data low, ramping over one bridge edge:
  //   q'' + 2 zeta wn q' + wn^2 q = wn^2 Q drive,   current = q'
  // Q is set so that one transition's current peaks at PEAK_MA. A disabled bridge leaves
  // the loop open, so its capacitor holds its charge, and enabling it against changed
  // data starts a pulse.
  real natural, full_charge;
  real m11, m12, m21, m22, g1, g2;       // trapezoidal rule on the loop's state
  real charge, slope, drive, previous_drive;
  real ramp_from, ramp_to, ramp_start, ramp_end, ramp_rate, squared_natural, damping_rate;

  // Trapezoidal coefficients of the pole pair at step h, natural frequency prewarped
  task automatic pair_coefficients(input real h, input real wn, input real zeta,
                                   output real a11, output real a12, output real a21,
                                   output real a22, output real b1, output real b2);
    real w, det;
    w = 2.0 / h * $tan(wn * h / 2.0);
    det = 1.0 + h * zeta * w + h * h * w * w / 4.0;
    a11 = (1.0 + h * zeta * w - h * h * w * w / 4.0) / det;
    a12 = h / det;
    a21 = -h * w * w / det;
    a22 = (1.0 - h * zeta * w - h * h * w * w / 4.0) / det;
    b1 = h * h * w * w / 4.0 / det;
    b2 = h * w * w / 2.0 / det;
  endtask

  // FULL CHARGE FROM THE PEAK
  // The peak of the current after a unit ramp, stepped finely.
  initial begin : normalise
    real h, x, v, u0, u1, peak, t, next_x;
    natural = NATURAL_GRAD_S * 1e9;
    h = 0.05e-12;
    pair_coefficients(h, natural, DAMPING, m11, m12, m21, m22, g1, g2);
    x = 0.0;
    v = 0.0;
    peak = 0.0;
    u0 = 0.0;
    for (t = h; t < 2e-9; t = t + h) begin
      u1 = (t >= EDGE_PS * 1e-12) ? 1.0 : t / (EDGE_PS * 1e-12);
      next_x = m11 * x + m12 * v + g1 * (u0 + u1);
      v = m21 * x + m22 * v + g2 * (u0 + u1);
      x = next_x;
      u0 = u1;
      if (v > peak) peak = v;
    end
    full_charge = PEAK_MA * 1e-3 / peak;
    pair_coefficients(STEP_PS * 1e-12, natural, DAMPING, m11, m12, m21, m22, g1, g2);
    charge = 0.0;
    slope = 0.0;
    drive = 0.0;
    previous_drive = 0.0;
    ramp_from = 0.0;
    ramp_to = 0.0;
    ramp_start = 0.0;
    ramp_end = 0.0;
    ramp_rate = 0.0;
    squared_natural = natural * natural;
    damping_rate = 2.0 * DAMPING * natural;
    current = 0.0;
    current_slope = 0.0;
  end

  // DRIVE
  always @(d or en) begin : transition
    real level;
    level = (d === 1'b1) ? 1.0 : 0.0;
    if (en === 1'b1 && level != ramp_to) begin
      ramp_from = drive;
      ramp_to = level;
      ramp_start = $realtime + DELAY_PS;
      ramp_end = ramp_start + EDGE_PS;
      ramp_rate = (ramp_to - ramp_from) / EDGE_PS;
    end
  end

  // STEP
  // A settled loop is skipped, which keeps a quiet lane cheap.
  always @(tick) begin : step_loop
    real next_charge;
    if (now_ps <= ramp_start) drive = ramp_from;
    else if (now_ps >= ramp_end) drive = ramp_to;
    else drive = ramp_from + ramp_rate * (now_ps - ramp_start);
    if (drive != previous_drive || slope != 0.0 || charge != drive) begin
      next_charge = m11 * charge + m12 * slope + g1 * (previous_drive + drive);
      slope = m21 * charge + m22 * slope + g2 * (previous_drive + drive);
      charge = next_charge;
      previous_drive = drive;
      if (drive == ramp_to && slope * slope < 1e6 && (charge - drive) * (charge - drive) < 1e-12) begin
        charge = drive;
        slope = 0.0;
      end
      current = full_charge * slope;
      current_slope = full_charge * (squared_natural * (drive - charge) - damping_rate * slope);
    end
  end

endmodule

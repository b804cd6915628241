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
  // Q is set so that one transition's current peak is PEAK_MA. A disabled bridge leaves
  // the loop open, so its capacitor holds its charge, and enabling it against changed
  // data starts a pulse.
  localparam real NATURAL = NATURAL_GRAD_S * 1e9;
  localparam real SQUARED_NATURAL = NATURAL * NATURAL;
  localparam real DAMPING_RATE = 2.0 * DAMPING * NATURAL;

  // Trapezoidal rule on the loop's state at step h, natural frequency prewarped. Index
  // 0 to 3 is the state matrix by rows, 4 and 5 the input column.
  function automatic real pair_coefficient(input integer index, input real h, input real wn, input real zeta);
    real w, det;
    w = 2.0 / h * $tan(wn * h / 2.0);
    det = 1.0 + h * zeta * w + h * h * w * w / 4.0;
    case (index)
      0: pair_coefficient = (1.0 + h * zeta * w - h * h * w * w / 4.0) / det;
      1: pair_coefficient = h / det;
      2: pair_coefficient = -h * w * w / det;
      3: pair_coefficient = (1.0 - h * zeta * w - h * h * w * w / 4.0) / det;
      4: pair_coefficient = h * h * w * w / 4.0 / det;
      default: pair_coefficient = h * w * w / 2.0 / det;
    endcase
  endfunction

  localparam real H = STEP_PS * 1e-12;
  localparam real M11 = pair_coefficient(0, H, NATURAL, DAMPING);
  localparam real M12 = pair_coefficient(1, H, NATURAL, DAMPING);
  localparam real M21 = pair_coefficient(2, H, NATURAL, DAMPING);
  localparam real M22 = pair_coefficient(3, H, NATURAL, DAMPING);
  localparam real G1 = pair_coefficient(4, H, NATURAL, DAMPING);
  localparam real G2 = pair_coefficient(5, H, NATURAL, DAMPING);

  // STATE
  // vvp reads a word of a real array directly but a real variable through its VPI
  // handle, several times slower, so the state that every step reads is kept in arrays.
  localparam integer CHARGE = 0, SLOPE = 1, DRIVE = 2, PREVIOUS_DRIVE = 3, NOW = 4, NEXT_CHARGE = 5,
                     FULL_CHARGE = 6, PEAK = 7, INPUT = 8, PREVIOUS_INPUT = 9, TIME = 10;
  localparam integer FROM = 0, TO = 1, START = 2, END = 3, RATE = 4;
  real loop [11];
  real ramp [5];
  integer index;

  // FULL CHARGE FROM THE PEAK
  // The peak of the current after a unit ramp, stepped finely from rest.
  localparam real FINE = 0.05e-12;
  localparam real FINE_M11 = pair_coefficient(0, FINE, NATURAL, DAMPING);
  localparam real FINE_M12 = pair_coefficient(1, FINE, NATURAL, DAMPING);
  localparam real FINE_M21 = pair_coefficient(2, FINE, NATURAL, DAMPING);
  localparam real FINE_M22 = pair_coefficient(3, FINE, NATURAL, DAMPING);
  localparam real FINE_G1 = pair_coefficient(4, FINE, NATURAL, DAMPING);
  localparam real FINE_G2 = pair_coefficient(5, FINE, NATURAL, DAMPING);

  initial begin
    for (index = 0; index < 11; index = index + 1) loop[index] = 0.0;
    for (index = 0; index < 5; index = index + 1) ramp[index] = 0.0;
    loop[TIME] = FINE;
    while (loop[TIME] < 2e-9) begin
      loop[INPUT] = (loop[TIME] >= EDGE_PS * 1e-12) ? 1.0 : loop[TIME] / (EDGE_PS * 1e-12);
      loop[NEXT_CHARGE] = FINE_M11 * loop[CHARGE] + FINE_M12 * loop[SLOPE]
                          + FINE_G1 * (loop[PREVIOUS_INPUT] + loop[INPUT]);
      loop[SLOPE] = FINE_M21 * loop[CHARGE] + FINE_M22 * loop[SLOPE] + FINE_G2 * (loop[PREVIOUS_INPUT] + loop[INPUT]);
      loop[CHARGE] = loop[NEXT_CHARGE];
      loop[PREVIOUS_INPUT] = loop[INPUT];
      if (loop[SLOPE] > loop[PEAK]) loop[PEAK] = loop[SLOPE];
      loop[TIME] = loop[TIME] + FINE;
    end
    loop[FULL_CHARGE] = PEAK_MA * 1e-3 / loop[PEAK];
    loop[CHARGE] = 0.0;
    loop[SLOPE] = 0.0;
    current = 0.0;
    current_slope = 0.0;
  end

  // DRIVE
  always @(d or en) begin : transition
    real level;
    level = (d === 1'b1) ? 1.0 : 0.0;
    if (en === 1'b1 && level != ramp[TO]) begin
      ramp[FROM] = loop[DRIVE];
      ramp[TO] = level;
      ramp[START] = $realtime + DELAY_PS;
      ramp[END] = ramp[START] + EDGE_PS;
      ramp[RATE] = (ramp[TO] - ramp[FROM]) / EDGE_PS;
    end
  end

  // STEP
  // A settled loop is skipped, which keeps a quiet lane cheap.
  always @(tick) begin
    loop[NOW] = now_ps;
    if (loop[NOW] <= ramp[START]) loop[DRIVE] = ramp[FROM];
    else if (loop[NOW] >= ramp[END]) loop[DRIVE] = ramp[TO];
    else loop[DRIVE] = ramp[FROM] + ramp[RATE] * (loop[NOW] - ramp[START]);
    if (loop[DRIVE] != loop[PREVIOUS_DRIVE] || loop[SLOPE] != 0.0 || loop[CHARGE] != loop[DRIVE]) begin
      loop[NEXT_CHARGE] = M11 * loop[CHARGE] + M12 * loop[SLOPE] + G1 * (loop[PREVIOUS_DRIVE] + loop[DRIVE]);
      loop[SLOPE] = M21 * loop[CHARGE] + M22 * loop[SLOPE] + G2 * (loop[PREVIOUS_DRIVE] + loop[DRIVE]);
      loop[CHARGE] = loop[NEXT_CHARGE];
      loop[PREVIOUS_DRIVE] = loop[DRIVE];
      if (loop[DRIVE] == ramp[TO] && loop[SLOPE] * loop[SLOPE] < 1e6
          && (loop[CHARGE] - loop[DRIVE]) * (loop[CHARGE] - loop[DRIVE]) < 1e-12) begin
        loop[CHARGE] = loop[DRIVE];
        loop[SLOPE] = 0.0;
      end
      current = loop[FULL_CHARGE] * loop[SLOPE];
      current_slope = loop[FULL_CHARGE] * (SQUARED_NATURAL * (loop[DRIVE] - loop[CHARGE]) - DAMPING_RATE * loop[SLOPE]);
    end
  end

endmodule

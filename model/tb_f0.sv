// f0 of each code from the model

module tb_f0;
  timeunit 1ns;
  timeprecision 1fs;

  parameter real time_step = 0.25e-9;
  localparam real pi = 3.14159265358979323846;
  localparam real vcm = 1.65;
  localparam real amplitude = 0.5e-3;
  localparam integer expand_limit = 4;
  localparam integer search_limit = 20;
  localparam real tolerance = 1.0e-4;

  real vinp, vinn, voutp, voutn, atb_v, atb_i;
  logic [2:0] code;
  logic pd, tm_short, atb_en, atb_driven;
  logic [1:0] atb_sel;

  palm_phase_model #(.time_step(time_step)) dut (
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn),
    .code(code), .pd(pd), .tm_short(tm_short),
    .atb_en(atb_en), .atb_sel(atb_sel),
    .atb_v(atb_v), .atb_i(atb_i), .atb_driven(atb_driven)
  );

  // tone and sine-fit sums
  real frequency, theta, sin_theta, cos_theta;
  real sum_ss, sum_cc, sum_sc, sum_s, sum_c, sum_n;
  real out_s, out_c, out_1, in_s, in_c, in_1;
  integer points;

  // drive the tone for the next model step
  task drive;
    theta = theta + 2.0 * pi * frequency * time_step;
    if (theta > 2.0 * pi) theta = theta - 2.0 * pi;
    sin_theta = $sin(theta);
    cos_theta = $cos(theta);
    vinp = vcm + 0.5 * amplitude * sin_theta;
    vinn = vcm - 0.5 * amplitude * sin_theta;
  endtask

  // run the model, optionally summing the outputs against the tone
  // The model updates on whole steps and the testbench half a step later,
  // so the outputs read here belong to the tone last driven.
  task run(input integer steps, input bit fit);
    real vod, vid;
    repeat (steps) begin
      if (fit) begin
        vod = voutp - voutn;
        vid = vinp - vinn;
        sum_ss += sin_theta * sin_theta;
        sum_cc += cos_theta * cos_theta;
        sum_sc += sin_theta * cos_theta;
        sum_s += sin_theta;
        sum_c += cos_theta;
        sum_n += 1.0;
        out_s += vod * sin_theta;
        out_c += vod * cos_theta;
        out_1 += vod;
        in_s += vid * sin_theta;
        in_c += vid * cos_theta;
        in_1 += vid;
      end
      drive();
      #(time_step * 1.0e9);
    end
  endtask

  // phase of y = a*sin + b*cos + offset by least squares over the sums
  function automatic real fit_phase(input real y_s, input real y_c, input real y_1);
    real m11, m12, m13, m22, m23, m33, det, a, b;
    m11 = sum_ss; m12 = sum_sc; m13 = sum_s;
    m22 = sum_cc; m23 = sum_c; m33 = sum_n;
    det = m11 * (m22 * m33 - m23 * m23) - m12 * (m12 * m33 - m23 * m13) + m13 * (m12 * m23 - m22 * m13);
    a = (y_s * (m22 * m33 - m23 * m23) - m12 * (y_c * m33 - m23 * y_1) + m13 * (y_c * m23 - m22 * y_1)) / det;
    b = (m11 * (y_c * m33 - m23 * y_1) - y_s * (m12 * m33 - m23 * m13) + m13 * (m12 * y_1 - y_c * m13)) / det;
    return $atan2(b, a) * 180.0 / pi;
  endfunction

  // wrap a phase into (-270, 90] degrees
  function automatic real wrap(input real degrees);
    real value;
    value = degrees;
    while (value > 90.0) value -= 360.0;
    while (value <= -270.0) value += 360.0;
    return value;
  endfunction

  // phase of vod against vid at one frequency, after settling
  // Two cycles, to the nearest step, are fitted after settle_time. The fit
  // takes out the offset, and the fraction of a cycle at the window's end
  // costs no leakage, as it would in a plain correlation.
  task measure(input real freq, input real settle_time, output real phase_deg);
    frequency = freq;
    run($rtoi(settle_time / time_step) + 1, 0);
    sum_ss = 0.0; sum_cc = 0.0; sum_sc = 0.0; sum_s = 0.0; sum_c = 0.0; sum_n = 0.0;
    out_s = 0.0; out_c = 0.0; out_1 = 0.0; in_s = 0.0; in_c = 0.0; in_1 = 0.0;
    run($rtoi(2.0 / (freq * time_step) + 0.5), 1);
    phase_deg = wrap(fit_phase(out_s, out_c, out_1) - fit_phase(in_s, in_c, in_1));
    points++;
  endtask

  // -90 degree point of one code: bracket, then false position on ln f
  // The Illinois rule halves the stale end's error so that one end cannot
  // stick, and settling is timed from the lower end, which lies below f0.
  task find_f0(input integer k, output real f0_hz);
    real f0_ideal, x_lo, x_hi, y_lo, y_hi, x, y, slope, phase;
    integer side;
    bit converged;
    code = k;
    points = 0;
    f0_ideal = dut.f0_ideal_k[k];
    x_lo = $ln(0.8 * f0_ideal);
    x_hi = $ln(1.25 * f0_ideal);
    measure($exp(x_lo), 6.0 / $exp(x_lo), phase);
    y_lo = phase + 90.0;
    measure($exp(x_hi), 3.0 / $exp(x_lo), phase);
    y_hi = phase + 90.0;

    // widen the bracket by octaves
    for (int i = 0; i < expand_limit && y_lo <= 0.0; i++) begin
      x_hi = x_lo;
      y_hi = y_lo;
      x_lo = x_lo - $ln(2.0);
      measure($exp(x_lo), 3.0 / $exp(x_lo), phase);
      y_lo = phase + 90.0;
    end
    for (int i = 0; i < expand_limit && y_hi >= 0.0; i++) begin
      x_lo = x_hi;
      y_lo = y_hi;
      x_hi = x_hi + $ln(2.0);
      measure($exp(x_hi), 3.0 / $exp(x_lo), phase);
      y_hi = phase + 90.0;
    end
    if (!(y_lo > 0.0 && y_hi < 0.0))
      $fatal(1, "tb_f0: code %0d: no -90 degree crossing from %.4e to %.4e Hz (phase %.3f to %.3f deg)",
             k, $exp(x_lo), $exp(x_hi), y_lo - 90.0, y_hi - 90.0);

    // close in on the crossing
    side = 0;
    converged = 0;
    for (int i = 0; i < search_limit && !converged; i++) begin
      x = (x_lo * y_hi - x_hi * y_lo) / (y_hi - y_lo);
      measure($exp(x), 3.0 / $exp(x_lo), phase);
      y = phase + 90.0;
      slope = (y_hi - y_lo) / (x_hi - x_lo);
      converged = (y / slope < tolerance && y / slope > -tolerance);
      if (y > 0.0) begin
        x_lo = x;
        y_lo = y;
        if (side > 0) y_hi = 0.5 * y_hi;
        side = 1;
      end else begin
        x_hi = x;
        y_hi = y;
        if (side < 0) y_lo = 0.5 * y_lo;
        side = -1;
      end
    end
    if (!converged)
      $fatal(1, "tb_f0: code %0d: no convergence in %0d steps, last %.6e Hz at %.4f deg", k, search_limit, $exp(x), y - 90.0);
    f0_hz = $exp(x);
    $display("tb_f0: code %0d: %0d phase points, %.5f deg at %.6e Hz", k, points, y - 90.0, f0_hz);
  endtask

  // every code, or the one given by +code=K
  initial begin
    real f0_hz [0:7];
    integer first, last, only;
    vinp = vcm;
    vinn = vcm;
    code = 3'd0;
    pd = 1'b0;
    tm_short = 1'b0;
    atb_en = 1'b0;
    atb_sel = 2'b11;
    theta = 0.0;
    sin_theta = 0.0;
    cos_theta = 1.0;
    frequency = 0.0;
    first = 0;
    last = 7;
    if ($value$plusargs("code=%d", only)) begin
      if (only < 0 || only > 7) $fatal(1, "tb_f0: +code=%0d is not a code", only);
      first = only;
      last = only;
    end

    // offset by half a step from the model's updates
    #(0.5 * time_step * 1.0e9);
    wait (dut.loaded);
    for (int k = first; k <= last; k++) find_f0(k, f0_hz[k]);
    for (int k = first; k <= last; k++) begin
      $display("f0_hz_%0d = %.6e", k, f0_hz[k]);
      $display("f0_ideal_hz_%0d = %.6e", k, dut.f0_ideal_k[k]);
    end
    $finish;
  end
endmodule

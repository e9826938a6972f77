// palm-phase real-number model

module palm_phase_model #(
  parameter real time_step = 0.25e-9
) (
  input  real        vinp,
  input  real        vinn,
  output real        voutp,
  output real        voutn,
  input  logic [2:0] code,
  input  logic       pd,
  input  logic       tm_short,
  input  logic       atb_en,
  input  logic [1:0] atb_sel,
  output real        atb_v,
  output real        atb_i,
  output logic       atb_driven
);
  timeunit 1ns;
  timeprecision 1fs;

  localparam real pi = 3.14159265358979323846;
  localparam real boltzmann = 1.380649e-23;
  localparam real charge = 1.602176634e-19;
  localparam integer newton_limit = 8;

  // parameter file, at the file's own temp_c and iref_a
  real temp_c, vdd_v, iref_a, c_f, vos_v, wake_tau_s;
  real ib_a_k [0:7];
  real alpha_k [0:7];
  real beta_k [0:7];
  real rx_ratio_k [0:7];
  real rp_ohm_k [0:7];
  real cp_f_k [0:7];
  real zpole_hz_k [0:7];
  real ypole_hz_k [0:7];
  real lag_deg_k [0:7];
  bit  ib_given [0:7];
  string given_names [$];

  // operating point of the run (+temp_c, +iref_a)
  real run_temp_c, run_iref_a, vt;
  bit  loaded = 0;

  // each code at the operating point
  real ib_k [0:7];
  real f0_ideal_k [0:7];
  real f0_k [0:7];
  real rx_prime_k [0:7];
  real rp_k [0:7];
  real zpole_k [0:7];
  real ypole_k [0:7];
  real lag_pole_k [0:7];

  // present code
  integer selected = -1;
  real ib, f0_ideal, f0, rx, rx_prime, rx_series, alpha, beta, rp, cp;
  real z_a, z_b0, z_b1, y_a, y_b0, y_b1, lag_a, lag_b0, lag_b1;
  real follower_bias, alpha_z0, alpha_z1, feedthrough, coupling, half_step;
  real step_limit, step_converged, vbe_ceiling;
  real wake_decay;

  // cell state, signals about the input common mode
  real vp_last, vn_last, vid_last;
  real drive_p, drive_n;
  real vbe_p, vbe_n;
  real ix_p, ix_n;
  real iz_p, iz_n;
  real charge_d;
  real vod_core, vod, vod_next;
  real wake_weight;

  // check a number token: sign, digits, point, exponent
  function automatic bit is_number(input string text);
    integer i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      exponent_digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // set the defaults of the ideal cell
  task set_defaults;
    temp_c = 27.0;
    vdd_v = 3.3;
    iref_a = 2.0e-6;
    c_f = 5.0e-12;
    vos_v = 0.0;
    wake_tau_s = 1.1e-6;
    for (int k = 0; k < 8; k++) begin
      ib_a_k[k] = 0.0;
      ib_given[k] = 0;
      alpha_k[k] = 1.0;
      beta_k[k] = 1.0;
      rx_ratio_k[k] = 1.0;
      rp_ohm_k[k] = 1.0e15;
      cp_f_k[k] = 0.0;
      zpole_hz_k[k] = 1.0e15;
      ypole_hz_k[k] = 1.0e15;
      lag_deg_k[k] = 0.0;
    end
  endtask

  // store one "name value" pair
  task automatic set_parameter(input string path, input integer line, input string name, input real value);
    string base;
    integer k, last;
    last = name.len() - 1;
    k = -1;
    base = name;
    if (last > 1 && name[last - 1] == "_" && name[last] >= "0" && name[last] <= "7") begin
      k = name[last] - "0";
      base = name.substr(0, last - 2);
    end
    if (k < 0 && name == "temp_c") temp_c = value;
    else if (k < 0 && name == "vdd_v") vdd_v = value;
    else if (k < 0 && name == "iref_a") iref_a = value;
    else if (k < 0 && name == "c_f") c_f = value;
    else if (k < 0 && name == "vos_v") vos_v = value;
    else if (k < 0 && name == "wake_tau_s") wake_tau_s = value;
    else if (k >= 0 && base == "ib_a") begin
      ib_a_k[k] = value;
      ib_given[k] = 1;
    end
    else if (k >= 0 && base == "alpha") alpha_k[k] = value;
    else if (k >= 0 && base == "beta") beta_k[k] = value;
    else if (k >= 0 && base == "rx_ratio") rx_ratio_k[k] = value;
    else if (k >= 0 && base == "rp_ohm") rp_ohm_k[k] = value;
    else if (k >= 0 && base == "cp_f") cp_f_k[k] = value;
    else if (k >= 0 && base == "zpole_hz") zpole_hz_k[k] = value;
    else if (k >= 0 && base == "ypole_hz") ypole_hz_k[k] = value;
    else if (k >= 0 && base == "lag_deg") lag_deg_k[k] = value;
    else $fatal(1, "palm_phase_model: %s line %0d: unknown parameter '%s'", path, line, name);
  endtask

  // read the parameter file, lines "name value", # starts a comment
  task automatic read_parameters(input string path);
    integer fd, line, count, hash;
    reg [8 * 1024 - 1:0] line_bits;
    string text, name, value_text, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "palm_phase_model: cannot read parameter file '%s'", path);
    line = 0;
    while ($fgets(line_bits, fd) > 0) begin
      text = string'(line_bits);
      line++;
      while (text.len() > 0 && (text[text.len() - 1] == "\n" || text[text.len() - 1] == "\r"))
        text = text.substr(0, text.len() - 2);
      hash = -1;
      for (int i = 0; i < text.len() && hash < 0; i++)
        if (text[i] == "#") hash = i;
      if (hash == 0) text = "";
      else if (hash > 0) text = text.substr(0, hash - 1);
      count = $sscanf(text, "%s %s %s", name, value_text, extra);
      if (count > 0) begin
        if (count != 2 || !is_number(value_text))
          $fatal(1, "palm_phase_model: %s line %0d: expected 'name value', got '%s'", path, line, text);
        foreach (given_names[i])
          if (given_names[i] == name)
            $fatal(1, "palm_phase_model: %s line %0d: parameter '%s' given twice", path, line, name);
        given_names.push_back(name);
        void'($sscanf(value_text, "%g", value));
        set_parameter(path, line, name, value);
      end
    end
    $fclose(fd);
    $display("palm_phase_model: %0d parameters from %s", given_names.size(), path);
  endtask

  // read a number from a plusarg, or keep the fallback
  function automatic real plusarg_number(input string name, input real fallback);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "palm_phase_model: +%s=%s is not a number", name, text);
    void'($sscanf(text, "%g", value));
    return value;
  endfunction

  // reject values the equations cannot take
  task check_parameters;
    if (c_f <= 0.0 || iref_a <= 0.0 || vdd_v <= 0.0 || wake_tau_s <= 0.0 || temp_c <= -273.15)
      $fatal(1, "palm_phase_model: c_f, iref_a, vdd_v and wake_tau_s must be positive and temp_c above -273.15");
    if (run_iref_a <= 0.0 || run_temp_c <= -273.15)
      $fatal(1, "palm_phase_model: +iref_a must be positive and +temp_c above -273.15");
    for (int k = 0; k < 8; k++) begin
      if (ib_a_k[k] <= 0.0 || alpha_k[k] <= 0.0 || rp_ohm_k[k] <= 0.0 || cp_f_k[k] < 0.0)
        $fatal(1, "palm_phase_model: code %0d: ib_a, alpha and rp_ohm must be positive, cp_f not negative", k);

      // R'x holds the follower's own VT/(2*IB); below it the x law folds back
      if (rx_ratio_k[k] < 1.0)
        $fatal(1, "palm_phase_model: code %0d: rx_ratio %g is below 1", k, rx_ratio_k[k]);
      if (zpole_hz_k[k] <= 0.0 || ypole_hz_k[k] <= 0.0 || lag_deg_k[k] < 0.0 || lag_deg_k[k] >= 90.0)
        $fatal(1, "palm_phase_model: code %0d: poles must be positive and lag_deg from 0 to below 90", k);
    end
  endtask

  // scale the file's figures to the operating point
  task derive;
    real vt_file, scale;
    vt_file = boltzmann * (temp_c + 273.15) / charge;
    vt = boltzmann * (run_temp_c + 273.15) / charge;
    scale = run_iref_a / iref_a;
    for (int k = 0; k < 8; k++) begin
      ib_k[k] = ib_a_k[k] * scale;
      f0_ideal_k[k] = 2.0 * ib_k[k] / (2.0 * pi * vt * c_f);
      rx_prime_k[k] = rx_ratio_k[k] * vt / (2.0 * ib_k[k]);
      rp_k[k] = rp_ohm_k[k] / scale;
      zpole_k[k] = zpole_hz_k[k] * scale;
      ypole_k[k] = ypole_hz_k[k] * scale;

      // op-amp lag: a pole lagging lag_deg at the ideal f0 of the file
      if (lag_deg_k[k] == 0.0)
        lag_pole_k[k] = 1.0e300;
      else
        lag_pole_k[k] = scale * 2.0 * ib_a_k[k] / (2.0 * pi * vt_file * c_f) / $tan(lag_deg_k[k] * pi / 180.0);

      // -90 degree point of Eq. (8), as Eq. (15) of the reference paper gives it
      f0_k[k] = alpha_k[k] / (2.0 * pi * c_f * rx_prime_k[k])
                * $sqrt((beta_k[k] - rx_prime_k[k] / (alpha_k[k] * rp_k[k])) / (1.0 + cp_f_k[k] / c_f));
    end
    wake_decay = $exp(-time_step / wake_tau_s);
  endtask

  // ramp-invariant first-order low pass, y = a*y + b0*x + b1*x_last
  // The ramp-invariant form is used instead of the bilinear one: it is the
  // same for poles far below the step rate, and it does not ring at half the
  // step rate for poles far above it, such as the 1e15 Hz defaults.
  function automatic real pole_a(input real pole_hz);
    real x;
    x = 2.0 * pi * pole_hz * time_step;
    return x > 700.0 ? 0.0 : $exp(-x);
  endfunction

  function automatic real pole_b1(input real pole_hz);
    real x;
    x = 2.0 * pi * pole_hz * time_step;
    return x > 700.0 ? 0.0 : (1.0 - $exp(-x)) / x - $exp(-x);
  endfunction

  // load the figures of one code
  task select_code(input integer k);
    selected = k;
    ib = ib_k[k];
    f0_ideal = f0_ideal_k[k];
    f0 = f0_k[k];
    rx = vt / (2.0 * ib);
    rx_prime = rx_prime_k[k];
    rx_series = rx_prime - rx;
    alpha = alpha_k[k];
    beta = beta_k[k];
    rp = rp_k[k];
    cp = cp_f_k[k];
    z_a = pole_a(zpole_k[k]);
    z_b1 = pole_b1(zpole_k[k]);
    z_b0 = 1.0 - z_a - z_b1;
    y_a = pole_a(ypole_k[k]);
    y_b1 = pole_b1(ypole_k[k]);
    y_b0 = 1.0 - y_a - y_b1;
    lag_a = pole_a(lag_pole_k[k]);
    lag_b1 = pole_b1(lag_pole_k[k]);
    lag_b0 = 1.0 - lag_a - lag_b1;

    // step constants
    follower_bias = 2.0 * ib;
    alpha_z0 = alpha * z_b0;
    alpha_z1 = alpha * z_b1;
    feedthrough = 1.0 + cp / c_f;
    half_step = 0.5 * time_step;
    coupling = 0.5 * half_step * alpha_z0 / c_f;
    step_limit = 2.0 * vt;
    step_converged = 1.0e-26 * vt * vt;
    vbe_ceiling = 80.0 * vt;
  endtask

  // held state of power-down: outputs and summing nodes on their input pins
  task hold(input real vp, input real vn);
    vp_last = vp;
    vn_last = vn;
    vid_last = vp - vn;
    drive_p = beta * vp;
    drive_n = beta * vn;
    vbe_p = 0.0;
    vbe_n = 0.0;
    ix_p = 0.0;
    ix_n = 0.0;
    iz_p = 0.0;
    iz_n = 0.0;
    charge_d = (2.0 * c_f + cp) * vid_last;
    vod_core = vid_last;
    vod = vid_last;
  endtask

  // one time step of the running cell
  // Each half, P shown, with signals about the input common mode:
  //   drive_p = beta*vp/(1 + s/wy),  vbe_p + (R'x - Rx)*Ix_p = drive_p - voutp
  //   Ix_p = 2*IB*(exp(vbe_p/VT) - 1),  Iz_p = alpha*Ix_p/(1 + s/wz)
  //   C*d(vp - voutn)/dt = Iz_p - vp/Rp - Cp*dvp/dt
  // so q_p = C*(vp - voutn) + Cp*vp integrates Iz_p - vp/Rp, and
  // vod = (q_p - q_n)/C - (1 + Cp/C)*vid. The CMFB holds the output common
  // mode, so voutp = +vod/2 and voutn = -vod/2, and only charge_d = q_p - q_n
  // is kept: the sum of the charges would integrate the even-order x current
  // without bound.
  real vid, iz_hold_p, iz_hold_n, charge_hold, half_known;
  real exp_p, exp_n, gain_p, gain_n, residual_p, residual_n, swing;
  real j_pp, j_pn, j_np, j_nn, det, step_p, step_n;
  bit  solved;

  task advance(input real vp, input real vn);
    vid = vp - vn;

    // y-to-x pole on the follower drive
    drive_p = y_a * drive_p + beta * (y_b0 * vp + y_b1 * vp_last);
    drive_n = y_a * drive_n + beta * (y_b0 * vn + y_b1 * vn_last);

    // known parts of the z copy and of the capacitor charge
    iz_hold_p = z_a * iz_p + alpha_z1 * ix_p;
    iz_hold_n = z_a * iz_n + alpha_z1 * ix_n;
    charge_hold = charge_d + half_step * ((iz_p - iz_n) - (vid + vid_last) / rp);
    half_known = 0.5 * ((charge_hold + half_step * (iz_hold_p - iz_hold_n)) / c_f - feedthrough * vid);

    // solve the x law of both halves, Ix = 2*IB*(exp(vbe/VT) - 1)
    solved = 0;
    for (int iteration = 0; iteration < newton_limit && !solved; iteration++) begin
      exp_p = $exp(vbe_p < vbe_ceiling ? vbe_p / vt : 80.0);
      exp_n = $exp(vbe_n < vbe_ceiling ? vbe_n / vt : 80.0);
      ix_p = follower_bias * (exp_p - 1.0);
      ix_n = follower_bias * (exp_n - 1.0);
      gain_p = (ix_p + follower_bias) / vt;
      gain_n = (ix_n + follower_bias) / vt;
      swing = half_known + coupling * (ix_p - ix_n);
      residual_p = drive_p - swing - vbe_p - rx_series * ix_p;
      residual_n = drive_n + swing - vbe_n - rx_series * ix_n;
      j_pp = -1.0 - (rx_series + coupling) * gain_p;
      j_pn = coupling * gain_n;
      j_np = coupling * gain_p;
      j_nn = -1.0 - (rx_series + coupling) * gain_n;
      det = j_pp * j_nn - j_pn * j_np;
      step_p = (j_pn * residual_n - j_nn * residual_p) / det;
      step_n = (j_np * residual_p - j_pp * residual_n) / det;

      // limit each step to 2 VT, the exponential overshoots from below
      if (step_p > step_limit) step_p = step_limit;
      else if (step_p < -step_limit) step_p = -step_limit;
      if (step_n > step_limit) step_n = step_limit;
      else if (step_n < -step_limit) step_n = -step_limit;
      vbe_p += step_p;
      vbe_n += step_n;

      // take the currents along the last step once it is below 1e-13 VT
      if (step_p * step_p + step_n * step_n < step_converged) begin
        ix_p += gain_p * step_p;
        ix_n += gain_n * step_n;
        solved = 1;
      end else if (iteration == newton_limit - 1) begin
        ix_p = follower_bias * ($exp(vbe_p < vbe_ceiling ? vbe_p / vt : 80.0) - 1.0);
        ix_n = follower_bias * ($exp(vbe_n < vbe_ceiling ? vbe_n / vt : 80.0) - 1.0);
      end
    end

    // commit the state at the solution
    iz_p = iz_hold_p + alpha_z0 * ix_p;
    iz_n = iz_hold_n + alpha_z0 * ix_n;
    charge_d = charge_hold + half_step * (iz_p - iz_n);
    vod_next = charge_d / c_f - feedthrough * vid;

    // op-amp lag on the outputs
    vod = lag_a * vod + lag_b0 * vod_next + lag_b1 * vod_core;
    vod_core = vod_next;
    vp_last = vp;
    vn_last = vn;
    vid_last = vid;
  endtask

  // update the cell once a time step
  real core_p, core_n, vcm;
  bit  started = 0;

  task update;
    if (tm_short === 1'b1) begin
      core_p = 0.5 * vdd_v;
      core_n = 0.5 * vdd_v;
    end else begin
      core_p = vinp;
      core_n = vinn;
    end
    vcm = 0.5 * (core_p + core_n);

    // power-down, with an unknown pd or code taken as power-down
    if (^code !== 1'bx && code != selected) select_code(code);
    if (pd !== 1'b0 || ^code === 1'bx) begin
      hold(core_p - vcm, core_n - vcm);
      wake_weight = 1.0;
      voutp = core_p;
      voutn = core_n;
    end else begin
      if (!started) hold(core_p - vcm, core_n - vcm);
      advance(core_p - vcm, core_n - vcm);
      wake_weight = wake_weight < 1.0e-15 ? 0.0 : wake_weight * wake_decay;
      voutp = wake_weight * core_p + (1.0 - wake_weight) * (vcm + 0.5 * vod + 0.5 * vos_v);
      voutn = wake_weight * core_n + (1.0 - wake_weight) * (vcm - 0.5 * vod - 0.5 * vos_v);
    end
    started = 1;
  endtask

  // load the parameters, then run at the fixed step
  initial begin
    string path;
    set_defaults();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    run_temp_c = plusarg_number("temp_c", temp_c);
    run_iref_a = plusarg_number("iref_a", iref_a);
    for (int k = 0; k < 8; k++)
      if (!ib_given[k]) ib_a_k[k] = (k + 1) * iref_a / 8.0;
    check_parameters();
    derive();
    if (time_step <= 0.0)
      $fatal(1, "palm_phase_model: time_step must be positive");
    if (time_step > 0.01 / f0_ideal_k[7])
      $display("palm_phase_model: warning: time_step %.3g s is above 1/(100*f0) of code 7", time_step);
    select_code(0);
    loaded = 1;

    voutp = 0.0;
    voutn = 0.0;
    wake_weight = 0.0;
    hold(0.0, 0.0);
    forever begin
      #(time_step * 1.0e9);
      update();
    end
  end

  // test bus
  always @(atb_en, atb_sel, pd, code, voutp, voutn, loaded) begin
    atb_driven = atb_en === 1'b1 && pd === 1'b0 && (atb_sel === 2'b00 || atb_sel === 2'b01 || atb_sel === 2'b10);
    atb_v = 0.0;
    atb_i = 0.0;
    if (atb_driven) begin
      case (atb_sel)
        2'b00: atb_v = voutp;
        2'b01: atb_v = voutn;
        2'b10: atb_i = $isunknown(code) ? 0.0 : ib_k[code];
        default: ;
      endcase
    end
  end
endmodule

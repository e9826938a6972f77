// Coherent tone through the model, samples to a file

module tb_tone;
  timeunit 1ns;
  timeprecision 1fs;

  parameter real time_step = 0.25e-9;
  localparam real pi = 3.14159265358979323846;
  localparam real vcm = 1.65;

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

  // read a required numeric plusarg
  function automatic real required(input string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text) || !dut.is_number(text))
      $fatal(1, "tb_tone: give +%s=NUMBER", name);
    void'($sscanf(text, "%g", value));
    return value;
  endfunction

  // M cycles in N points, after settling whole periods of N points
  // The tone advances M/N of a cycle each step, by an integer index, so the
  // record is periodic in N to the last bit whatever the step is.
  initial begin
    integer points, cycles, settle, index, fd, k;
    real amplitude, phase;
    string path;
    k = $rtoi(required("code"));
    points = $rtoi(required("points"));
    cycles = $rtoi(required("cycles"));
    settle = $rtoi(required("settle"));
    amplitude = required("amp");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_tone: give +out=FILE");
    if (k < 0 || k > 7 || points < 16 || cycles < 1 || 2 * cycles >= points || settle < 0)
      $fatal(1, "tb_tone: code 0 to 7, at least 16 points, 1 to points/2 cycles, settle not negative");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tb_tone: cannot write %s", path);

    code = k;
    pd = 1'b0;
    tm_short = 1'b0;
    atb_en = 1'b0;
    atb_sel = 2'b11;
    vinp = vcm;
    vinn = vcm;
    index = 0;
    $fdisplay(fd, "# tb_tone: code %0d, %.6e V peak differential, %0d cycles in %0d points, step %.6e s, tone %.9e Hz",
              k, amplitude, cycles, points, time_step, cycles / (points * time_step));
    $fdisplay(fd, "# vid vod");

    // offset by half a step from the model's updates
    #(0.5 * time_step * 1.0e9);
    for (int n = 0; n < (settle + 1) * points; n++) begin
      if (n >= settle * points)
        $fdisplay(fd, "%.17e %.17e", vinp - vinn, voutp - voutn);
      index = (index + cycles) % points;
      phase = 2.0 * pi * index / points;
      vinp = vcm + 0.5 * amplitude * $sin(phase);
      vinn = vcm - 0.5 * amplitude * $sin(phase);
      #(time_step * 1.0e9);
    end
    $fclose(fd);
    $display("tb_tone: %0d points to %s", points, path);
    $finish;
  end
endmodule

// Power-down, wake, input short and test bus of the model

module tb_modes;
  timeunit 1ns;
  timeprecision 1fs;

  parameter real time_step = 0.25e-9;

  real vinp, vinn, voutp, voutn, atb_v, atb_i;
  logic [2:0] code;
  logic pd, tm_short, atb_en, atb_driven;
  logic [1:0] atb_sel;
  integer checks = 0;
  integer failures = 0;

  palm_phase_model #(.time_step(time_step)) dut (
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn),
    .code(code), .pd(pd), .tm_short(tm_short),
    .atb_en(atb_en), .atb_sel(atb_sel),
    .atb_v(atb_v), .atb_i(atb_i), .atb_driven(atb_driven)
  );

  // compare one value within a tolerance
  task check(input string name, input real value, input real expected, input real tolerance);
    checks++;
    if (value - expected > tolerance || expected - value > tolerance) begin
      failures++;
      $display("tb_modes: FAIL %s = %.9g, expected %.9g within %.3g", name, value, expected, tolerance);
    end else begin
      $display("tb_modes: pass %s = %.9g", name, value);
    end
  endtask

  task check_bit(input string name, input logic value, input logic expected);
    checks++;
    if (value !== expected) begin
      failures++;
      $display("tb_modes: FAIL %s = %b, expected %b", name, value, expected);
    end else begin
      $display("tb_modes: pass %s = %b", name, value);
    end
  endtask

  // hold the inputs for a time in ns
  task settle(input real ns);
    #(ns);
  endtask

  initial begin
    real vdd, vos, tau, ib5, vcm, vid, wake_time;
    vdd = dut.vdd_v;
    vcm = 1.2;
    vid = 0.02;
    code = 3'd5;
    pd = 1'b1;
    tm_short = 1'b0;
    atb_en = 1'b0;
    atb_sel = 2'b00;
    vinp = vcm + 0.5 * vid;
    vinn = vcm - 0.5 * vid;
    settle(0.5 * time_step * 1.0e9);
    wait (dut.loaded);
    vdd = dut.vdd_v;
    vos = dut.vos_v;
    tau = dut.wake_tau_s;
    ib5 = dut.ib_a_k[5];

    // power-down: outputs on their own input pins, test bus off
    atb_en = 1'b1;
    settle(100.0);
    check("pd voutp", voutp, vinp, 1e-12);
    check("pd voutn", voutn, vinn, 1e-12);
    check_bit("pd atb_driven", atb_driven, 1'b0);
    check("pd atb_v", atb_v, 0.0, 0.0);
    atb_en = 1'b0;

    // wake: the offset comes in with the wake time constant
    pd = 1'b0;
    wake_time = $realtime;
    settle(tau * 1.0e9);
    check("vod - vid one tau after wake", (voutp - voutn) - vid, vos * (1.0 - $exp(-1.0)), 0.01 * vos);
    settle(9.0 * tau * 1.0e9);
    check("vod - vid ten tau after wake", (voutp - voutn) - vid, vos, 1e-4 * vos);
    check("output common mode", 0.5 * (voutp + voutn), vcm, 1e-12);

    // input short: the core sees vdd/2 on both inputs
    tm_short = 1'b1;
    settle(3000.0);
    check("short voutp", voutp, 0.5 * vdd + 0.5 * vos, 1e-6);
    check("short voutn", voutn, 0.5 * vdd - 0.5 * vos, 1e-6);

    // test bus, each select
    atb_en = 1'b1;
    atb_sel = 2'b00;
    #1;
    check_bit("sel 00 atb_driven", atb_driven, 1'b1);
    check("sel 00 atb_v", atb_v, voutp, 0.0);
    check("sel 00 atb_i", atb_i, 0.0, 0.0);
    atb_sel = 2'b01;
    #1;
    check_bit("sel 01 atb_driven", atb_driven, 1'b1);
    check("sel 01 atb_v", atb_v, voutn, 0.0);
    atb_sel = 2'b10;
    #1;
    check_bit("sel 10 atb_driven", atb_driven, 1'b1);
    check("sel 10 atb_i", atb_i, ib5, 1e-18);
    check("sel 10 atb_v", atb_v, 0.0, 0.0);
    code = 3'd2;
    #1;
    check("sel 10 atb_i code 2", atb_i, dut.ib_a_k[2], 1e-18);
    atb_sel = 2'b11;
    #1;
    check_bit("sel 11 atb_driven", atb_driven, 1'b0);
    check("sel 11 atb_i", atb_i, 0.0, 0.0);
    atb_sel = 2'b00;
    atb_en = 1'b0;
    #1;
    check_bit("atb_en 0 atb_driven", atb_driven, 1'b0);
    check("atb_en 0 atb_v", atb_v, 0.0, 0.0);

    // an unknown pd counts as power-down
    tm_short = 1'b0;
    pd = 1'bx;
    settle(10.0);
    check("pd x voutp", voutp, vinp, 1e-12);

    $display("tb_modes: %0d checks, %0d failed", checks, failures);
    if (failures > 0) $fatal(1, "tb_modes: %0d checks failed", failures);
    $finish;
  end
endmodule

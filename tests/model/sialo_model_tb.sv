`timescale 1ns / 1fs

module sialo_model_tb;

  parameter real capacitance = 2.12e-12;
  parameter real inductance = 4.51e-09;
  parameter int  unknown_bit = -1;
  parameter real quality = 5.0;
  parameter real loss_multiple = 3.0;

  localparam real Pi = 3.14159265358979;
  localparam real Lossless = 1.0 / (2.0 * Pi * $sqrt(inductance * capacitance / 2.0));
  // q of 5 at the lossless frequency puts code 0 at sqrt(24)/5 of it
  localparam real Resistance = 2.0 * Pi * Lossless * inductance / quality;
  localparam real Code0Ratio = 0.979796;
  // a unit of a fifth of code 0 doubles the capacitance at code 5, so sqrt(0.5 - 0.04)
  localparam real Unit = capacitance / 5.0;
  localparam real Code5Ratio = 0.678233;
  // three times the code 0 tank loss makes the growth rate R/L there
  localparam real Conductance = loss_multiple * Resistance * capacitance / (2.0 * inductance);
  localparam real GrowthRate = Resistance / inductance * 1e-9;
  localparam real BiasDelay = 5.0;
  localparam real Kick = 0.05;
  localparam real Held = 0.9;
  localparam real Threshold = 0.41;
  localparam real Tolerance = 1e-4;

  logic vdd = 1'b1;
  logic vss = 1'b0;
  real  iref = 100e-6;
  logic en = 1'b0;
  logic code0 = 1'b0;
  logic code1 = 1'b0;
  logic code2 = 1'b0;
  real  outp, outn;
  logic clk_div, ready;

  int failures = 0;

  sialo_model #(
    .inductance(inductance),
    .series_resistance(Resistance),
    .capacitance(capacitance),
    .unit_capacitance(Unit),
    .negative_conductance(Conductance),
    .bias_delay(BiasDelay),
    .kick_amplitude(Kick),
    .held_amplitude(Held),
    .threshold(Threshold)
  ) dut (.*);

  task automatic check(input string name, input real value, input real expected, input real tolerance);
    if (!(value >= expected - tolerance && value <= expected + tolerance)) begin
      $display("FAIL %s: %g, expected %g within %g", name, value, expected, tolerance);
      failures++;
    end else
      $display("pass %s: %g", name, value);
  endtask

  // edges of clk_div and ready
  real rise_times[1024];
  real fall_times[1024];
  int  rise_count = 0;
  int  fall_count = 0;
  real ready_time = -1.0;
  always @(posedge clk_div) rise_times[rise_count++] = $realtime;
  always @(negedge clk_div) fall_times[fall_count++] = $realtime;
  always @(posedge ready) ready_time = $realtime;

  // first time the differential reaches ten kicks
  real tenfold_time = -1.0;
  always @(outp) if (tenfold_time < 0.0 && outp - outn >= 10.0 * Kick) tenfold_time = $realtime;

  real wake_time;
  real fall_time;
  real tank_period;
  real divided_period;
  real threshold_time;
  int  rises;

  initial begin
    // wake at code 0
    #10;
    if (unknown_bit == 0) code0 = 1'bx;
    if (unknown_bit == 1) code1 = 1'bx;
    if (unknown_bit == 2) code2 = 1'bx;
    wake_time = $realtime;
    en = 1'b1;
    #1;
    check("code 0 frequency over the lossless one", dut.frequency / Lossless, Code0Ratio, Tolerance);

    // a code step while running must wait for the next wake
    code0 = 1'b1;
    code2 = 1'b1;
    #99;
    check("frequency after a code step while running", dut.frequency / Lossless, Code0Ratio, Tolerance);
    tank_period = 1e9 / dut.frequency;

    // growth, clock start and ready
    // the swing first shows ten kicks at a sine peak, up to a tank period after the envelope
    check("time to ten kicks, ns", tenfold_time - wake_time - BiasDelay,
          $ln(10.0) / GrowthRate + tank_period / 2.0, tank_period / 2.0);
    threshold_time = wake_time + BiasDelay + $ln(Threshold / Kick) / GrowthRate;
    check("first clk_div rise after the threshold, tank periods",
          (rise_times[0] - threshold_time) / tank_period, 2.0, 2.0);
    divided_period = (rise_times[rise_count - 1] - rise_times[1]) / (rise_count - 2);
    check("divided period over eight tank periods", divided_period / (8.0 * tank_period), 1.0, Tolerance);
    check("ready after the first clk_div rise, divided periods",
          (ready_time - rise_times[0]) / divided_period, 4.0, Tolerance);
    check("peak swing held", outp - outn <= Held + 1e-9 ? 1.0 : 0.0, 1.0, 0.0);

    // sleep entry while clk_div is high
    @(posedge clk_div);
    #(tank_period);
    rises = rise_count;
    fall_time = $realtime;
    en = 1'b0;
    #0.001;
    check("ready low at once after en falls", ready, 0.0, 0.0);
    check("clk_div still high after en falls", clk_div, 1.0, 0.0);
    #50;
    check("last clk_div high phase, tank periods", (fall_times[fall_count - 1] - rise_times[rise_count - 1]) / tank_period, 4.0, Tolerance);
    check("clk_div rises after en falls", rise_count - rises, 0.0, 0.0);
    check("clk_div low in sleep", clk_div, 0.0, 0.0);

    // wake at code 5
    en = 1'b1;
    #1;
    check("code 5 frequency over the lossless one", dut.frequency / Lossless, Code5Ratio, Tolerance);
    #100;
    tank_period = 1e9 / dut.frequency;
    divided_period = (rise_times[rise_count - 1] - rise_times[rise_count - 9]) / 8.0;
    check("divided period at code 5 over eight tank periods", divided_period / (8.0 * tank_period), 1.0, Tolerance);
    check("ready at code 5", ready, 1.0, 0.0);

    // sleep entry while clk_div is low
    @(negedge clk_div);
    #(tank_period);
    rises = rise_count;
    en = 1'b0;
    #50;
    check("clk_div rises after en falls in its low phase", rise_count - rises, 1.0, 0.0);
    check("last clk_div high phase after a stop in the low phase, tank periods",
          (fall_times[fall_count - 1] - rise_times[rise_count - 1]) / tank_period, 4.0, Tolerance);
    check("clk_div low in sleep after a stop in the low phase", clk_div, 0.0, 0.0);

    if (failures != 0)
      $fatal(1, "sialo_model_tb: %0d checks failed", failures);
    $display("sialo_model_tb: every check passed");
    $finish;
  end

endmodule

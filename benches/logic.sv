`timescale 1ns / 1ps

module sialo_logic_corner #(
  parameter string corner = "",
  parameter real inductance = 0.0,
  parameter real series_resistance = 0.0,
  parameter real capacitance = 0.0,
  parameter real unit_capacitance = 0.0,
  parameter real negative_conductance = 0.0,
  parameter real bias_delay = 0.0,
  parameter real kick_amplitude = 0.0,
  parameter real held_amplitude = 0.0,
  parameter real threshold = 0.0
) (
  input  logic start,
  output logic finished
);

  localparam real RefPeriod = 10.0;
  localparam int  ShortGate = 8;
  localparam int  LongGate = 1024;
  localparam int  OutputBits = 15;
  localparam int  ReadyTimeout = 300;

  // macro model
  logic       vdd = 1'b1;
  logic       vss = 1'b0;
  real        iref = 100e-6;
  logic       en = 1'b0;
  logic [2:0] code = 3'd0;
  real        outp, outn;
  logic       clk_div, ready;

  sialo_model #(
    .inductance(inductance),
    .series_resistance(series_resistance),
    .capacitance(capacitance),
    .unit_capacitance(unit_capacitance),
    .negative_conductance(negative_conductance),
    .bias_delay(bias_delay),
    .kick_amplitude(kick_amplitude),
    .held_amplitude(held_amplitude),
    .threshold(threshold)
  ) dut (
    .vdd, .vss, .iref, .en,
    .code0(code[0]), .code1(code[1]), .code2(code[2]),
    .outp, .outn, .clk_div, .ready
  );

  // test logic
  logic        clk_ref = 1'b0;
  logic        test;
  logic        gate_long = 1'b0;
  logic [11:0] count;
  logic        done, sdo, sdo_valid;

  sialo_test test_logic (
    .clk_ref, .test, .gate_long, .clk_div, .ready,
    .count, .done, .sdo, .sdo_valid
  );

  always #(RefPeriod / 2) clk_ref = ~clk_ref;

  int                    failures = 0;
  int                    divided_rises = 0;
  bit                    reset_seen = 1'b0;
  logic [OutputBits-1:0] unknown_bits = '0;

  always @(posedge clk_div) divided_rises++;

  // unknown outputs
  // Each bit is tested alone because Icarus 13 can return 1 from $isunknown of
  // a concatenation of these outputs while every bit is known.
  always @(negedge clk_ref) begin : unknown_monitor
    logic [OutputBits-1:0] outputs;
    outputs = {count, done, sdo, sdo_valid};
    if (reset_seen)
      for (int i = 0; i < OutputBits; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
  end

  // helpers
  // The gate synchroniser moves each edge of the gate to a later clk_div edge,
  // by less than one divided period, so the count is within one of the gate
  // over the divided period.
  function automatic bit near(input logic [11:0] value, input real expected);
    real error;
    error = real'(value) - expected;
    return !$isunknown(value) && error <= 1.0 && error >= -1.0;
  endfunction

  function automatic real expected_count(input bit long_gate);
    return (long_gate ? LongGate : ShortGate) * RefPeriod * 1e-9 * dut.frequency / 8.0;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    $display("%-7s code %0d  %-18s %s  %s", corner, code, name, ok ? "PASS" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk_ref);
  endtask

  task automatic outputs_zero(output bit ok);
    ok = {count, done, sdo, sdo_valid} === '0;
  endtask

  task automatic wait_ready(output bit ok);
    ok = 1'b0;
    for (int i = 0; i < ReadyTimeout && !ok; i++) begin
      #1;
      ok = ready === 1'b1;
    end
  endtask

  task automatic wake(input logic [2:0] value, output bit ok);
    en = 1'b0;
    #40 code = value;
    #2 en = 1'b1;
    wait_ready(ok);
  endtask

  task automatic raise_test(input bit long_gate);
    @(negedge clk_ref);
    test = 1'b0;
    cycles(3);
    gate_long = long_gate;
    test = 1'b1;
  endtask

  // Waits up to timeout clk_ref periods for done, then reads the shift-out.
  // shift_ok needs sdo_valid low until done, then high with done for exactly
  // 12 periods carrying count MSB first, and sdo low after.
  task automatic collect(input int timeout, output bit got_done,
                         output logic [11:0] value, output bit shift_ok);
    logic [11:0] bits;
    got_done = 1'b0;
    value = 'x;
    shift_ok = 1'b1;
    for (int i = 0; i < timeout && !got_done; i++) begin
      @(negedge clk_ref);
      got_done = done === 1'b1;
      if (!got_done && sdo_valid !== 1'b0) shift_ok = 1'b0;
    end
    if (!got_done) begin
      shift_ok = 1'b0;
      return;
    end
    value = count;
    for (int i = 0; i < 12; i++) begin
      if (i > 0) @(negedge clk_ref);
      if (sdo_valid !== 1'b1 || done !== 1'b1 || count !== value) shift_ok = 1'b0;
      bits = {bits[10:0], sdo};
    end
    @(negedge clk_ref);
    if (sdo_valid !== 1'b0 || sdo !== 1'b0 || done !== 1'b1 || count !== value)
      shift_ok = 1'b0;
    if (bits !== value) shift_ok = 1'b0;
  endtask

  function automatic int timeout(input bit long_gate);
    return long_gate ? LongGate + 80 : ShortGate + 50;
  endfunction

  function automatic string reading(input logic [11:0] value, input bit long_gate);
    return $sformatf("%0d against %0.1f", value, expected_count(long_gate));
  endfunction

  // cases
  // gate_long is flipped part way through the gate when changed is set, and
  // must not alter the gate that is already open.
  task automatic case_gate(input bit long_gate, input bit changed);
    bit got_done, shift_ok;
    logic [11:0] value;
    string name, detail;
    name = long_gate ? "gate_1024" : "gate_8";
    raise_test(long_gate);
    if (changed) begin
      cycles(long_gate ? 200 : 6);
      gate_long = !long_gate;
      name = {name, "_changed"};
    end
    collect(timeout(long_gate), got_done, value, shift_ok);

    // The detail is built in steps because Icarus 13 crashes on a string
    // concatenation inside a conditional operator.
    detail = "no done";
    if (got_done) detail = reading(value, long_gate);
    if (got_done && !shift_ok) detail = {detail, ", shift-out differs"};
    check(name, got_done && shift_ok && near(value, expected_count(long_gate)), detail);
    gate_long = 1'b0;
  endtask

  task automatic case_ready_drop;
    bit ok, awake;
    bit got_done, shift_ok;
    logic [11:0] value;
    raise_test(1'b0);
    cycles(7);
    en = 1'b0;
    collect(timeout(1'b0), got_done, value, shift_ok);
    ok = !got_done;
    wake(code, awake);
    collect(timeout(1'b0), got_done, value, shift_ok);
    ok &= awake && !got_done;
    raise_test(1'b0);
    collect(timeout(1'b0), got_done, value, shift_ok);
    ok &= got_done && shift_ok && near(value, expected_count(1'b0));
    check("ready_drop", ok, $sformatf("no done after the wake until test rose again, then %s",
                                      reading(value, 1'b0)));
  endtask

  task automatic case_test_drop;
    bit ok, zero;
    bit got_done, shift_ok;
    logic [11:0] value;
    raise_test(1'b1);
    cycles(100);
    test = 1'b0;
    cycles(1);
    outputs_zero(ok);
    cycles(3);
    outputs_zero(zero);
    ok &= zero;
    gate_long = 1'b0;
    test = 1'b1;
    collect(timeout(1'b0), got_done, value, shift_ok);
    ok &= got_done && shift_ok && near(value, expected_count(1'b0));
    check("test_drop", ok, $sformatf("outputs 0 while low, then %s", reading(value, 1'b0)));
  endtask

  // The macro sleeps part way through a gate, so clk_div stops before test
  // falls, and test rises again while clk_div is still stopped.
  task automatic case_sleep_reset;
    bit ok, zero, awake;
    bit got_done, shift_ok;
    logic [11:0] value;
    int rises;
    raise_test(1'b0);
    cycles(7);
    en = 1'b0;
    #20 test = 1'b0;
    rises = divided_rises;
    cycles(1);
    outputs_zero(ok);
    cycles(4);
    outputs_zero(zero);
    ok &= zero;
    test = 1'b1;
    collect(40, got_done, value, shift_ok);
    outputs_zero(zero);
    ok &= !got_done && zero && divided_rises == rises;
    wake(code, awake);
    collect(timeout(1'b0), got_done, value, shift_ok);
    ok &= awake && got_done && shift_ok && near(value, expected_count(1'b0));
    check("sleep_reset", ok, $sformatf("outputs 0 with clk_div stopped, then %s after the wake",
                                       reading(value, 1'b0)));
  endtask

  // clk_div has not run since power-up, and test rises with the macro asleep.
  task automatic case_power_up;
    bit ok, zero;
    bit got_done, shift_ok;
    logic [11:0] value;
    #1 test = 1'b0;
    reset_seen = 1'b1;
    cycles(3);
    outputs_zero(ok);
    test = 1'b1;
    collect(20, got_done, value, shift_ok);
    outputs_zero(zero);
    ok &= !got_done && zero && divided_rises == 0;
    test = 1'b0;
    check("power_up", ok, "outputs 0 in reset and with the macro asleep");
  endtask

  // sequence
  logic [2:0] codes[2] = '{3'd0, 3'd7};

  initial begin
    bit awake;
    finished = 1'b0;
    wait (start === 1'b1);
    case_power_up;
    foreach (codes[k]) begin
      wake(codes[k], awake);
      check("wake", awake, $sformatf("ready at %0.1f GHz", dut.frequency * 1e-9));
      if (awake) begin
        case_gate(1'b0, 1'b0);
        case_gate(1'b0, 1'b1);
        case_gate(1'b1, 1'b1);
        case_ready_drop;
        case_test_drop;
        case_sleep_reset;
      end
    end
    en = 1'b0;
    finished = 1'b1;
  end

endmodule

module sialo_logic_tb;

  logic ss_hot_done, ff_hot_done;

  sialo_logic_corner #(
    .corner("ss_hot"),
`include "model/corners/ss_hot.svh"
  ) ss_hot (.start(1'b1), .finished(ss_hot_done));

  sialo_logic_corner #(
    .corner("ff_hot"),
`include "model/corners/ff_hot.svh"
  ) ff_hot (.start(ss_hot_done), .finished(ff_hot_done));

  // directed cases with ideal clocks
  sialo_test_tb #(.standalone(1'b0)) directed ();

  // A hung bench stops without figures, so the row fails.
  initial begin
    #200000;
    $fatal(1, "sialo_logic_tb: the bench did not finish within 200 us");
  end

  initial begin
    wait (ff_hot_done === 1'b1 && directed.finished);
    $display("failures = %0d", ss_hot.failures + ff_hot.failures + directed.failed);
    $display("unknown_outputs = %0d", $countones(ss_hot.unknown_bits) + $countones(ff_hot.unknown_bits));
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// standalone is cleared where the logic bench runs these cases beside its own
module sialo_test_tb #(
  parameter bit standalone = 1'b1
);

  localparam real RefPeriod = 10.0;
  localparam real DivPeriod = 3.49;
  localparam real SecondDivPeriod = 4.13;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        test;
  logic        gate_long = 1'b0;
  logic        ready = 1'b0;
  logic [11:0] count;
  logic        done;
  logic        sdo;
  logic        sdo_valid;

  logic div_running = 1'b0;
  real  div_period = DivPeriod;
  real  div_periods[2] = '{DivPeriod, SecondDivPeriod};
  int   passed = 0;
  int   failed = 0;
  int   unknown_samples = 0;
  bit   reset_seen = 1'b0;
  bit   finished = 1'b0;

  sialo_test dut (.*);

  // clocks
  always #(RefPeriod / 2) clk_ref = ~clk_ref;

  initial begin
    #0.37;
    forever begin
      #(div_period / 2);
      clk_div = div_running ? ~clk_div : 1'b0;
    end
  end

  // unknown outputs
  // Icarus 13 can return 1 from $isunknown of a concatenation of these
  // outputs while every bit is known, so the reduction XOR is tested instead.
  always @(negedge clk_ref)
    if (reset_seen && (^{count, done, sdo, sdo_valid}) === 1'bx)
      unknown_samples++;

  // helpers
  function automatic bit near(input logic [11:0] value, input real expected);
    real error;
    error = real'(value) - expected;
    return !$isunknown(value) && error <= 1.0 && error >= -1.0;
  endfunction

  function automatic real expected_count(input logic long_gate, input real period);
    return (long_gate ? 1024.0 : 8.0) * RefPeriod / period;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    $display("%-22s %s  %s", name, ok ? "PASS" : "FAIL", detail);
    if (ok) passed++;
    else failed++;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk_ref);
  endtask

  task automatic start(input logic long_gate);
    @(negedge clk_ref);
    test = 1'b0;
    cycles(3);
    gate_long = long_gate;
    test = 1'b1;
  endtask

  // Waits up to timeout clk_ref periods for done, then reads the shift-out.
  // shift_ok needs sdo_valid for exactly 12 periods from done, the bits equal
  // to count MSB first, done and count held throughout, and sdo low after.
  task automatic collect(input int timeout, output bit got_done,
                         output logic [11:0] value, output bit shift_ok);
    logic [11:0] bits;
    got_done = 1'b0;
    value = 'x;
    shift_ok = 1'b0;
    for (int i = 0; i < timeout && !got_done; i++) begin
      @(negedge clk_ref);
      got_done = done === 1'b1;
    end
    if (!got_done) return;
    value = count;
    shift_ok = 1'b1;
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

  task automatic measure(input logic long_gate, output bit got_done,
                         output logic [11:0] value, output bit shift_ok);
    start(long_gate);
    collect(long_gate ? 1100 : 60, got_done, value, shift_ok);
  endtask

  task automatic outputs_zero(output bit ok);
    ok = {count, done, sdo, sdo_valid} === '0;
  endtask

  // cases
  task automatic case_gate(input logic long_gate, input string name);
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] value;
    string detail = "";
    int unknown_before = unknown_samples;
    foreach (div_periods[k]) begin
      real period = div_periods[k];
      div_period = period;
      cycles(2);
      measure(long_gate, got_done, value, shift_ok);
      ok &= got_done && near(value, expected_count(long_gate, period));
      detail = {detail, $sformatf("%0.2f ns: %0d (%0.1f)  ",
                period, value, expected_count(long_gate, period))};
    end
    div_period = DivPeriod;
    report(name, ok && unknown_samples == unknown_before, detail);
  endtask

  task automatic case_shift_out;
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] value;
    string detail = "";
    int unknown_before = unknown_samples;
    foreach (div_periods[k]) begin
      div_period = div_periods[k];
      cycles(2);
      for (int long_gate = 0; long_gate < 2; long_gate++) begin
        measure(long_gate[0], got_done, value, shift_ok);
        ok &= got_done && shift_ok;
        detail = {detail, $sformatf("%0d  ", value)};
        if (!shift_ok) detail = {detail, "(shift differs)  "};
      end
    end
    div_period = DivPeriod;
    report("shift_out", ok && unknown_samples == unknown_before, detail);
  endtask

  task automatic case_ready_drop_gate;
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] value;
    int unknown_before = unknown_samples;
    start(1'b0);
    cycles(7);
    ready = 1'b0;
    #3 div_running = 1'b0;
    #100 div_running = 1'b1;
    #40 ready = 1'b1;
    collect(1100, got_done, value, shift_ok);
    ok &= !got_done;
    measure(1'b0, got_done, value, shift_ok);
    ok &= got_done && shift_ok && near(value, expected_count(1'b0, div_period));
    report("ready_drop_gate", ok && unknown_samples == unknown_before,
           $sformatf("no done until test rose again, then %0d", value));
  endtask

  task automatic case_test_drop_gate;
    bit ok = 1'b1;
    bit zero;
    bit got_done, shift_ok;
    logic [11:0] value;
    int unknown_before = unknown_samples;
    for (int long_gate = 0; long_gate < 2; long_gate++) begin
      start(long_gate[0]);
      cycles(long_gate ? 500 : 7);
      test = 1'b0;
      cycles(1);
      outputs_zero(zero);
      ok &= zero;
      cycles(5);
      outputs_zero(zero);
      ok &= zero;
      test = 1'b1;
      collect(long_gate ? 1100 : 60, got_done, value, shift_ok);
      ok &= got_done && shift_ok && near(value, expected_count(long_gate[0], div_period));
    end
    report("test_drop_gate", ok && unknown_samples == unknown_before,
           $sformatf("outputs 0 while low, then %0d on the next rise", value));
  endtask

  task automatic case_gate_long_change;
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] short_value, long_value;
    int unknown_before = unknown_samples;
    start(1'b0);
    cycles(6);
    gate_long = 1'b1;
    collect(1100, got_done, short_value, shift_ok);
    ok &= got_done && shift_ok && near(short_value, expected_count(1'b0, div_period));
    start(1'b1);
    cycles(200);
    gate_long = 1'b0;
    collect(1100, got_done, long_value, shift_ok);
    ok &= got_done && shift_ok && near(long_value, expected_count(1'b1, div_period));
    gate_long = 1'b0;
    report("gate_long_change", ok && unknown_samples == unknown_before,
           $sformatf("0 to 1 gave %0d, 1 to 0 gave %0d", short_value, long_value));
  endtask

  // The count is first left part way through a long gate, then left finished
  // with its flag set. In the second pass test rises with ready high while
  // clk_div is still stopped, so a flag that only a clk_div edge could clear
  // would hand back the old count.
  task automatic case_reset_div_stopped(input bit power_up_zero);
    bit ok = power_up_zero;
    bit zero;
    bit got_done, shift_ok;
    bit stale_done = 1'b0;
    logic [11:0] value, stale_value;
    int unknown_before = unknown_samples;
    start(1'b1);
    cycles(400);
    ready = 1'b0;
    div_running = 1'b0;
    #20 test = 1'b0;
    cycles(5);
    outputs_zero(zero);
    ok &= zero;
    gate_long = 1'b0;
    test = 1'b1;
    #50 div_running = 1'b1;
    #30 ready = 1'b1;
    collect(60, got_done, value, shift_ok);
    ok &= got_done && shift_ok && near(value, expected_count(1'b0, div_period));

    // finished count, clk_div stopped
    ready = 1'b0;
    div_running = 1'b0;
    cycles(2);
    test = 1'b0;
    cycles(5);
    outputs_zero(zero);
    ok &= zero;
    test = 1'b1;
    ready = 1'b1;
    collect(40, got_done, stale_value, shift_ok);
    stale_done |= got_done;
    div_running = 1'b1;
    collect(40, got_done, stale_value, shift_ok);
    stale_done |= got_done;
    ok &= !stale_done;
    measure(1'b0, got_done, value, shift_ok);
    ok &= got_done && shift_ok && near(value, expected_count(1'b0, div_period));
    report("reset_div_stopped", ok && unknown_samples == unknown_before,
           $sformatf("outputs 0 at power-up and in reset, %0s, then %0d",
                     stale_done ? "old count handed back" : "no done while stopped", value));
  endtask

  // ready falls at 2.5 ns steps from the middle of the gate to past done, and
  // clk_div stops 3 ns later as it does in the macro.
  task automatic case_ready_drop_handback;
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] value;
    int with_done = 0;
    int without_done = 0;
    int unknown_before = unknown_samples;
    for (real delay = 70.3; delay < 170.0; delay += 2.5) begin
      start(1'b0);
      fork
        begin
          #(delay) ready = 1'b0;
          #3 div_running = 1'b0;
          #60 div_running = 1'b1;
          #30 ready = 1'b1;
        end
        collect(60, got_done, value, shift_ok);
      join
      if (got_done) begin
        with_done++;
        if (!(shift_ok && near(value, expected_count(1'b0, div_period)))) begin
          ok = 1'b0;
          $display("  ready fell %0.1f ns after test: done with %0d", delay, value);
        end
      end else begin
        without_done++;
      end
      cycles(20);
      ok &= done === 1'b0 || got_done;
    end
    report("ready_drop_handback", ok && unknown_samples == unknown_before
           && with_done > 0 && without_done > 0,
           $sformatf("%0d with the true count, %0d without done", with_done, without_done));
  endtask

  // ready drops for 3 ns at 2.5 ns steps across the gate and the hand-back.
  // Most pulses fall between clk_ref edges, where a plain synchroniser would
  // miss them while the gate synchroniser still loses clk_div edges.
  task automatic case_ready_glitch;
    bit ok = 1'b1;
    bit got_done, shift_ok;
    logic [11:0] value;
    int with_done = 0;
    int without_done = 0;
    int unknown_before = unknown_samples;
    for (real delay = 20.3; delay < 170.0; delay += 2.5) begin
      start(1'b0);
      fork
        begin
          #(delay) ready = 1'b0;
          #3 ready = 1'b1;
        end
        collect(60, got_done, value, shift_ok);
      join
      if (got_done) begin
        with_done++;
        if (!(shift_ok && near(value, expected_count(1'b0, div_period)))) begin
          ok = 1'b0;
          $display("  ready low %0.1f ns after test: done with %0d", delay, value);
        end
      end else begin
        without_done++;
      end
    end
    report("ready_glitch", ok && unknown_samples == unknown_before,
           $sformatf("%0d with the true count, %0d without done", with_done, without_done));
  endtask

  task automatic case_single_measurement;
    bit ok;
    bit got_done, shift_ok;
    logic [11:0] value;
    int valid_periods = 0;
    int unknown_before = unknown_samples;
    measure(1'b0, got_done, value, shift_ok);
    ok = got_done && shift_ok;
    for (int i = 0; i < 100; i++) begin
      @(negedge clk_ref);
      if (sdo_valid !== 1'b0) valid_periods++;
      if (done !== 1'b1 || count !== value) ok = 1'b0;
    end
    report("single_measurement", ok && valid_periods == 0
           && unknown_samples == unknown_before,
           $sformatf("%0d held for 100 periods, sdo_valid high in %0d", value, valid_periods));
  endtask

  task automatic case_saturation;
    bit got_done, shift_ok;
    logic [11:0] value;
    int unknown_before = unknown_samples;
    div_period = 2.23;
    cycles(2);
    measure(1'b1, got_done, value, shift_ok);
    div_period = DivPeriod;
    report("saturation", got_done && shift_ok && value === 12'hfff
           && unknown_samples == unknown_before,
           $sformatf("%0d for %0.1f edges", value, expected_count(1'b1, 2.23)));
  endtask

  // sequence
  initial begin
    bit power_up_zero;

    #1 test = 1'b0;
    reset_seen = 1'b1;
    cycles(3);
    outputs_zero(power_up_zero);

    div_running = 1'b1;
    #30 ready = 1'b1;

    case_reset_div_stopped(power_up_zero);
    case_gate(1'b0, "gate_8");
    case_gate(1'b1, "gate_1024");
    case_shift_out;
    case_ready_drop_gate;
    case_test_drop_gate;
    case_gate_long_change;
    case_ready_drop_handback;
    case_ready_glitch;
    case_single_measurement;
    case_saturation;
    report("unknown_outputs", unknown_samples == 0,
           $sformatf("%0d clk_ref periods with an unknown output", unknown_samples));

    $display("%0d passed, %0d failed", passed, failed);
    finished = 1'b1;
    if (standalone) begin
      if (failed > 0) $fatal(1, "sialo_test_tb: %0d cases failed", failed);
      $finish;
    end
  end

endmodule

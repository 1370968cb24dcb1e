`timescale 1ns / 1ps

module sialo_test (
  input  logic        clk_ref,
  input  logic        test,
  input  logic        gate_long,
  input  logic        clk_div,
  input  logic        ready,
  output logic [11:0] count,
  output logic        done,
  output logic        sdo,
  output logic        sdo_valid
);

  localparam int ShortGate = 8;
  localparam int LongGate = 1024;

  typedef enum logic [2:0] {
    Idle,
    Gating,
    Pending,
    Shifting,
    Finished,
    Abandoned
  } state_t;

  logic test_ready;

  assign test_ready = test & ready;

  // reset synchronisers
  logic [1:0] ref_reset;
  logic       ref_reset_n;

  always_ff @(posedge clk_ref or negedge test)
    if (!test) ref_reset <= '0;
    else ref_reset <= {ref_reset[0], 1'b1};

  assign ref_reset_n = ref_reset[1];

  logic [1:0] div_reset;
  logic       div_reset_n;

  always_ff @(posedge clk_div or negedge test)
    if (!test) div_reset <= '0;
    else div_reset <= {div_reset[0], 1'b1};

  assign div_reset_n = div_reset[1];

  logic [1:0] gate_reset;
  logic       gate_reset_n;

  always_ff @(posedge clk_div or negedge test_ready)
    if (!test_ready) gate_reset <= '0;
    else gate_reset <= {gate_reset[0], 1'b1};

  assign gate_reset_n = gate_reset[1];

  // ready into clk_ref
  // ready_lost is set at once by ready low, so that a low pulse of ready
  // shorter than a clk_ref period still abandons the measurement. The same
  // pulse clears the gate synchroniser and can drop clk_div edges.
  logic       ready_lost;
  logic [1:0] lost_sync;
  logic       ready_ok;

  always_ff @(posedge clk_ref or negedge test_ready)
    if (!test_ready) ready_lost <= 1'b1;
    else ready_lost <= 1'b0;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) lost_sync <= '1;
    else lost_sync <= {lost_sync[0], ready_lost};

  assign ready_ok = !lost_sync[1];

  // gate in clk_div
  logic       gate;
  logic [2:0] gate_sync;
  logic       counting;
  logic       closing;

  always_ff @(posedge clk_div or negedge gate_reset_n)
    if (!gate_reset_n) gate_sync <= '0;
    else gate_sync <= {gate_sync[1:0], gate};

  assign counting = gate_sync[1];
  assign closing = gate_sync[2] & ~gate_sync[1];

  // counter
  // The count and its flag ignore ready, so that ready falling during the
  // hand-back can never clear a count that clk_ref is about to capture.
  logic [11:0] count_div;
  logic        saturated;
  logic        count_done;

  always_ff @(posedge clk_div or negedge div_reset_n)
    if (!div_reset_n) begin
      count_div <= '0;
      saturated <= 1'b0;
      count_done <= 1'b0;
    end else begin
      if (counting && !saturated) begin
        count_div <= count_div + 12'd1;
        saturated <= count_div == 12'hffe;
      end
      if (closing) count_done <= 1'b1;
    end

  // hand-back into clk_ref
  logic [1:0] done_sync;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) done_sync <= '0;
    else done_sync <= {done_sync[0], count_done};

  // gate timer and shift-out
  state_t      state;
  logic [9:0]  timer;
  logic [11:0] shifter;
  logic [3:0]  bits_left;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state <= Idle;
      gate <= 1'b0;
      timer <= '0;
      count <= '0;
      done <= 1'b0;
      shifter <= '0;
      sdo_valid <= 1'b0;
      bits_left <= '0;
    end else begin
      case (state)
        Idle:
          if (ready_ok) begin
            gate <= 1'b1;
            timer <= gate_long ? 10'(LongGate - 1) : 10'(ShortGate - 1);
            state <= Gating;
          end

        Gating:
          if (!ready_ok) begin
            gate <= 1'b0;
            state <= Abandoned;
          end else if (timer == '0) begin
            gate <= 1'b0;
            state <= Pending;
          end else begin
            timer <= timer - 10'd1;
          end

        Pending:
          if (!ready_ok) begin
            state <= Abandoned;
          end else if (done_sync[1]) begin
            count <= count_div;
            done <= 1'b1;
            shifter <= count_div;
            sdo_valid <= 1'b1;
            bits_left <= 4'd11;
            state <= Shifting;
          end

        Shifting: begin
          shifter <= {shifter[10:0], 1'b0};
          if (bits_left == '0) begin
            sdo_valid <= 1'b0;
            state <= Finished;
          end else begin
            bits_left <= bits_left - 4'd1;
          end
        end

        default: ;
      endcase
    end

  assign sdo = shifter[11];

endmodule

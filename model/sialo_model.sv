`timescale 1ns / 1fs

module sialo_model #(
  parameter real inductance = 4.51e-09,
  parameter real series_resistance = 4.35,
  parameter real capacitance = 2.12e-12,
  parameter real unit_capacitance = 0.216e-12,
  parameter real negative_conductance = 0.03,
  parameter real bias_delay = 5.0,
  parameter real kick_amplitude = 0.07,
  parameter real held_amplitude = 0.9,
  parameter real threshold = 0.41
) (
  input  wire  vdd, vss,
  input  real  iref,
  input  wire  en, code0, code1, code2,
  output real  outp, outn,
  output logic clk_div, ready
);

  localparam real Pi = 3.14159265358979;
  localparam real Supply = 1.8;
  localparam real CommonMode = 1.1;
  // growth waits for the reference, so a bench that holds iref low keeps the tank quiet
  localparam real LeastReference = 50e-6;
  localparam int  SamplesPerPeriod = 16;
  localparam int  SamplesPerHalfDivided = 4 * SamplesPerPeriod;
  localparam int  ReadyPeriods = 4;
  localparam real QuietAmplitude = 1e-4;

  real frequency = 0.0;

  int  code = 0;
  int  wake = 0;
  int  ready_wake = -1;
  logic running = 1'b0;
  real wake_time = 0.0;
  real fall_time = 0.0;
  real differential_capacitance;
  real parallel_resistance;
  real growth_rate;
  real ring_rate;
  real step;
  real amplitude = 0.0;
  real fall_amplitude = 0.0;

  // parameter checks
  initial begin
    if (inductance <= 0.0)
      $fatal(1, "sialo_model: inductance %g H must be above zero", inductance);
    if (capacitance <= 0.0)
      $fatal(1, "sialo_model: capacitance %g F must be above zero", capacitance);
    if (unit_capacitance < 0.0)
      $fatal(1, "sialo_model: unit_capacitance %g F must not be negative", unit_capacitance);
    if (series_resistance < 0.0)
      $fatal(1, "sialo_model: series_resistance %g ohm must not be negative", series_resistance);
    if (kick_amplitude <= 0.0 || held_amplitude <= 0.0 || bias_delay < 0.0)
      $fatal(1, "sialo_model: kick_amplitude %g V and held_amplitude %g V must be above zero, bias_delay %g ns not negative",
             kick_amplitude, held_amplitude, bias_delay);
  end

  // tank at the latched code
  function automatic real tank_frequency(input int bank_code);
    real total;
    real square;
    total = capacitance + bank_code * unit_capacitance;
    square = 2.0 / (inductance * total) - (series_resistance / inductance) ** 2;
    if (square <= 0.0)
      $fatal(1, "sialo_model: the tank cannot oscillate at code %0d, 2/(L C) %g is not above (R/L)^2 %g",
             bank_code, 2.0 / (inductance * total), (series_resistance / inductance) ** 2);
    return $sqrt(square) / (2.0 * Pi);
  endfunction

  // latch at wake
  always @(en) begin
    if (en === 1'b1) begin
      if ((code2 ^ code1 ^ code0) === 1'bx)
        $fatal(1, "sialo_model: code %b%b%b is unknown when en rises", code2, code1, code0);
      code = 4 * code2 + 2 * code1 + code0;
      frequency = tank_frequency(code);
      differential_capacitance = (capacitance + code * unit_capacitance) / 2.0;
      parallel_resistance = inductance / (series_resistance * differential_capacitance);
      if (negative_conductance <= 1.0 / parallel_resistance)
        $fatal(1, "sialo_model: negative_conductance %g S does not exceed the tank loss %g S at code %0d",
               negative_conductance, 1.0 / parallel_resistance, code);
      growth_rate = (negative_conductance - 1.0 / parallel_resistance) / (2.0 * differential_capacitance) * 1e-9;
      ring_rate = 1.0 / (2.0 * parallel_resistance * differential_capacitance) * 1e-9;
      step = 1e9 / (frequency * SamplesPerPeriod);
      wake_time = $realtime;
      wake = wake + 1;
      running = 1'b1;
    end else begin
      running = 1'b0;
      fall_time = $realtime;
      fall_amplitude = amplitude;
    end
  end

  // ready falls at once with en, and never shows a past wake's qualification
  assign ready = running && ready_wake == wake;

  // envelope, tank nodes and divided clock
  always begin : tank
    static int seen = 0;
    int  sample;
    int  first_edge;
    int  rises;
    real origin;
    real now;
    real phase;
    real period_step;
    real rate;
    real ring;
    logic stopping;
    logic last_pulse;

    if (wake == seen) begin
      amplitude = 0.0;
      outp = Supply;
      outn = Supply;
      clk_div = 1'b0;
      @(wake);
    end
    seen = wake;

    // bias delay and reference
    if (wake_time + bias_delay > $realtime)
      #(wake_time + bias_delay - $realtime);
    while (iref < LeastReference && running && wake == seen)
      @(iref or en or wake);
    if (running && wake == seen) begin
      outp = CommonMode;
      outn = CommonMode;
      origin = $realtime;
      period_step = step;
      rate = growth_rate;
      ring = ring_rate;
      sample = 0;
      rises = 0;
      stopping = 1'b0;
      last_pulse = 1'b0;
      if (kick_amplitude >= threshold)
        first_edge = 0;
      else if (held_amplitude >= threshold)
        first_edge = $rtoi($ceil($ln(threshold / kick_amplitude) / rate / period_step));
      else
        first_edge = -1;
      if (first_edge > 0)
        first_edge = SamplesPerHalfDivided * ((first_edge + SamplesPerHalfDivided - 1) / SamplesPerHalfDivided);

      // growth and hold while en is high, ring-down after
      // a high clk_div always finishes its phase, even into the next wake
      while (clk_div || (wake == seen && (en === 1'b1 || amplitude > QuietAmplitude))) begin
        sample = sample + 1;
        #(origin + sample * period_step - $realtime);
        now = $realtime;
        if (running && wake == seen)
          amplitude = kick_amplitude * $exp(rate * (now - origin));
        else
          amplitude = fall_amplitude * $exp(-ring * (now - fall_time));
        if (amplitude > held_amplitude)
          amplitude = held_amplitude;
        phase = 2.0 * Pi * (sample % SamplesPerPeriod) / SamplesPerPeriod;
        outp = CommonMode + amplitude / 2.0 * $sin(phase);
        outn = CommonMode - amplitude / 2.0 * $sin(phase);

        // the stop gate samples en at the end of a high phase, so en falling in the low
        // phase lets one more whole pulse through
        if (!stopping && !(running && wake == seen)) begin
          stopping = 1'b1;
          last_pulse = !clk_div && rises > 0;
        end

        // clk_div rises on a tank zero crossing, four tank periods a phase
        if (sample % SamplesPerHalfDivided == 0) begin
          if (clk_div)
            clk_div = 1'b0;
          else if (last_pulse) begin
            clk_div = 1'b1;
            last_pulse = 1'b0;
          end
          else if (running && wake == seen && first_edge >= 0 && sample >= first_edge) begin
            clk_div = 1'b1;
            rises = rises + 1;
            if (rises == ReadyPeriods + 1)
              ready_wake <= seen;
          end
        end
      end
    end
  end

endmodule

// Beam and SoC clock around the real-number model of the hadsece channel.

`timescale 1ns / 1ps

module hadsece_board #(
  parameter real DECAY       = 0.0,     // time constant of a burst's amplitude, s, 0 for none
  parameter real CLOCK_START = 2e-6     // from CLK_REQ to the first clock edge, s
) (
  input  real        cp,
  input  logic       CLK_REQ,
  output real        IBEAM,
  output logic       CLK,
  output logic [6:0] count,
  output logic       sece_en
);

  // STIMULUS
  // The table of plusargs is with the parameters of the model.
  function automatic real setting(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      return given;
    return value;
  endfunction

  real freq        = setting("freq", 120.0);
  real vpoc        = setting("vpoc", 1.6);
  int  count_value = $rtoi(setting("count", 51));
  int  sece_value  = $rtoi(setting("sece_en", 1));

  assign count   = count_value[6:0];
  assign sece_en = (sece_value != 0);

  // BEAM
  // A sinusoidal current in parallel with Cp, from a current zero at time zero. It is updated
  // every 1 us with its value at the middle of the update, and the model integrates it as held,
  // which is ample at 160 Hz.
  localparam real UPDATE = 1e-6;
  localparam real TWO_PI = 6.283185307179586;

  always #(UPDATE * 1e9) begin
    realtime now;
    real t;
    real amplitude;
    now = $realtime;
    t = now * 1e-9 + 0.5 * UPDATE;
    amplitude = TWO_PI * freq * cp * vpoc;
    if (DECAY > 0.0)
      amplitude = amplitude * $exp(-t / DECAY);
    IBEAM = amplitude * $sin(TWO_PI * freq * t);
  end

  // SOC CLOCK
  // A free-running 4 MHz oscillator gated glitch-free on its falling edge. The request is
  // delayed by CLOCK_START on its rise only, as in the transistor benches.
  localparam real HALF = 125.0;

  logic clock_free = 1'b0;
  logic request = 1'b0;
  logic enable = 1'b0;
  logic free_running = 1'b0;    // clock runs without a request

  // The oscillator keeps the phase that it would have run with from time zero, but is only
  // simulated while it is requested or enabled, because its edges would cost more than the
  // whole channel between extractions.
  always begin
    real phase;
    wait (request || enable || free_running);
    phase = $realtime - HALF * $floor($realtime / HALF);
    #(HALF - phase);
    clock_free = ($rtoi($realtime / HALF + 0.5) % 2 == 1);
  end

  real clock_start = CLOCK_START;

  always @(posedge CLK_REQ) begin
    #(clock_start * 1e9);
    request = (CLK_REQ === 1'b1);
  end

  always @(negedge CLK_REQ)
    request <= #10 1'b0;

  always @(negedge clock_free)
    enable <= request || free_running;

  assign CLK = clock_free & enable;

endmodule

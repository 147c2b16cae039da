`timescale 1ns / 1ps

module reset_tb;

  real        PA, PB, VREC, VSTORE, LX1, LX2;
  real        IBEAM = 0.0;
  logic       CLK = 1'b0;
  logic       CLK_REQ;
  logic       RST_N = 1'b1;
  logic       SECE_EN = 1'b1;
  logic [6:0] COUNT = 7'd51;
  logic       running = 1'b0;

  hadsece_model channel (
    .PA(PA), .PB(PB), .VREC(VREC), .VSTORE(VSTORE), .LX1(LX1), .LX2(LX2),
    .CLK(CLK), .CLK_REQ(CLK_REQ), .RST_N(RST_N), .SECE_EN(SECE_EN), .COUNT(COUNT),
    .IBEAM(IBEAM)
  );

  always #125 if (running) CLK = ~CLK;

  int unknowns = 0;

  task automatic count_unknowns(input string phase);
    note(phase, "CLK_REQ pin", CLK_REQ);
    note(phase, "tg1_on", channel.sequencer.tg1_on);
    note(phase, "n1_on", channel.sequencer.n1_on);
    note(phase, "n2_on", channel.sequencer.n2_on);
    note(phase, "hold", channel.sequencer.hold);
    note(phase, "clk_req", channel.sequencer.clk_req);
  endtask

  task automatic note(input string phase, input string name, input logic value);
    if ($isunknown(value)) begin
      unknowns++;
      $display("unknown %s %s", name, phase);
    end
  endtask

  initial begin
    #1;

    // START UNKNOWN
    // The test means nothing if an initial value sets a register. armed alone is known here,
    // because TRIG low sets it asynchronously.
    if (!$isunknown(channel.sequencer.state) || !$isunknown(channel.sequencer.trig_sync) ||
        !$isunknown(channel.sequencer.vm_sync) || !$isunknown(channel.sequencer.zero_sync) ||
        !$isunknown(channel.sequencer.zero_low) || !$isunknown(channel.sequencer.length) ||
        !$isunknown(channel.sequencer.cycles) || !$isunknown(channel.sequencer.tg1_on) ||
        !$isunknown(channel.sequencer.n1_on) || !$isunknown(channel.sequencer.n2_on) ||
        !$isunknown(channel.sequencer.hold) || !$isunknown(channel.sequencer.settled)) begin
      $display("a register of the sequencer is known before reset");
      $fatal(1);
    end

    // RESET, CLOCK STOPPED
    // ZERO is unknown until the release, as the latch may be before VDIG is up.
    force channel.zero_out = 1'bx;
    RST_N = 1'b0;
    #100;
    count_unknowns("reset with the clock stopped");

    // RESET, CLOCK RUNNING
    running = 1'b1;
    #(5 * 250);
    count_unknowns("reset with the clock running");

    // RELEASE
    release channel.zero_out;
    RST_N = 1'b1;
    #(5 * 250);
    count_unknowns("after the release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

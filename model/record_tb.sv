`timescale 1ns / 1ps

module record_tb;

  real        PA, PB, VREC, VSTORE, LX1, LX2;
  real        IBEAM;
  logic       CLK;
  logic       CLK_REQ;
  logic       RST_N;
  logic [6:0] count;
  logic       sece_en;

  // LOAD
  // 68 kohm takes about the harvested power at 1.2 V, so V_STORE stays inside its pin range
  // over seconds. A plusarg r_load replaces it.
  hadsece_model #(.R_LOAD(68e3)) channel (
    .PA(PA), .PB(PB), .VREC(VREC), .VSTORE(VSTORE), .LX1(LX1), .LX2(LX2),
    .CLK(CLK), .CLK_REQ(CLK_REQ), .RST_N(RST_N), .SECE_EN(sece_en), .COUNT(count),
    .IBEAM(IBEAM)
  );

  hadsece_board board (
    .cp(channel.cp), .CLK_REQ(CLK_REQ), .IBEAM(IBEAM), .CLK(CLK), .count(count),
    .sece_en(sece_en)
  );

  // RESET
  // Asserted by a fall after time zero, because a two-state simulator sees no edge in an RST_N
  // that starts low.
  initial begin
    RST_N = 1'b1;
    #1 RST_N = 1'b0;
    #1999 RST_N = 1'b1;
  end

  // RECORD
  // Cycles are counted from 0.3 ms as in the harvest testbench. Plusarg cycles sets the length.
  initial begin
    int  cycles;
    real period;
    real e_start;
    real e_first;
    real e_last;
    real vstore_last;

    cycles = 240;
    void'($value$plusargs("cycles=%d", cycles));
    #1;
    period = 1.0 / board.freq;
    wait_until(0.3e-3);
    for (int k = 1; k <= cycles; k++) begin
      e_start     = channel.e_store;
      vstore_last = channel.v_store;
      wait_until(0.3e-3 + k * period);
      e_last = channel.e_store - e_start;
      if (k == 1)
        e_first = e_last;
    end

    $display("cycles = %0d", cycles);
    $display("e_first_nj = %.4f", e_first * 1e9);
    $display("e_last_nj = %.4f", e_last * 1e9);
    $display("vstore_last_start_v = %.6f", vstore_last);
    $display("vstore_end_v = %.6f", channel.v_store);
    $display("p_mean_uw = %.4f", channel.e_store / $realtime * 1e15);
    $finish;
  end

  // The model's totals are read once it has stepped to the time asked for, so that they do not
  // depend on which process runs first in that time step.
  task automatic wait_until(input real t);
    realtime now;
    #(t * 1e9 - $realtime);
    now = $realtime;
    wait (channel.stepped >= now);
  endtask

endmodule

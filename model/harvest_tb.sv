`timescale 1ns / 1ps

module harvest_tb;

  real        PA, PB, VREC, VSTORE, LX1, LX2;
  real        IBEAM;
  logic       CLK;
  logic       CLK_REQ;
  logic       RST_N;
  logic       SECE_EN;
  logic [6:0] count;
  logic       sece_en;

  hadsece_model channel (
    .PA(PA), .PB(PB), .VREC(VREC), .VSTORE(VSTORE), .LX1(LX1), .LX2(LX2),
    .CLK(CLK), .CLK_REQ(CLK_REQ), .RST_N(RST_N), .SECE_EN(SECE_EN), .COUNT(count),
    .IBEAM(IBEAM)
  );

  hadsece_board board (
    .cp(channel.cp), .CLK_REQ(CLK_REQ), .IBEAM(IBEAM), .CLK(CLK), .count(count),
    .sece_en(sece_en)
  );

  // FIRST TRANSFER
  // From the opening of N1 at the end of the first ring to its closing at the park.
  real transfer_store;
  real transfer_inductor;

  initial begin
    real q_store;
    real q_inductor;
    @(negedge channel.sequencer.n1_on);
    q_store    = channel.q_store;
    q_inductor = channel.q_inductor;
    @(posedge channel.sequencer.n1_on);
    transfer_store    = channel.q_store - q_store;
    transfer_inductor = channel.q_inductor - q_inductor;
  end

  // WINDOWS OF THE TRANSISTOR BENCH
  // VM-SECE from Cp = 0 over one period from 0.3 ms, which holds both extractions. SECE_EN
  // falls 0.17 ms after the first period, and VM-only is measured over the third half-period
  // pair, from 1.5 to 2.5 periods.
  real period;
  real sece_until;

  initial begin
    RST_N   = 1'b0;
    SECE_EN = 1'b0;
    #2000 RST_N = 1'b1;
  end

  initial begin
    real e_start;
    real e_sece;
    real e_vm;
    real vstore_start;
    real vstore_vm_start;

    #1;
    period     = 1.0 / board.freq;
    sece_until = period + 0.17e-3;
    SECE_EN    = sece_en;
    fork
      begin
        wait_until(sece_until);
        SECE_EN = 1'b0;
      end
    join_none
    wait_until(0.3e-3);
    e_start      = channel.e_store;
    vstore_start = channel.v_store;
    wait_until(0.3e-3 + period);
    e_sece = channel.e_store - e_start;
    wait_until(1.5 * period);
    e_start         = channel.e_store;
    vstore_vm_start = channel.v_store;
    wait_until(2.5 * period);
    e_vm = channel.e_store - e_start;

    $display("vstore_start_v = %.6f", vstore_start);
    $display("e_sece_nj = %.4f", e_sece * 1e9);
    $display("vstore_vm_start_v = %.6f", vstore_vm_start);
    $display("e_vm_nj = %.4f", e_vm * 1e9);
    $display("gain = %.4f", e_sece / e_vm);
    $display("transfer_store_nc = %.4f", transfer_store * 1e9);
    $display("transfer_inductor_nc = %.4f", transfer_inductor * 1e9);
    $finish;
  end

  task automatic wait_until(input real t);
    #(t * 1e9 - $realtime);
  endtask

endmodule

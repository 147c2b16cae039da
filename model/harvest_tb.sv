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
  // From the model's opening of N1 at the end of the first ring to its closing at the park, and
  // the residual on V_REC 1 us after the opening. The model's own switch states are watched,
  // because they change inside its step, after its totals. N1 can fall at time zero before the
  // reset, so the first closing of TG1 is waited for first.
  real transfer_store;
  real transfer_inductor;
  real residual;

  initial begin
    real q_store;
    real q_inductor;
    @(posedge channel.tg1);
    @(negedge channel.n1);
    q_store    = channel.q_store;
    q_inductor = channel.q_inductor;
    fork
      begin
        realtime now;
        #1000 now = $realtime;
        wait (channel.stepped >= now);
        residual = channel.VREC;
      end
    join_none
    @(posedge channel.n1);
    transfer_store    = channel.q_store - q_store;
    transfer_inductor = channel.q_inductor - q_inductor;
  end

  // WINDOWS OF THE TRANSISTOR BENCH
  // VM-SECE from Cp = 0 over one period from 0.3 ms, which holds both extractions. SECE_EN
  // falls 0.17 ms after the first period, and VM-only is measured over the third half-period
  // pair, from 1.5 to 2.5 periods.
  real period;
  real sece_until;

  // RESET
  // Asserted by a fall after time zero, because a two-state simulator sees no edge in an RST_N
  // that starts low, and the sequencer would then start unreset.
  initial begin
    RST_N   = 1'b1;
    SECE_EN = 1'b0;
    #1 RST_N = 1'b0;
    #1999 RST_N = 1'b1;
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
      #(sece_until * 1e9 - $realtime) SECE_EN = 1'b0;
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
    $display("residual_mv = %.4f", residual * 1e3);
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

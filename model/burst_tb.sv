`timescale 1ns / 1ps

module burst_tb;

  localparam real DECAY = 50e-3;
  localparam real LENGTH = 6 * DECAY;

  real        IBEAM_SECE, IBEAM_VM;
  logic       CLK_SECE, CLK_VM;
  logic       REQ_SECE, REQ_VM;
  logic       RST_N;
  logic [6:0] count;
  logic [6:0] count_vm;
  logic       sece_en;
  logic       sece_en_vm;
  real        PA [2], PB [2], VREC [2], VSTORE [2], LX1 [2], LX2 [2];

  // VM-SECE AND VM-ONLY CHANNELS
  hadsece_model sece (
    .PA(PA[0]), .PB(PB[0]), .VREC(VREC[0]), .VSTORE(VSTORE[0]), .LX1(LX1[0]), .LX2(LX2[0]),
    .CLK(CLK_SECE), .CLK_REQ(REQ_SECE), .RST_N(RST_N), .SECE_EN(1'b1), .COUNT(count),
    .IBEAM(IBEAM_SECE)
  );

  hadsece_board #(.DECAY(DECAY)) sece_board (
    .cp(sece.cp), .CLK_REQ(REQ_SECE), .IBEAM(IBEAM_SECE), .CLK(CLK_SECE), .count(count),
    .sece_en(sece_en)
  );

  hadsece_model vm (
    .PA(PA[1]), .PB(PB[1]), .VREC(VREC[1]), .VSTORE(VSTORE[1]), .LX1(LX1[1]), .LX2(LX2[1]),
    .CLK(CLK_VM), .CLK_REQ(REQ_VM), .RST_N(RST_N), .SECE_EN(1'b0), .COUNT(count),
    .IBEAM(IBEAM_VM)
  );

  hadsece_board #(.DECAY(DECAY)) vm_board (
    .cp(vm.cp), .CLK_REQ(REQ_VM), .IBEAM(IBEAM_VM), .CLK(CLK_VM), .count(count_vm),
    .sece_en(sece_en_vm)
  );

  // BURST
  // Both channels start from Cp = 0 at a current zero, with C_STORE at vstore0. RST_N is
  // asserted by a fall after time zero, because a two-state simulator sees no edge in an RST_N
  // that starts low.
  initial begin
    RST_N = 1'b1;
    #1 RST_N = 1'b0;
    #1999 RST_N = 1'b1;
  end

  // Both models are read once they have stepped to the end.
  initial begin
    #(LENGTH * 1e9);
    wait (sece.stepped >= LENGTH * 1e9 && vm.stepped >= LENGTH * 1e9);
    $display("vstore_start_v = %.6f", sece.vstore0);
    $display("e_sece_uj = %.6f", sece.e_store * 1e6);
    $display("e_vm_uj = %.6f", vm.e_store * 1e6);
    $display("gain = %.4f", sece.e_store / vm.e_store);
    $finish;
  end

endmodule

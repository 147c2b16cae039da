`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK = 250.0;     // ns
  localparam int  OWN = -1;          // ring length set by the model's own comparator

  real        PA, PB, VREC, VSTORE, LX1, LX2;
  real        IBEAM;
  logic       CLK;
  logic       CLK_REQ;
  logic       RST_N;
  logic       SECE_EN;
  logic [6:0] COUNT;

  hadsece_model channel (
    .PA(PA), .PB(PB), .VREC(VREC), .VSTORE(VSTORE), .LX1(LX1), .LX2(LX2),
    .CLK(CLK), .CLK_REQ(CLK_REQ), .RST_N(RST_N), .SECE_EN(SECE_EN), .COUNT(COUNT),
    .IBEAM(IBEAM)
  );

  hadsece_board board (
    .cp(channel.cp), .CLK_REQ(CLK_REQ), .IBEAM(IBEAM), .CLK(CLK), .count(), .sece_en()
  );

  // Sequencer outputs without a pin of their own
  wire tg1_on = channel.sequencer.tg1_on;
  wire n1_on  = channel.sequencer.n1_on;
  wire n2_on  = channel.sequencer.n2_on;
  wire hold   = channel.sequencer.hold;
  wire trig   = channel.trig;
  wire vm     = channel.vm;
  wire latch  = channel.latch;

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok === 1'b1)
      $display("pass  %s", what);
    else begin
      failures++;
      $display("FAIL  %s (at %.3f us)", what, $realtime / 1000.0);
    end
  endtask

  // RECORDER
  // Edge times of the last extraction, and clock edges counted between them.
  int  edges = 0;
  int  extractions = 0;
  int  edges_tg1_close;
  int  edges_tg1_open;
  int  ring_clocks;
  int  transfer_clocks;
  real t_trig;
  real t_req_rise;
  real t_req_fall;
  real t_n2_open;
  real t_tg1_close;
  real t_tg1_open;
  real t_n1_open;
  real t_park;
  real t_hold_rise;
  real t_hold_fall;
  real t_latch = -1.0;
  logic req_with_trig;
  logic n1_at_close;
  logic n2_at_close;
  logic n2_in_transfer;
  logic latch_opened;
  logic vm_seen;
  logic in_extraction = 1'b0;
  logic reset_applied = 1'b0;

  always @(posedge CLK)
    edges++;

  always @(posedge trig) begin
    t_trig = $realtime;
    #0.001 req_with_trig = CLK_REQ;
  end

  always @(posedge CLK_REQ) t_req_rise = $realtime;
  always @(negedge CLK_REQ) t_req_fall = $realtime;
  always @(posedge hold)    t_hold_rise = $realtime;
  always @(negedge hold)    t_hold_fall = $realtime;
  always @(negedge n1_on)   t_n1_open = $realtime;

  always @(negedge n2_on)
    if (RST_N === 1'b1) begin
      t_n2_open     = $realtime;
      in_extraction = 1'b1;
    end

  always @(posedge tg1_on) begin
    t_tg1_close     = $realtime;
    edges_tg1_close = edges;
    n1_at_close     = n1_on;
    n2_at_close     = n2_on;
    extractions++;
  end

  always @(negedge tg1_on)
    if (RST_N === 1'b1) begin
      t_tg1_open     = $realtime;
      edges_tg1_open = edges;
      ring_clocks    = edges - edges_tg1_close;
      #0.001 n2_in_transfer = n2_on;
    end

  always @(posedge n1_on)
    if (in_extraction && RST_N === 1'b1) begin
      t_park          = $realtime;
      transfer_clocks = edges - edges_tg1_open;
      in_extraction   = 1'b0;
    end

  // The latch must switch the model's TG1, N1 and N2 in its own time step, before the
  // sequencer follows.
  always @(posedge latch) begin
    t_latch = $realtime;
    #0.001 latch_opened = !channel.tg1 && !channel.n1 && channel.n2;
  end

  // VM while a half cycle runs, for the peak case
  always @(posedge vm) vm_seen = 1'b1;

  // Lowest beam pin, sampled every 10 ns
  real lowest_pin = 0.0;
  always #10 if (PA < lowest_pin || PB < lowest_pin) lowest_pin = (PA < PB) ? PA : PB;

  // STIMULUS
  // Each task below starts at a current zero and returns at the next one. The extraction
  // that a task checks follows the zero that it starts at.
  real half;
  int  previous_extractions;

  // RST_N falls after time zero, because a two-state simulator sees no edge in an RST_N that
  // starts low.
  initial begin
    RST_N   = 1'b1;
    SECE_EN = 1'b0;
    COUNT   = 7'd0;
    #1;
    RST_N   = 1'b0;
    half    = 0.5e9 / board.freq;
    SECE_EN = 1'b1;
    COUNT   = 7'd51;
    #1999 RST_N = 1'b1;
    wait_until(half);

    // Normal extraction, ended by the comparator
    extraction("first", 51, 2e-6, OWN, 1'b1);
    check(ring_clocks < 55, "first: ring ended by the comparator");

    // COUNT and SECE_EN rewritten in the ring, which runs to the ceiling of the old COUNT
    latch_forced(0.0);
    fork
      begin
        @(posedge tg1_on);
        #(10 * CLOCK);
        COUNT   = 7'd40;
        SECE_EN = 1'b0;
      end
    join_none
    extraction("rewritten in the ring", 51, 2e-6, 55, 1'b1);

    // The new COUNT at the next extraction, SECE_EN dropped in its ring. Its ceiling of 44
    // clocks comes before the comparator.
    SECE_EN = 1'b1;
    fork
      begin
        @(posedge tg1_on);
        #(10 * CLOCK);
        SECE_EN = 1'b0;
      end
    join_none
    extraction("next after the rewrite", 40, 2e-6, OWN, 1'b1);
    check(ring_clocks == 44, "next after the rewrite: ring ended by the ceiling of the new COUNT");

    // VM-only, with a free-running clock
    board.free_running = 1'b1;
    no_extraction("SECE_EN low", 1'b0);
    board.free_running = 1'b0;

    // COUNT = 0
    SECE_EN = 1'b1;
    COUNT   = 7'd0;
    no_extraction("COUNT 0", 1'b1);

    // Clock 50 us after CLK_REQ
    // A 0.5 V beam then never lifts V_REC to V_STORE, so the next extraction starts at the peak.
    COUNT = 7'd51;
    board.clock_start = 50e-6;
    fork
      begin
        @(posedge n1_on);
        board.clock_start = 2e-6;
        board.vpoc        = 0.5;
        vm_seen           = 1'b0;
      end
    join_none
    extraction("late clock", 51, 50e-6, OWN, 1'b1);

    // Peak case
    extraction("peak", 51, 2e-6, OWN, 1'b1);
    check(vm_seen === 1'b0, "peak: VM never rose in the half cycle");

    // Reset in the ring, with ZERO raised during the reset
    // The coil still carries current at the release, so no extraction may start before TRIG
    // has fallen, and the beam pins must stay inside their -0.3 V limit. ZERO is held high
    // across the release, so the synchroniser is clocked with it.
    previous_extractions = extractions;
    lowest_pin = 0.0;
    fork
      begin
        @(posedge tg1_on);
        #(20 * CLOCK + 10);
        RST_N = 1'b0;
        #1;
        check(tg1_on === 1'b0, "reset: TG1 open");
        check(n1_on === 1'b1, "reset: N1 closed");
        check(n2_on === 1'b1, "reset: N2 closed");
        check(hold === 1'b0, "reset: HOLD low");
        check(CLK_REQ === 1'b0, "reset: CLK_REQ low at the pin");
        #499 force channel.zero_out = 1'b1;
        #501;
        check(tg1_on === 1'b0 && n1_on === 1'b1 && n2_on === 1'b1 && hold === 1'b0
              && CLK_REQ === 1'b0, "reset: outputs held with ZERO high");
        check(channel.i_p2 == 0.0 && LX2 == 0.0, "reset: P2 open and LX2 at VSS at the pin");
        check(LX1 == 0.0, "reset: LX1 at VSS at the pin");
        #1000 RST_N = 1'b1;
        reset_applied = 1'b1;
        #(5e3 + 10 * CLOCK) release channel.zero_out;
        check((^{tg1_on, n1_on, n2_on, hold, CLK_REQ}) !== 1'bx,
              "reset: no unknown output after the release with ZERO high");
      end
    join_none
    wait_until($realtime + half / 2);
    check(reset_applied === 1'b1, "reset: applied in the ring and released");
    check(channel.i_l == 0.0, "reset: no current left in L_EXT");
    check(extractions == previous_extractions + 1, "reset: no extraction restarted before TRIG falls");
    check(lowest_pin >= -0.3, $sformatf("reset: PA and PB above -0.3 V, lowest %.3f V", lowest_pin));

    // The 1.6 V beam is back for the rest of the half cycle. The 0.5 V beam alone would leave a
    // peak of V_REC near the detector's floor of 0.19 V, set by the residual before the reset.
    board.vpoc = 1.6;
    wait_until($realtime + half / 2);
    extraction("first after the reset", 51, 2e-6, OWN, 1'b1);

    // ZERO FORCED
    // A ZERO that rises between two clock edges ends the ring at the third edge after it.
    latch_forced(10.5);
    extraction("ZERO early", 51, 2e-6, 13, 1'b1);
    latch_forced(51.5);
    extraction("ZERO late", 51, 2e-6, 54, 1'b1);
    latch_forced(0.0);
    extraction("ZERO never", 51, 2e-6, 55, 1'b1);

    // ZERO LEFT HIGH
    // A ZERO that is high before the ring starts counts only once it has been sampled low.
    zero_stale(0.0, 0.0);
    extraction("ZERO high through the ring", 51, 2e-6, 55, 1'b1);
    zero_stale(5.5, 20.5);
    extraction("ZERO high at the start, low, then rising", 51, 2e-6, 23, 1'b1);

    // TOP OF THE COUNT RANGE
    // The ceiling of COUNT + 4 passes 127. A ring without ZERO runs past the half period of
    // L_EXT and Cp, where the coil current has reversed, so the pins are not checked there.
    top_of_range(123);
    top_of_range(124);
    top_of_range(127);

    COUNT = 7'd51;
    extraction("after the longest ring", 51, 2e-6, OWN, 1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  // The run must end with the stimulus, so a hang prints no figure.
  initial begin
    #(200e6);
    $display("logic_tb did not finish");
    $fatal(1);
  end

  task automatic top_of_range(input int length);
    COUNT = length[6:0];
    extraction($sformatf("COUNT %0d with ZERO", length), length, 2e-6, OWN, 1'b1);
    latch_forced(0.0);
    extraction($sformatf("COUNT %0d without ZERO", length), length, 2e-6, length + 4, 1'b0);
  endtask

  // ZERO STIMULI
  // The latch is forced for the model as a whole, so TG1 and N1 open with it. It is held low
  // from the closing of TG1, and raised after the given number of clocks unless that is 0.
  task automatic latch_forced(input real after);
    fork
      begin
        @(posedge tg1_on);
        force channel.latch = 1'b0;
        if (after > 0.0) begin
          #(after * CLOCK);
          force channel.latch = 1'b1;
        end
        @(negedge tg1_on);
        #(CLOCK / 2) release channel.latch;
      end
    join_none
  endtask

  // ZERO at the sequencer alone, high from now on. It falls and rises again after the given
  // numbers of clocks from the closing of TG1, unless they are 0.
  task automatic zero_stale(input real fall, input real rise);
    force channel.zero_out = 1'b1;
    fork
      begin
        @(posedge tg1_on);
        if (fall > 0.0) begin
          #(fall * CLOCK) force channel.zero_out = 1'b0;
          #((rise - fall) * CLOCK) force channel.zero_out = 1'b1;
        end
        @(negedge tg1_on);
        #(CLOCK / 2) release channel.zero_out;
      end
    join_none
  endtask

  // EXTRACTION
  // ring is the expected number of clocks with TG1 closed, or OWN where the model's comparator
  // sets it: then the ring ends at the third clock edge after the latch, or at COUNT + 4.
  task automatic extraction(input string name, input int length, input real start,
                            input int ring, input logic pins);
    int previous;
    int expected;
    previous = extractions;
    t_latch  = -1.0;
    latch_opened = 1'bx;

    // Pins early in the ring and early in the transfer
    if (pins)
      fork
        begin
          @(posedge tg1_on);
          #(1.5 * CLOCK);
          check(LX1 == VREC && LX2 == 0.0, {name, ": LX1 at VREC and LX2 at VSS in the ring"});
          @(negedge channel.n1);
          #(4 * CLOCK);
          check(LX1 == 0.0 && LX2 == VSTORE && channel.i_p2 > 0.0,
                {name, ": LX1 at VSS and LX2 at VSTORE in the transfer"});
        end
      join_none

    #(half / 2);
    expected = ring;
    if (ring == OWN) begin
      expected = length + 4;
      if (t_latch > t_tg1_close) begin
        check(latch_opened === 1'b1, {name, ": the latch opened TG1 and N1 and closed N2 at once"});
        if ($rtoi($floor((t_latch - t_tg1_close) / CLOCK)) + 3 < expected)
          expected = $rtoi($floor((t_latch - t_tg1_close) / CLOCK)) + 3;
      end
    end
    check(extractions == previous + 1, {name, ": one extraction"});
    check(ring_clocks == expected, $sformatf("%s: TG1 and N1 closed for %0d clocks, %0d expected",
                                             name, ring_clocks, expected));
    check(transfer_clocks == length, $sformatf("%s: transfer for %0d clocks, %0d expected",
                                               name, transfer_clocks, length));
    check(n1_at_close === 1'b1 && t_n1_open == t_tg1_open, {name, ": N1 closed over the ring"});
    check(n2_at_close === 1'b0 && t_n2_open < t_tg1_close, {name, ": N2 opens before TG1 closes"});
    check(n2_in_transfer === 1'b1, {name, ": N2 closed in the transfer"});
    check(t_hold_rise <= t_n2_open && t_hold_fall >= t_park, {name, ": HOLD covers the extraction"});
    check(req_with_trig === 1'b1 && t_req_rise == t_trig, {name, ": CLK_REQ rises with TRIG"});
    check(t_req_fall >= t_park && t_req_rise < t_tg1_close, {name, ": CLK_REQ falls after the transfer"});
    check(t_tg1_close - t_req_rise >= start * 1e9, {name, ": no clock before the SoC starts it"});
    #(half / 2);
  endtask

  task automatic no_extraction(input string name, input logic requested);
    int previous;
    logic req_seen;
    previous = extractions;
    req_seen = 1'b0;
    fork
      begin
        @(posedge CLK_REQ);
        req_seen = 1'b1;
      end
    join_none
    #(half);
    disable fork;
    check(extractions == previous && n2_on === 1'b1 && hold === 1'b0, {name, ": no extraction"});
    check(req_seen == requested, {name, requested ? ": CLK_REQ raised by TRIG" : ": CLK_REQ held low"});
    check(CLK_REQ === 1'b0, {name, ": CLK_REQ low at the end"});
  endtask

  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

endmodule

// SECE sequencer of the hadsece harvesting channel.

`timescale 1ns / 1ps

module hadsece_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trig,       // detector, asynchronous
  input  logic       vm,         // P1 conducting, asynchronous
  input  logic       zero,       // handover latch, asynchronous
  input  logic       sece_en,
  input  logic [6:0] count,
  output logic       tg1_on,
  output logic       n1_on,
  output logic       n2_on,
  output logic       hold,
  output logic       clk_req
);

  typedef enum logic [1:0] {IDLE, OPEN, RING, TRANSFER} state_t;

  state_t     state;
  logic [1:0] trig_sync;
  logic [1:0] vm_sync;
  logic [1:0] zero_sync;
  logic [6:0] length;
  logic [7:0] cycles;        // COUNT + 4 needs the eighth bit
  logic [7:0] ceiling;
  logic       zero_low;      // ZERO sampled low in this ring
  logic       armed;
  logic       arm_n;
  logic       settled;
  logic       start;
  logic       handover;
  logic       finish;

  // SYNCHRONISERS
  // TRIG is taken as high through a reset, so only a sampled low can settle the recovery below.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trig_sync <= 2'b11;
      vm_sync   <= 2'b00;
      zero_sync <= 2'b00;
    end else begin
      trig_sync <= {trig_sync[0], trig};
      vm_sync   <= {vm_sync[0], vm};
      zero_sync <= {zero_sync[0], zero};
    end

  // ARMING
  // TRIG stays high until V_REC is back near zero, and the clock is stopped by then, so the
  // flag is set again asynchronously by TRIG low instead of by a clocked edge detector.
  assign arm_n = trig & rst_n;

  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n)
      armed <= 1'b1;
    else if (start || finish)
      armed <= 1'b0;

  // RESET RECOVERY
  // A reset inside a ring leaves current in L_EXT, which N1 and N2 return to VSS. No extraction
  // starts until TRIG has been sampled low after the reset, by which time the coil is empty.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settled <= 1'b0;
    else if (!trig_sync[1])
      settled <= 1'b1;

  // ZERO QUALIFIER
  // A ZERO that is already high when the ring starts (a value left in the synchroniser while the
  // clock was stopped, or a latch that failed to clear) must not end the ring early. ZERO counts
  // only after it has been sampled low within the ring, so only a rise inside the ring ends it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      zero_low <= 1'b0;
    else
      zero_low <= (state == RING) && (zero_low || !zero_sync[1]);

  assign ceiling  = {1'b0, length} + 8'd4;
  assign start    = (state == IDLE) && settled && armed && trig_sync[1] && !vm_sync[1];
  assign handover = (state == RING) && ((zero_low && zero_sync[1]) || cycles == ceiling);
  assign finish   = (state == TRANSFER) && (cycles == {1'b0, length});

  // EXTRACTION
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      length <= 7'd0;
      cycles <= 8'd0;
      tg1_on <= 1'b0;
      n1_on  <= 1'b1;
      n2_on  <= 1'b1;
      hold   <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start && sece_en && count != 7'd0) begin
            length <= count;
            hold   <= 1'b1;
            n2_on  <= 1'b0;
            state  <= OPEN;
          end

        OPEN: begin
          tg1_on <= 1'b1;
          cycles <= 8'd1;
          state  <= RING;
        end

        // The handover latch has already opened TG1 and N1 and closed N2 when ZERO arrives,
        // so the commands below only follow it. The ceiling ends a ring that ZERO missed.
        RING:
          if (handover) begin
            tg1_on <= 1'b0;
            n1_on  <= 1'b0;
            n2_on  <= 1'b1;
            cycles <= 8'd1;
            state  <= TRANSFER;
          end else begin
            cycles <= cycles + 8'd1;
          end

        TRANSFER:
          if (finish) begin
            n1_on <= 1'b1;
            hold  <= 1'b0;
            state <= IDLE;
          end else begin
            cycles <= cycles + 8'd1;
          end

        default:
          state <= IDLE;
      endcase
    end

  // CLOCK REQUEST
  // Raised from TRIG, not from VM, and held low in VM-only operation. A clock that starts
  // within 50 us of TRIG costs well under 0.1 nJ an extraction, and a clock from VM would
  // run for the whole of P1 conduction. After a reset the clock is also requested until TRIG
  // has been sampled low.
  assign clk_req = rst_n && ((sece_en && armed && trig) || state != IDLE || !settled);

endmodule

// Real-number model of the hadsece harvesting channel around the sequencer RTL.

`timescale 1ns / 1ps

module hadsece_model #(
  parameter real R_LOAD = 0.0          // default of the plusarg r_load
) (
  output real        PA,
  output real        PB,
  output real        VREC,
  output real        VSTORE,
  output real        LX1,
  output real        LX2,
  input  logic       CLK,
  output logic       CLK_REQ,
  input  logic       RST_N,
  input  logic       SECE_EN,
  input  logic [6:0] COUNT,
  input  real        IBEAM      // beam current source into PA, A
);

  // PARAMETERS
  // Every parameter is in SI units and can be set from the command line by a plusarg of its
  // own name (+r_nvc=1.5). The defaults of the chip come from the transistor benches at tt on
  // the schematic, and are replaced by fitted values at each corner.
  //
  // | Plusarg     | Read by | Default  | Meaning                                                     |
  // |-------------|---------|----------|-------------------------------------------------------------|
  // | cp          | model   | 30e-9    | beam capacitance Cp, F                                      |
  // | cstore      | model   | 10e-6    | C_STORE, F                                                  |
  // | l_ext       | model   | 2.2e-3   | L_EXT, H                                                    |
  // | r_ext       | model   | 13.8     | series resistance of L_EXT, ohm                             |
  // | vstore0     | model   | 1.2      | V_STORE at time zero, V                                     |
  // | r_load      | model   | 0        | load on V_STORE, ohm, 0 for none                            |
  // | freq        | board   | 120      | beam frequency, Hz                                          |
  // | vpoc        | board   | 1.6      | open-circuit amplitude of the beam, V                       |
  // | count       | board   | 51       | COUNT                                                       |
  // | sece_en     | board   | 1        | SECE_EN                                                     |
  // | r_nvc       | model   | 1.5      | conducting NVC path (one high-side, one low-side), ohm      |
  // | t_nvc       | model   | 7e-6     | NVC swap after PA - PB crosses zero, s                      |
  // | v_p1        | model   | 6.84e-3  | P1 drop at zero current, V                                  |
  // | r_p1        | model   | 5.8      | slope of P1's drop, ohm                                     |
  // | t_p1_off    | model   | 71.6e-6  | P1 turns off (VM falls) this long after the current zero, s |
  // | t_trig_zero | model   | 71.6e-6  | TRIG after the beam current zero that ends P1 conduction, s |
  // | t_trig_peak | model   | 93e-6    | TRIG after the V_REC peak where P1 never conducted, s       |
  // | r_ring      | model   | 5.4      | ring loop on chip (TG1, N1 and the NVC path), ohm           |
  // | r_transfer  | model   | 41       | transfer path on chip (N2 and P2), ohm                      |
  // | t_p2_off    | model   | 0.49e-6  | P2 opens this long after the inductor current zero, s       |
  // | v_zero      | model   | 0.010    | threshold of the zero comparator on V_REC, V                |
  // | t_zero      | model   | 60e-9    | from V_REC below v_zero to the handover latch, s            |
  // | i_q         | model   | 0.663e-6 | quiescent current from V_CHIP, A                            |
  //
  // Every chip default above is a default only, taken from the transistor benches at tt on
  // the schematic:
  // - r_nvc from the NVC switch sizes (0.6 ohm each at V_REC = 0, more at V_STORE), and t_nvc
  //   from the comparator's delay at 1 mV (5.7 to 8.7 us over the corners)
  // - v_p1 and r_p1 from P1's drop of 7.05 mV at 36.2 uA and 7.30 mV at 79 uA (p1 bench)
  // - t_trig_zero from TRIG 71.6 us after the current zero (p1 bench), and t_p1_off equal to
  //   it, because TRIG follows the fall of VM_H at once (pkd bench, zc_delay_us = 0)
  // - t_trig_peak from TRIG 92.9 us after a 1.0 V peak (pkd bench)
  // - r_ring from the residual of 40.5 mV 1 us after the opening (extract bench). It also
  //   carries the 1 ohm of beam leads of that bench, which the model's beam does not have.
  // - r_transfer from the transfer efficiency of 0.883, and t_p2_off from P2's gate falling
  //   0.49 us after the inductor current zero (sece bench)
  // - v_zero and t_zero are the comparator's design values (a few mV above VSS, and a delay
  //   that opens TG1 within 30 mV of zero at the ring's slope). The fit takes them from the
  //   SECE block run, as V_REC where the handover latch sets and the delay to TG1's opening
  // - i_q from the idle current of 0.663 uA (idle bench)

  function automatic real setting(input string name, input real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      return given;
    return value;
  endfunction

  real cp          = setting("cp", 30e-9);
  real cstore      = setting("cstore", 10e-6);
  real l_ext       = setting("l_ext", 2.2e-3);
  real r_ext       = setting("r_ext", 13.8);
  real vstore0     = setting("vstore0", 1.2);
  real r_load      = setting("r_load", R_LOAD);
  real r_nvc       = setting("r_nvc", 1.5);
  real t_nvc       = setting("t_nvc", 7e-6);
  real v_p1        = setting("v_p1", 6.84e-3);
  real r_p1        = setting("r_p1", 5.8);
  real t_p1_off    = setting("t_p1_off", 71.6e-6);
  real t_trig_zero = setting("t_trig_zero", 71.6e-6);
  real t_trig_peak = setting("t_trig_peak", 93e-6);
  real r_ring      = setting("r_ring", 5.4);
  real r_transfer  = setting("r_transfer", 41.0);
  real t_p2_off    = setting("t_p2_off", 0.49e-6);
  real v_zero      = setting("v_zero", 0.010);
  real t_zero      = setting("t_zero", 60e-9);
  real i_q         = setting("i_q", 0.663e-6);

  // Detector levels of the transistor block, fixed by design
  localparam real V_LOW   = 25e-3;   // TRIG clears and the detector re-arms below this V_REC
  localparam real V_FLOOR = 0.19;    // a peak counts only above this V_REC

  localparam real STEP_FAST = 10e-9;  // ring and transfer
  localparam real STEP_SLOW = 1e-6;

  // SEQUENCER
  // The asynchronous inputs are written with nonblocking assignments, so that a change in the
  // time step of a clock edge reaches the synchronisers at the next edge in every simulator.
  logic trig_out = 1'b0;
  logic vm_out = 1'b0;
  logic zero_out = 1'b0;
  logic tg1_on;
  logic n1_on;
  logic n2_on;
  logic hold;

  hadsece_seq sequencer (
    .clk     (CLK),
    .rst_n   (RST_N),
    .trig    (trig_out),
    .vm      (vm_out),
    .zero    (zero_out),
    .sece_en (SECE_EN),
    .count   (COUNT),
    .tg1_on  (tg1_on),
    .n1_on   (n1_on),
    .n2_on   (n2_on),
    .hold    (hold),
    .clk_req (CLK_REQ)
  );

  // STATE
  // Initialised in the declarations, which every simulator runs before any process starts.
  real      v_beam       = 0.0;      // PA - PB across Cp
  int       polarity     = 1;        // +1 while PA is switched to VREC and PB to VSS
  real      swap_wait    = 0.0;      // time the NVC comparator has seen the other sign
  real      v_store      = vstore0;
  real      i_l          = 0.0;      // L_EXT current from LX1 to LX2
  real      i_p1         = 0.0;
  real      i_p2         = 0.0;
  real      q_beam_last  = 0.0;      // beam charge to t_now
  real      i_rect_last  = 0.0;
  real      v_rec_last   = 0.0;      // V_REC at the pin after the last step
  real      t_now        = 0.0;
  realtime  stepped      = 0.0;      // simulation time of the last step, for the testbenches
  real      t_p1_end     = -1.0;     // end of the last P1 conduction
  real      t_p2_zero    = -1.0;     // inductor current zero while P2 conducted
  real      t_trig_due   = 0.0;
  real      t_latch      = 0.0;
  logic     trig_pending = 1'b0;
  logic     latch_pending = 1'b0;
  logic     latch        = 1'b0;     // handover latch, the ZERO of the sequencer
  logic     trig         = 1'b0;
  logic     vm           = 1'b0;
  logic     armed        = 1'b0;
  logic     p2_open      = 1'b1;
  logic     tg1          = 1'b0;     // switch states held over each step
  logic     n1           = 1'b1;
  logic     n2           = 1'b1;
  logic     held         = 1'b0;

  // Totals since time zero, read by the testbenches
  real      e_store      = 0.0;      // energy into C_STORE
  real      q_store      = 0.0;      // charge into C_STORE
  real      q_inductor   = 0.0;      // charge through L_EXT
  real      q_chip       = 0.0;      // charge from V_CHIP

  // BEAM CHARGE
  // IBEAM is integrated as it is held between its changes, by a process of its own. The charge
  // up to any time then comes out the same whether the source's update or a step of the
  // integrator runs first in that time step.
  real      beam_q       = 0.0;      // charge to beam_t
  real      beam_i       = 0.0;
  real      beam_t       = 0.0;

  initial begin
    beam_i = IBEAM;
    forever begin
      @(IBEAM);
      beam_q = beam_charge(now());
      beam_i = IBEAM;
      beam_t = now();
    end
  end

  // Simulation time in seconds. $realtime is read into a variable first, because Verilator
  // 5.046 truncates it to whole time units in a product with a real constant.
  function automatic real now();
    realtime t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  function automatic real beam_charge(input real t);
    return beam_q + beam_i * (t - beam_t);
  endfunction

  // INTEGRATOR
  // The step is 10 ns while TG1 is closed or L_EXT carries current, and 1 us otherwise. A
  // change of the sequencer's outputs or of the latch ends the step at once, so the ring and
  // the transfer start and stop on the clock edge, and a step ends where the latch sets. A
  // second wake in the same time step only samples the switches again, so the states held over
  // the next step do not depend on which process ran first.
  //
  // The timer of each step runs in a process of its own and is left to run out when a change
  // ends the step early. A fork disabled at every step costs Verilator time in proportion to
  // the steps already taken.
  event step_due;
  int   step_id = 0;

  always begin
    advance(now());
    step_id++;
    fork
      step_timer(step_id, step_length());
    join_none
    @(step_due or tg1_on or n1_on or n2_on or hold or latch);
  end

  task automatic step_timer(input int id, input real length);
    #(length * 1e9);
    if (id == step_id)
      -> step_due;
  endtask

  function automatic real step_length();
    real length;
    length = (tg1 || i_l != 0.0) ? STEP_FAST : STEP_SLOW;
    if (latch_pending && t_latch - t_now < length)
      length = t_latch - t_now;
    return length > 1e-12 ? length : 1e-12;
  endfunction

  task automatic sample_switches();
    if (tg1_on !== 1'b1) begin
      latch         = 1'b0;
      latch_pending = 1'b0;
    end
    tg1  = (tg1_on === 1'b1) && !latch;
    n1   = (n1_on !== 1'b0) && !latch;
    n2   = (n2_on !== 1'b0) || latch;
    held = (hold === 1'b1);
  endtask

  task automatic advance(input real t);
    real dt;
    real q_beam;
    real i_in;
    real i_rect;
    real v_rec;
    real v_lx1;
    real v_lx2;
    real r_path;
    real v_store_last;
    real t_cross;
    logic lx2_free;

    dt = t - t_now;
    if (dt > 0.0) begin
      t_now = t;

      // CHARGE ON CP FROM THE BEAM
      q_beam      = beam_charge(t);
      i_in        = (q_beam - q_beam_last) / dt;
      q_beam_last = q_beam;
      v_beam      = v_beam + i_in * dt / cp;

      // RING AND TRANSFER THROUGH L_EXT
      // Where N1 is closed outside the ring (parked after a reset), the loop through N1 and N2
      // is taken as r_ring, the nearest of the fitted resistances.
      v_lx1    = tg1 ? polarity * v_beam : 0.0;
      lx2_free = !n1 && i_l <= 0.0 && p2_open;
      v_lx2    = n1 ? 0.0 : v_store;
      r_path   = r_ext + (n1 ? r_ring : r_transfer);
      if (lx2_free)
        i_l = 0.0;
      else
        i_l = (i_l + dt / l_ext * (v_lx1 - v_lx2)) / (1.0 + dt * r_path / l_ext);
      if (tg1)
        v_beam = v_beam - polarity * i_l * dt / cp;
      q_inductor = q_inductor + i_l * dt;

      // A current left circulating in the parked switches (after a reset in the ring) decays
      // without end in this form, so it is cleared below 1 nA to let the step grow again.
      if (!tg1 && n1 && n2 && i_l < 1e-9 && i_l > -1e-9)
        i_l = 0.0;

      // P2 ACTIVE DIODE
      // P2 conducts while the current flows into V_STORE and opens t_p2_off after its zero.
      i_p2 = 0.0;
      if (!n1) begin
        if (i_l > 0.0) begin
          p2_open   = 1'b0;
          t_p2_zero = -1.0;
        end else if (!p2_open) begin
          if (t_p2_zero < 0.0)
            t_p2_zero = t_now;
          if (t_now - t_p2_zero >= t_p2_off) begin
            p2_open = 1'b1;
            i_l     = 0.0;
          end
        end
        i_p2 = p2_open ? 0.0 : i_l;
      end else begin
        p2_open = 1'b1;
      end

      // P1 REGULATED DROP
      // Backward Euler on Cp, so the step may exceed the RC of Cp and P1.
      i_p1  = 0.0;
      v_rec = polarity * v_beam;
      if (!held && v_rec > v_store + v_p1) begin
        i_p1   = (v_rec - v_store - v_p1) / (dt / cp + r_nvc + r_p1);
        v_beam = v_beam - polarity * i_p1 * dt / cp;
      end

      // C_STORE AND ITS LOAD
      v_store_last = v_store;
      v_store      = v_store + (i_p1 + i_p2) * dt / cstore;
      e_store      = e_store + 0.5 * (v_store + v_store_last) * (i_p1 + i_p2) * dt;
      q_store      = q_store + (i_p1 + i_p2) * dt;
      if (r_load > 0.0)
        v_store = v_store / (1.0 + dt / (r_load * cstore));

      // QUIESCENT CURRENT FROM V_CHIP
      q_chip = q_chip + i_q * dt;

      // NVC COMPARATOR
      // Frozen by HOLD. The pairs swap t_nvc after PA - PB changes sign.
      if (!held && v_beam * polarity < 0.0) begin
        swap_wait = swap_wait + dt;
        if (swap_wait >= t_nvc) begin
          polarity  = -polarity;
          swap_wait = 0.0;
        end
      end else begin
        swap_wait = 0.0;
      end

      // VM
      if (i_p1 > 0.0) begin
        vm       = 1'b1;
        t_p1_end = t_now;
      end else if (vm && t_now - t_p1_end >= t_p1_off) begin
        vm = 1'b0;
      end

      // DETECTOR
      // A fall of the rectified beam current through zero is the end of P1 conduction where P1
      // conducted in this half cycle, and the peak of V_REC where it did not.
      v_rec  = polarity * v_beam;
      i_rect = polarity * i_in;
      if (vm)
        armed = 1'b1;
      if (v_rec < V_LOW) begin
        armed        = 1'b0;
        trig_pending = 1'b0;
        trig         = 1'b0;
      end else if (i_rect_last > 0.0 && i_rect <= 0.0 && !trig && !trig_pending) begin
        if (armed) begin
          trig_pending = 1'b1;
          t_trig_due   = t_now + t_trig_zero;
        end else if (v_rec > V_FLOOR) begin
          trig_pending = 1'b1;
          t_trig_due   = t_now + t_trig_peak;
        end
      end
      if (trig_pending && t_now >= t_trig_due - 0.5 * STEP_FAST) begin
        trig_pending = 1'b0;
        trig         = 1'b1;
      end
      i_rect_last = i_rect;

      // ZERO COMPARATOR AND HANDOVER LATCH
      // The comparator watches V_REC at the pin while TG1 is closed. The latch sets t_zero after
      // the crossing, taken between the two ends of the step.
      v_rec = rec_pin();
      if (tg1 && !latch && !latch_pending && v_rec < v_zero) begin
        t_cross = t_now;
        if (v_rec_last > v_zero)
          t_cross = t_now - dt * (v_zero - v_rec) / (v_rec_last - v_rec);
        t_latch       = t_cross + t_zero;
        latch_pending = 1'b1;
      end
      if (latch_pending && t_now >= t_latch - 1e-12) begin
        latch_pending = 1'b0;
        latch         = 1'b1;
      end
    end

    sample_switches();
    drive_pins();
    stepped = $realtime;
  endtask

  // PINS
  function automatic real rec_pin();
    return polarity * v_beam - r_nvc * (i_p1 + (tg1 ? i_l : 0.0));
  endfunction

  task automatic drive_pins();
    VREC       = rec_pin();
    v_rec_last = VREC;
    PA         = polarity > 0 ? v_beam : 0.0;
    PB         = polarity > 0 ? 0.0 : -v_beam;
    VSTORE     = v_store;
    LX1        = tg1 ? VREC : 0.0;
    LX2        = n1 ? 0.0 : (p2_open ? LX1 : v_store);
    trig_out  <= trig;
    vm_out    <= vm;
    zero_out  <= latch;
  endtask

endmodule

Design review
=============

The plan was reviewed from the specification and the architecture alone, by reading and hand
calculation. Each row below is a failing case that the review showed, with the fix taken into the
plan and the test or run that covers it. A second review of the plan added rows 10 to 13, and
the review of the first cut of the channel added rows 14 to 21, the first CI run on the
drawn blocks row 22, and the sequencer bench row 23. Runs of the released channel outside the
rows' point, and the review of the plan that closes the ring on V_REC, added rows 24 to 34. The
column "Test or run" names benches of ``signoff/hadsece.toml`` and runs in the Recorded runs. Where the covering run does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - High-side body effect at ss_cold raises the NVC and TG1 resistance five times at the start
       of the ring, so 8 ohm switches leave 62 mV on Cp at count 51.
     - Blocks extraction_residual
     - Residual budgeted at 50 mV at ss_cold, about 1.25 ohm per switch at V_REC = 0. The figure
       is V_REC 1 us after TG1 and N1 open.
     - ``extract`` at every corner (44.9 to 45.9 mV). The sweep of loop resistance against V_REC
       is not run yet.
   * - 2
     - The tracking bench without Cp turns the charge injected at each NVC swap into spikes of
       hundreds of mV.
     - Blocks tracking as benched
     - 17 nF across PA-PB behind the 1 kohm source, and the pairs swap with overlap.
     - ``track`` prints the time of its maximum. The run at tt with and without the 17 nF is in
       the Recorded runs, section Tracking without Cp (137 mV worst without it, 6.8 mV with it).
   * - 3
     - The tracking error is twice the comparator error, so a 2 mV sigma fails at 3 sigma in some
       of 30 samples.
     - Degrades margin
     - Offset sigma 1.2 mV or less, delay 10 us at 1 mV, hysteresis 1 mV or less.
     - ``track`` with 30 samples at every corner. The 300-sample run at tt on the schematic (1.81
       to 8.65 mV, sigma 1.30 mV) is in the recorded runs.
   * - 4
     - A junction P2 on LX2 is the emitter of the vertical PNP, so most transfer current goes to
       the substrate while ngspice shows a pass.
     - Blocks sece_gain on silicon
     - P2 is an active diode. No p+ on LX2 can forward-bias, and a forward-biased p+/n-well
       junction is drawn as sky130_fd_pr__pnp_05v5.
     - ``harvest`` and ``extract`` print the charge into VSTORE against the inductor charge
       during the transfer. ``sece`` holds eta at 0.6 or more (0.84 to 0.88).
   * - 5
     - P1 switched by an untrimmed comparator turns off early at ff_hot, turns on again, or
       returns charge from C_STORE.
     - Blocks vm_energy, p1_single_turn_on
     - P1's gate is regulated to hold V_REC - V_STORE at a positive few mV while current flows.
       HOLD forces P1 off, and an extraction starts only while VM is low.
     - ``p1`` at every corner, with the detector on VM_H and a HOLD_H pulse after the current
       zero. A 10-sample run of ``p1`` at tt is in the Recorded runs,
       section P1 under mismatch.
   * - 6
     - A late or inaccurate SoC clock costs energy and residual, and COUNT read mid-write can
       swing V_REC to -1 V.
     - Blocks harvest rows with a real clock
     - CLK_REQ rises with VM, CLK runs within 50 us and 1%, COUNT and SECE_EN are latched once
       per extraction.
     - Benches start the clock 2 us after CLK_REQ. CLK_REQ now rises with TRIG (see the design
       notes). The 4.04 MHz case is row 13. The 50 us start and the mid-write COUNT test are not
       run yet.
   * - 7
     - A 1 ms ramp can start the core through wire loads, so the start-up branch is not shown.
     - Start-up not shown
     - Rows for the zero-current state and a 100 ms ramp.
     - ``startup`` at every corner. With the start-up injector removed the zero-state case never
       starts (hand run, recorded in the design notes). The planted fault is not built yet.
   * - 8
     - With VDIG absent the up-shifters can close TG1 with N1 or N2 while VCHIP ramps.
     - Blocks power-up
     - Power-good from the bias holds every driver off, and each shifter defaults to off.
     - ``powerup`` at every corner with the row powerup_gates_off (0.038 to 0.053 V).
   * - 9
     - Floating LX nodes ring for 2 ms after each transfer, and the CPU count left out faults and
       analog configurations.
     - Degrades CI time
     - N1 and N2 park LX1 and LX2 at VSS. VM-SECE is measured over one cycle from Cp = 0.
     - CPU time of every bench at tt in the Recorded runs, sections CPU time of CI and
       CPU time of the first cut. Several benches exceed twice the plan's line, which the same
       sections record. Every deck runs on one thread, and CI on a clean clone of commit
       0b630cc took 29.2 minutes on 8 cores.
   * - 10
     - A reset or a loss of power-good during the ring leaves the inductor current no path at
       LX2, which then rises far beyond its pin range.
     - Blocks safe operation
     - Reset keeps N1 and N2 closed and opens TG1 and P2. An LX2 clamp acts whenever N1 and P2
       are both open.
     - ``sece`` rows on the LX2 peak at the handover and with every control low at clock 50
       (1.62 to 1.72 V against 2.0 V). ``extract`` and ``harvest`` print the LX2 peak.
   * - 11
     - A peak-triggered extraction can be lost when TRIG is a pulse that ends before the clock
       starts, or a level that the stopped sequencer never sees fall.
     - Blocks the peak case
     - TRIG stays high until V_REC is back near zero. The sequencer arms again asynchronously
       when TRIG falls, and requests the clock from TRIG.
     - ``peak`` counts extractions over four half cycles at Vp,oc 0.5 V (row peak_extractions).
   * - 12
     - P1's regulation voltage can go negative at 3 sigma, so P1 returns charge from C_STORE.
     - Blocks vm_energy under mismatch
     - The regulation amplifier is sized so that the regulation voltage stays positive at
       3 sigma.
     - ``p1`` prints the reverse charge (3 pC at every corner, 2 to 5 pC over 10 samples at tt).
       Harvest under mismatch is not run yet and stands in the pending list.
   * - 13
     - A clock 1% fast opens TG1 and N1 about 0.5 cycle early, adding about 18 mV of residual.
     - Degrades extraction_residual
     - Lower loop resistance, row 18. The clock tolerance stays 1%.
     - Row extraction_residual_fast_clock at every corner.
   * - 14
     - The detector's decision depended on the time step: ``p1`` at ff_hot with a 2 us maximum
       step gave one early TRIG, which only a 0.5 us step hid.
     - Blocks trigger_never_early on silicon
     - The armed state is held on a starved keeper and set only while VM_H is high, so the
       VM_H side of the trigger dominates by construction.
     - ``p1`` and ``pkd`` at 2 us (the rows p1_no_early_trigger and trigger_never_early) and at
       0.5 us (the rows ending in _short_step) at every corner, and 10 mismatch samples at every
       corner (the rows ending in _mismatch).
   * - 15
     - P1 ran out of overdrive at V_STORE 1.5 V: 97 mV of drop at 36 uA and 127 mV at 79 uA at
       ss_cold, so V_REC left its pin range.
     - Blocks the V_STORE range
     - P1 is widened and its turn-on sped up at V_STORE 1.5 V.
     - Row p1_drop_at_top_of_range (49 nF, 160 Hz, 79 uA, V_STORE 1.5 V) at every corner.
   * - 16
     - The ``p1`` bench was written for 120 Hz, so 160 Hz showed a false early TRIG and 90 Hz
       ended before the current zero.
     - Hides faults across the frequency range
     - Every time of the bench is derived from freq.
     - Row p1_single_turn_on_frequency at 90 and 160 Hz at every corner.
   * - 17
     - With VDIG lost after power-good both shifter inputs sit low, so a shifter held TG1 and N1
       closed and HOLD_H high for as long as VDIG was absent.
     - Blocks safe operation
     - A VDIG-present detector gates every shifter together with PG_H.
     - Bench ``vdigloss`` (VDIG lost in the ring) with the rows vdig_loss_in_ring,
       vdig_loss_gates_off, vdig_loss_lx2_high and vdig_loss_lx2_low at every corner.
   * - 18
     - The residual was close to its limit at the edges: 63.4 mV at ss_cold with a 4.04 MHz
       clock.
     - Blocks extraction_residual_fast_clock
     - NVC switches 5 mm each, TG1 and N1 4 mm each. The inductor's series resistance sets most
       of the rest, about 51 mV with ideal switches.
     - Row extraction_residual_fast_clock, now at every corner. The runs at
       1 us and 2 us maximum steps are in the design notes.
   * - 19
     - After P2 opened, LX2 rang to -0.53 V on its pad until N1 parked it at the end of COUNT
       clocks, forward-biasing N1's drain junction.
     - Degrades robustness (substrate injection beside nanoamp circuits)
     - N1 closes once P2 has conducted and stayed open for 40 to 120 ns.
     - Row lx2_parked_after_transfer (``extract``) at every corner.
   * - 20
     - The channel benches started from an operating point that needed gmin stepping. Where it
       failed, the .ic on C_STORE was lost and the energies were measured at 0.905 V.
     - Hides wrong figures
     - Every channel bench starts with ``uic`` from a set state and prints V_STORE at the start
       of its window.
     - Rows harvest_store_start, extract_store_start, peak_store_start,
       range_small_store_start and range_large_store_start, each within 10 mV.
   * - 21
     - The channel had been run at the rows' point only, not over the stated ranges of Cp,
       frequency and V_STORE.
     - Hides faults at the edges of the range
     - Bench ``range`` (VM-SECE over one cycle at any point).
     - Rows range_small_beam (17 nF, 160 Hz) and range_large_beam (49 nF, 90 Hz) at every
       corner. ``make range-sweep`` (both crossings of Cp and frequency, and V_STORE 0.8 and
       1.5 V, at every corner) is recorded in the recorded runs.
   * - 22
     - Two mismatch samples of the extracted NVC at tt read 116.9 and 34.9 mV of tracking error
       at the bench's 2 us step, and 4.6 and 5.3 mV at 1 us.
     - Blocked tracking on the drawn NVC
     - The error came from the trapezoidal rule, not from the comparator. The NVC holds Cp
       against VSS through 0.6 ohm, a 10 ns time constant, and the trapezoidal rule keeps such a
       node ringing undamped at a 2 us step. At a swap the ringing current landed on Cp. The
       tracking benches now integrate with Gear at the same 2 us step.
     - Row tracking (30 samples at every corner, extracted NVC). The same 30 samples at tt with
       Gear at 2 us and at 1 us are in the recorded runs.
   * - 23
     - RST_N set the sequencer's armed flag while TRIG was high, so a reset inside a ring started
       a new extraction at its release with current still in L_EXT. In the model a 3 us reset
       drove PA or PB to -0.469 V, past the pin limit of -0.3 V.
     - Degrades robustness (substrate injection at a reset)
     - No extraction starts after a reset until the sequencer has sampled TRIG low. It requests
       the clock until then.
     - Sequencer bench (checks on the restart and the lowest beam pin after a reset in the
       ring), row logic_bench.
   * - 24
     - The ring ended after COUNT clocks whatever V_REC did, so the residual grew with V_STORE,
       with the clock's error and with a Cp that COUNT was not set for: 72.9 mV at V_STORE 1.5 V
       with a 4.04 MHz clock (74.8 mV at ss_cold), 60.4 mV with ss devices at 70 C and 3.0 V,
       and 68.5 mV at 49 nF, 160 Hz, V_STORE 1.5 V with COUNT 65 and an exact clock.
     - Blocks the specification's 60 mV away from the rows' point
     - A zero comparator on V_REC, biased only while TG1 is commanded closed, sets a handover
       latch that opens TG1 and N1 and closes N2 at once. The sequencer follows at the
       synchronised ZERO, or at COUNT + 4 clocks where no zero comes.
     - Rows ring_end_slow_clock, ring_end_low_store, ring_end_high_store, ring_end_small_beam,
       ring_end_large_beam and ring_end_long_count at the corner where ``make ring-sweep``
       found each worst, extraction_residual and extraction_residual_fast_clock at every corner.
       The sweep is in the recorded runs, section End of the ring over the range. The slow
       devices at 70 C and 3.0 V, where the open-loop ring read 60.4 mV, were not run again.
   * - 25
     - COUNT 51 on a 17 nF beam rang V_REC to -0.47 V before the opening, and PA and PB to
       -0.555 V and LX1 to -0.575 V.
     - Degrades robustness (substrate injection beside nanoamp circuits)
     - The handover latch ends the ring at the zero of V_REC whatever COUNT says.
     - Rows ring_end_long_count, ring_end_long_count_pa, ring_end_long_count_pb and
       ring_end_long_count_lx1 (floors of -0.1 V).
   * - 26
     - At ss_cold, 49 nF, 160 Hz and V_STORE 1.5 V, LX2 reached 2.75 V 1.7 us after TG1
       opened, against V_STORE + 0.8 V, because P2's comparator was enabled only at the
       handover and the clamp carried the current through its 80 ohm (312 nJ a cycle against
       327 nJ at tt).
     - Breaks the pin range of LX2
     - P2's comparator and the clamp comparator are biased from the rise of TG1_ON, so they have
       settled by the zero, and their outputs are gated by the latch.
     - Row lx2_high_at_top_of_range at ss_cold, rows extract_lx2_high and lx2_high_at_handover
       at every corner, and the LX2 figures of ``make ring-sweep``.
   * - 27
     - With VDIG or power-good lost in the ring the shifters opened every switch, so the coil
       current had no path at LX1, which fell to -0.587 V for 4.8 us (9.3 nC), and to -0.656 V
       in the SECE fault case at ss_cold, 49 nF, V_STORE 1.5 V.
     - Degrades robustness (substrate injection)
     - Without VDIG or power-good N1 and N2 close wherever V_CHIP drives their gates and TG1
       and P2 open, so the current circulates in N1 and N2. N2 closes before TG1 opens.
     - Rows vdig_loss_lx1_low, vdig_loss_lx2_low and the same with VDIG lost 3 us before the
       zero (vdig_loss_late_*), and the VDIG and power-good loss cases of ``sece``. The case in
       which the sequencer itself drops TG1_ON, N1_ON and N2_ON together inside the ring still
       takes LX1 to -0.60 V and LX2 to -0.32 V at tt, and its rows sece_fault_lx1_low and
       sece_fault_lx2_low are open.
   * - 28
     - With V_CHIP absent the unpowered NVC leaves only the low-side junctions, so the beam
       swings PA or PB to twice Vp,oc (3.12 V at 1.6 V), which for a 3 V beam is more than the
       5.5 V that the gate oxides are rated for.
     - Breaks the gate rating at the top of the input range
     - A shunt NMOS on each of PA and PB, whose gate charges from the pin through three long
       diodes and is held at VSS by V_CHIP. A stack of diode-connected PMOS could not both hold
       148 uA under 5.5 V at ss_cold and leak under 10 nA at 1.8 V at ff_hot.
     - Rows unpowered_gate_stress (49 nF, 160 Hz, Vp,oc 3 V) and
       unpowered_gate_stress_small_beam (17 nF). Without the clamp the bench read 4.79 to
       5.23 V, and 5.89 V at Vp,oc 3.5 V.
   * - 29
     - A zero comparator that opens TG1 and N1 on its own while P2 and the clamp still follow
       the sequencer leaves both off for the 0.5 to 0.75 us that ZERO takes through the
       synchroniser, and the 9 mV step of V_REC when TG1 opens makes its output a short pulse.
     - Breaks function and pin safety
     - One handover latch drives TG1, N1, N2, P2's enable and the clamp's term and timer, and is
       the ZERO of the sequencer. It clears when TG1_ON falls, or from the defaults.
     - ``sece``, in which the sequencer follows three clocks after the latch, with LX1 and LX2
       rows. The channel benches ``extract`` and ``vdigloss`` at every corner.
   * - 30
     - COUNT + 4 does not fit a 7-bit ring counter at COUNT 124 to 127, so the ring either wraps
       to a ceiling of 1 to 3 clocks or never ends without ZERO.
     - Breaks function at legal COUNT values
     - The ring is counted in 8 bits.
     - Sequencer bench with COUNT 123, 124 and 127, each with and without ZERO (row
       logic_bench).
   * - 31
     - The new range, clock and pin cases at three corners would add 80 to 100 CPU minutes to a
       CI run already at 28.5 minutes on 8 cores.
     - Degrades the 30-minute aim
     - Each new range case, and the range rows, run at the corner where a recorded three-corner
       sweep found them worst. The whole matrix stays a make target.
     - CPU time of the CI run, in the recorded runs, section CPU time of CI.
   * - 32
     - An energy audit cannot resolve a 20 nA injection from V_CHIP, because the resistive loss
       between the pins and C_STORE is larger than 20 nA at 1.2 V for a cycle.
     - Degrades margin of every energy row
     - The audit is on charge. The charge into C_STORE must stay below the charge that the
       beam delivers (source charge less what Cp keeps) plus 20 nA over the window.
     - Rows charge_audit_p1 and charge_audit_vm at every corner, and at Vp,oc 3 V
       (charge_audit_p1_large, charge_audit_vm_large).
   * - 33
     - Once N1 and N2 default to closed without VDIG, the rows vdig_loss_gates_off and
       powerup_gates_off, which held every switch gate below 0.3 V, fail by construction, and
       LX1 floors copied from LX2's -0.7 V would pass the very fault they guard.
     - Two met rows would fail, and the LX1 fix would go unverified
     - The two rows are replaced by powerup_switches_open and vdig_loss_switches_open (TG1 and
       P2 at most 0.3 V above their sources) and powerup_parks_closed and
       vdig_loss_parks_closed (N1 and N2 within 0.3 V of V_CHIP once power-good has risen), and
       LX1 and LX2 have floors of -0.1 V wherever L_EXT carries current.
     - ``powerup`` and ``vdigloss`` at every corner, and the LX rows of ``extract`` and
       ``sece``.
   * - 34
     - The datasheet's tracking, bias-restart and LX2-peak figures hold only under their benches'
       conditions (Cp at the pins, start-up node low, steps over the handover).
     - Misleads a user
     - Conditions stated, LX2 figures withdrawn.
     - No covering run, documents only.

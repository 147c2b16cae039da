Design notes
============

Each note is a failure met while the first cut of the channel was designed, with its cause and
the fix. Figures are from the schematic with estimated wire loads, taken at the time of the fix
from hand runs of the block's own decks or from ``signoff sim`` of the bench named in the note.
CI does not repeat them. The figures that CI holds are in the README.

Bias
----

Power-good rose too early
   On a 100 ms ramp PG_H rose at V_CHIP = 0.9 V, because the delay capacitor charged as soon as
   the core ran. We added a supply detector (two PMOS gate drops and one NMOS at a tenth of the
   core current), so PG_H now rises near 2.2 to 2.7 V over the corners.

Settle measure passed a dead core
   Measuring against 90% of the final current passed a core that never started, because the
   final current was near zero. A case that ends below 25 nA now reports its whole window. With
   the start-up injector removed, the zero-state case then fails at every corner, as it must.

Power-good time read from noise at power-up
   On a ramp PG_H and V_CHIP both start at 0 V, so comparing PG_H with half of V_CHIP went by
   the sign of numerical noise at t = 0. The shared start-up measurement now reads PG_H only
   where V_CHIP is above 0.5 V.

Negative-voltage converter
--------------------------

Comparator chatter on slow crossings
   At 4 uV/us kickback from the second stage toggled the output several times. About 0.7 mV of
   hysteresis from a sub-nA injection stopped it. The second comparator below needs only
   0.2 to 0.3 mV.

Comparator delay of 23 us and offset sigma of 1.41 mV
   The first-stage output had to climb from near 0 V to the trip point of the second stage, on
   about 20 fF with 2 nA. The comparator now has a 1200 um2 input pair with diode loads that
   bound its swing, a second preamplifier, and a cascoded decision stage whose output is clamped
   near its trip point. The delay at 1 mV is 5.7 to 8.7 us over the corners, and the offset
   sigma is 0.69 mV from 20 samples at tt.

Mirror ratios off by up to three times
   Narrow devices fall in other model bins with other thresholds, so ratios made by width fail
   in weak inversion. Every ratio is built from the W = 4 um, L = 4 um unit of the IB diode.

Devices longer than 20 um refused
   The kit has no bin above L = 20.2 um. Long devices are series stacks of L = 20 um devices.

Switch sizes outside the model bins
   A single 2500 um device was refused by the kit's binned models. The switches are W = 500 um
   with 50 fingers and m = 5.

Hysteresis smaller than stated
   The 32-device stack gave 0.13 to 0.15 mV of hysteresis in a hand-run triangle bench, not the
   0.2 to 0.3 mV stated for it. It is replaced by a two-device source into the mirror diode of
   the decision stage, which gives 0.77 mV at tt and 0.99 mV at ss_cold.

Slow comparator in the drawn NVC
   The decision node o4 carried 150 fF of drawn wire against its 12.5 nA pull-up, so the swaps
   came about 40 us late. The spines were moved and the rows reordered, which brought o4 to
   39 fF. The drawn comparator still swaps 25 to 35 us after the zero crossing at ss_cold,
   against 8 us on the schematic and the 10 us budget, and tracking holds regardless (row
   tracking on the extracted NVC).

Chatter of the faster drawn comparator
   With the slow node mended, the drawn NVC chattered at ss_cold with 0.26 mV of hysteresis
   (158.6 mV of tracking error) and at a 50 mV peak with 0.5 mV (47 mV). The two-device source
   stops both: 5.94 mV at ss_cold and 3.62 mV at 50 mV (extracted, nominal).

DRC of the first drawing
   The body rail had been built from the generator's 0.03 um metal1 sliver (met1.1, met1.2),
   rings of unequal height abutted (licon.2, li.3), and HVNTM and n-well notches broke
   hvntm.2, nwell.2a and nwell.8. Rings are now 0.4 um apart, the rail is drawn in full and one
   n-well covers each PMOS row.

Channel benches three times slower on the drawn blocks
   Magic extracts each of the 2,000 switch fingers as its own device, and every channel bench
   ran about three times longer on the extraction (harvest over 21 CPU minutes at tt). The
   channel is now simulated on the extraction with parallel fingers merged back into devices
   of at most 50 fingers (``make extract``), which LVS and PEX accept. The extracted ``extract``
   bench then costs about 2.4 CPU minutes at tt, as on the schematic.

Tracking error from trapezoidal ringing on Cp
   Two of 30 mismatch samples of the extracted NVC at tt read 116.9 and 34.9 mV of tracking
   error. Before the swap, PA alternated between +0.53 and -0.53 mV at every 2 us time point,
   about 0.9 mA through the conducting low-side switch. The NVC holds Cp against VSS through
   0.6 ohm, a 10 ns time constant, and the trapezoidal rule does not damp a mode that fast at a
   2 us step. When the swap changed which switch held PA, the ringing current of the last point
   landed on Cp and PA jumped to -58 mV, which no charge in the circuit supplies. At a 1 us step
   the ringing happened to be small and the samples read 4.6 and 5.3 mV. Gear integration gives
   4.5 and 4.9 mV at 2 us and 4.7 and 5.0 mV at 1 us, and it moves the other samples by 0.4 mV
   at most, so the comparator itself is not step-sensitive. The tracking benches now use Gear, with the
   step unchanged. The channel benches gave the same energies within 0.15% with either method,
   so they keep the trapezoidal rule.

Active diode
------------

Turn-on overshoot of 218 mV
   A 50 nA common-gate stage slewed P1's gate into 10 pF. The stage now runs at 100 nA, and a
   12 Mohm and 7.2 pF zero gives the gate an immediate step.

Current drawn from VREC near zero
   The NMOS sinks left saturation below about 80 mV and drew 60 to 80 nA from VREC. The stage
   current and the VREC sink are now enabled only above about 0.6 V on VREC.

Second turn-on at V_STORE = 0.8 V, ff_hot
   With the reference branch also gated, leakage raised P1's gate. The reference and the
   VSTORE sink stay on.

No VM_H at V_STORE = 1.5 V
   The replica drain sat at V_STORE, above the inverter threshold. VM_H is now read by a PMOS
   against a 14 nA sink.

Double VM_H edge at ff_hot
   Starving the first VM_H inverter caused 45 uA of shoot-through and a second edge. It is a
   plain long-L inverter again.

P1 ran out of overdrive at V_STORE 1.5 V
   At ss_cold, 49 nF and 160 Hz the drop reached 99 mV. The 100 nA stage had to slew P1's gate
   about 1.4 V into 7.2 pF through 12 Mohm, so turn-on took about 60 us, and once on, one
   W = 40 um P1 needed its gate at 2.94 V and still dropped 20 to 25 mV at 75 uA. P1 is now four
   rows of W = 40 um, the common-gate stage runs at 200 nA, and the zero is 8 Mohm with 5.5 pF.
   The drop at V_STORE 1.5 V is 18 to 27 mV over the corners on the extracted diode (``p1`` with
   the at-values of the row p1_drop_at_top_of_range).

Phase margin lost to the faster stage
   The wider P1 and faster stage cut the schematic phase margin from 70.5 to 51.4 degrees with
   the old 12 Mohm and 7.2 pF. The smaller 8 Mohm and 5.5 pF gives 56.1 degrees on the
   schematic and 52.8 degrees on the extracted diode (ff_hot, 49 nF, 2 uA), against 45.

Loop-gain probe read the wrong sign
   The first p1loop bench had its injection source positive on the stage side, while the
   formula assumes the gate side, which gave a false gain of about -5 dB at high frequency and
   margins 5 to 50 degrees too high. The probe was turned round before any figure was kept.

p1loop lost its operating point
   An ideal current into V_REC left ngspice without a DC solution, and its transient fallback
   had P1 off. The beam is now a source behind 1 Mohm with a nodeset, and the bench prints no
   margin unless P1 carries ibeam.

Long sense wires in the first diode floorplan
   The conduction-sense nets carried 150 to 290 fF of drawn wire against the 5 fF estimated,
   TRIG came 137 to 160 us after the current zero, and P1 turned on twice at 90 Hz. The rows
   are now aligned so that the sense devices sit beside the spines, with 22 to 36 fF on those
   nets.

p1 bench written for 120 Hz
   The half period, the quarter period and the stop time were numbers, so 160 Hz showed a false
   early TRIG and 90 Hz ended before the current zero. They are derived from freq, and HOLD_H
   rises 150 us after the current zero, the latest TRIG that the rows allow.

Detector
--------

False TRIG after the zero comparator released
   The followers cannot go below about 50 mV, so their difference misread the end of a half
   cycle as a peak. The peak path now arms only after V_REC was seen above the lagged copy while
   above about 0.4 V.

TRIG glitch as VM_H rose
   The latch was set before the trigger gate saw VM_H. The first fix delayed the latch's set
   input, by about 9 ns as it turned out. The armed state is now set only while VM_H is high
   (see the keeper note below).

Peak delay of 220 to 360 us
   The follower's systematic offset and the comparator's gain set the delay. A matched
   unfiltered follower cut the offset to 0.5 mV, and the lag capacitor is 4 pF.

Latch flipped on a long time step
   In the channel at tt TRIG rose at 1789.6 us, before P1 conducted, and started an extraction
   in the middle of the rise. The detector's latch nodes had almost no capacitance, so on a 2 us
   step the solver landed a latch in its other state without a truncation error to reject the
   step. Every latch node of the detector now carries its estimated wire load.

No TRIG at a 0.5 V peak
   The arming floor (an NMOS threshold near 0.4 V) never tripped, and the lag path needed about
   190 us at that amplitude. The lag path is replaced by a peak hold on 4 pF with one pair that
   both charges the hold and compares against it, so its offset cancels. The floor is a ratioed
   PMOS pair at about 0.19 V. The peak delay is now 75 to 122 us over the corners for 0.5 and
   1.0 V peaks.

Hold drooped at 10 V/s
   The reset switch to VSS leaked at 1 V. It now connects the hold to V_REC while V_REC is below
   about 25 mV, so it sees no voltage near the peak.

SECE switches
-------------

LX2 clamp held on against reverse current
   The clamp comparator's offset kept it on while 0.8 mA flowed back from C_STORE. Its input
   device is four times wider, which puts the trip point about 50 mV above V_STORE.

Clamp chatter and a 2.66 V overshoot
   With a low-resistance clamp LX2 re-rose faster than the comparator could follow. 80 ohm of
   res_high_po on the drain side holds LX2 above the trip point down to about 0.6 mA.

V_STORE shorted through N1 for a few ns at enable
   The idle mirror drains dumped charge into the comparator and fired its output early. The
   output is blanked for about 100 ns after enable, and a diode keeps the first stage within one
   gate drop of the reference gate.

Comparator offset up to -9 mV under mismatch
   Mirrors written with m share one mismatch draw, so each behaved as a single 4 um2 device.
   They are single W = 200 um, L = 2 um devices now, and the input pair is 40 um2 each.

Clamp too weak at V_STORE = 1.5 V, ss_cold
   The body effect left the clamp NMOS barely on, and LX2 reached 2.38 V. The clamp is 600 um
   wide.

Clamp fired during power-up
   Without bias the clamp comparator defaults to firing, so while V_CHIP ramped with N1 open it
   charged LX1 and LX2 to V_STORE and then oscillated at its trip point. The channel power-up
   run took over 10 CPU minutes. Inductor current can only exist after N1 has conducted, so the
   clamp is now armed for about 40 us after N1 is commanded open, by a timer that reads
   disarmed until the bias runs. The armed comparator's 10 uA during power-up is gone too.

LX2 rang below ground after the transfer
   After P2 opened at zero current, LX2 rang with L_EXT on its 20 pF pad at about 760 kHz,
   down to -0.53 V at tt, until N1 parked it at the end of COUNT transfer clocks. The swing
   forward-biased N1's drain junction into the substrate. N1 now closes as soon as P2 has
   conducted and then stayed open for 40 to 120 ns. The lowest LX2 from the opening to the
   park is now -2 to -16 mV in ``extract`` at the three corners (schematic).

A latch ended the transfer before it began
   The first version of that park used a NOR latch set by P2's drive. At ss_cold and ff_hot,
   with the bench's 20 ns maximum step, the latch settled in its other state within one step
   at the handover, N1 closed again at once, and the transfer efficiency fell to 0.005. The
   memory is now a dynamic node (SEEN, 50 fF) charged when the delayed P2 signal falls and
   cleared whenever the transfer is disabled, so no bistable stage is left in that path. The
   ``sece`` bench gives 0.86 to 0.88 at 20 ns and at 10 ns maximum steps (hand runs of its
   deck at ss_cold and ff_hot).

Shifters kept their state without VDIG
   With VDIG gone after power-good, both inputs of every up-shifter sit low, neither the set
   nor the reset path conducts, and a shifter kept TG1 and N1 closed and HOLD_H high. A
   VDIG-present detector (a 12 nA pull-up on V_CHIP against an NMOS gated by VDIG) now gates
   the shifters together with PG_H. In ``vdigloss`` TG1 opens 5.2 us (tt) and 7.7 us (ss_cold)
   after VDIG is lost in the ring, and every switch gate then stays within 0.12 V of its source.

Residual too close to its limit with a fast clock
   With 1.25 ohm switches the residual was 63.4 mV at ss_cold with a 4.04 MHz clock. The NVC
   switches are now 5 mm each and TG1 and N1 4 mm each, with drivers scaled to match. The
   fast-clock residual is 58.2 to 58.9 mV over the corners (``extract``, schematic), the same
   with a 1 us maximum step. Note that the residual is set mostly by the inductor's 13.8 ohm
   and the 1 ohm of beam leads, which delay the zero of V_REC by RC/2, and an ideal switch
   would still leave about 51 mV with the fast clock (hand calculation from the damped ring).

Channel and sequencer
---------------------

Initial state lost with a failed operating point
   The DC solution of the channel needs true gmin stepping, and in a harvest case at 49 nF and
   90 Hz source stepping failed too. ngspice then fell back to a transient operating point,
   dropped the .ic on C_STORE, and V_STORE started at 0.905 V. Every channel bench now starts
   with ``uic`` from a set state (supplies, C_STORE, the running bias core and power-good),
   so no operating point is solved at all, and prints V_STORE at the start of its window. The
   rows harvest_store_start, extract_store_start, peak_store_start and the range rows hold it
   within 10 mV.

Every clock edge counted twice
   An adc_bridge with a band between in_low and in_high passes an unknown level, and the RTL
   counts both 0 to X and X to 1 as rising edges, so COUNT = 51 gave 40 cycles. The bridges of
   the sequencer view have one threshold at VDIG/2.

Sequencer view lost after a reset
   Icarus cannot restart its simulation, so a second transient after ``reset`` (alterparam) finds
   no sequencer. The harvest bench runs VM-SECE and then VM-only in one transient, switching
   SECE_EN off after the second extraction.

One d_cosim instance at most
   A second Icarus instance is refused, and an Icarus instance beside a Verilator one crashed
   ngspice. The SoC clock of the benches is an XSPICE oscillator gated glitch-free by CLK_REQ.
   Its gated-off edges stay digital, so they cost the analog solver nothing.

Clock requested from VM cost 10 times the CPU
   Every analog clock edge costs about 25 time points of the whole channel. Requested from VM,
   the clock ran for the whole of P1 conduction (2.4 ms a half cycle). CLK_REQ now rises with
   TRIG. A clock that starts within the allowed 50 us removes about 34 pC from Cp before the
   extraction, under 0.1 nJ.

Residual of 84 mV from the beam leads
   The first channel benches had 10 ohm leads to the beam, which added 20 ohm to the ring and
   put the drop of 4.2 mA across them between Cp and the pins. The bench beam has 0.5 ohm leads,
   and V_REC 1 us after the opening is 44 mV at tt.

P1 conducted in reverse after each extraction
   When HOLD_H fell at the end of an extraction, P1's gate rose to 1.68 V with V_REC at 43 mV,
   and P1 charged Cp from C_STORE to 0.515 V. The next half cycle started from the wrong sign,
   and e_sece fell to 123.5 nJ at tt. The p1 bench never asserted HOLD_H, so it passed.
   HOLD_H had grounded the reference node of the common-gate stage as well as the gate, and the
   50 nA mirror needed tens of microseconds to restore it, while the 7.2 pF compensation charge
   pulled the gate up. The stage now reaches the gate through a transmission gate that HOLD_H
   and PG_H open, and the reference stays biased. The p1 bench applies a 26 us HOLD_H with V_REC
   pulled to 40 mV after the current zero. The charge returned from C_STORE is 3 pC at every
   corner, against 14 nC before.

False TRIG from one step across the VM_H edge
   With a 2 us maximum step, one trapezoidal step containing the VM_H edge flipped the
   detector's armed latch at ff_hot, and early_trigs read 1. At the accepted point armed was
   high while VM_H and its delayed copy were still low, and Gear integration gave the same, so
   the latch itself was marginal. A first workaround ran the p1 bench at 0.5 us. The armed state
   is now a 0.2 pF MIM node held by a 6 nA starved keeper and set only through switches gated
   by VM_H, so one 2 us step can move it by about 60 mV at most. ``p1`` and ``pkd`` run at 2 us
   again, with rows at 0.5 us beside them, and read no early TRIG at either step, at any corner
   or in 10 mismatch samples.

Peak latch dropped after the trigger under mismatch
   In 6 of 10 samples of ``pkd`` at ff_hot TRIG fell about 4 us after rising at the peak and
   rose again, and one sample held the peak latch halfway for 2 ms at 28 uA of supply current.
   The peak latch is now built like the armed one. The rows trigger_pulses and
   trigger_pulses_mismatch hold the number of TRIG pulses at exactly 3.

Trapezoidal kick when a hard switch let go
   The first keeper latch had unlimited set and clear switches. A clear switch holding the node
   carried about 2 mV of trapezoidal ringing, and when it opened inside one 2 us step that
   current stayed on the capacitor and moved the node from -0.17 V to +2.66 V, which gave two
   false TRIGs in one ff_hot sample. Set and clear are now limited to 50 nA by mirrors.

Fourth peak cut off by the end of the peak bench
   At ss_cold the fourth TRIG came 134 us after the peak at 16.667 ms and the run ended at
   16.8 ms. The run now ends at 17 ms, past the 150 us allowed for TRIG and the 50 us of clock
   start.

Extraction restarted by a reset inside the ring
   The sequencer's armed flag is set asynchronously while TRIG is low, and RST_N set it too. A
   reset during a ring, with TRIG still high, therefore left the sequencer armed, and at the
   release it started a new extraction while N1 and N2 were still returning the coil's current
   to VSS. The model showed PA or PB at -0.469 V after a 3 us reset and -0.183 V after 102 us.
   The synchroniser now resets to TRIG high, and a recovery flag that the reset clears is set
   only by a sampled low of TRIG, so no extraction starts before the next TRIG. The sequencer
   asks for the clock until then. In the sequencer bench the same reset now leaves the beam
   pins at 0 V and the next extraction runs normally.

Flow setup failure on CLK_REQ
   The first constraints gave TRIG and VM the SoC's 50 ns input delay, and the combinational path
   from TRIG to CLK_REQ also carries CLK_REQ's 50 ns output delay, which left -1.7 ns against the
   100 ns bound of an asynchronous input. TRIG and VM come from the detector on this die, so they
   now have no outside delay. Setup slack is 47.7 ns.

TG1's gate rose to 0.9 V during the V_CHIP ramp
   The handover logic delays the fall of TG1's command on a node that a weak PMOS pulls up and a
   capacitor to VSS holds. With VDIG absent during a 1 ms V_CHIP ramp that node started at 0 V,
   so the delayed command read "TG1 closed" until the PMOS could conduct, and TG1's gate followed
   V_CHIP to 0.66 to 0.88 V at tt, against the 0.3 V of powerup_switches_open. The capacitor now
   hangs from V_CHIP, as the clamp's arming node already did, and the gate stays at 0.027 V.

LX1 below VSS when a fault opened TG1
   With VDIG or power-good lost in the ring, the shifters opened every switch, so the coil
   current had no path at LX1, which fell to -0.59 V for 4.8 us (-0.66 V at ss_cold, 49 nF,
   V_STORE 1.5 V). N1 and N2 now default to closed and TG1 and P2 to open, and TG1 opens only
   once N2's gate is high, so LX1 stays within 40 mV of VSS at every corner. The case in which
   the sequencer itself drops all three commands inside the ring is not covered: N2 obeys its
   open command, and LX1 still falls to -0.60 V (rows sece_fault_lx1_low and
   sece_fault_lx2_low, open).

ZERO floats between two unpowered stages
   The latch reaches the sequencer through two inverters on VDIG, and the sequencer's input cell
   is on VDIG too, so with VDIG lost the net ZERO is held by nothing but leakage. ngspice then
   steps every 16 ns for the whole 300 us of the loss, and the vdigloss bench at tt took about
   15 minutes against 4 at the other corners (3151 time points in the 50 us after the loss,
   against 671 with the net held). An NMOS from V_CHIP's defaults that holds ZERO low while VDIG
   is absent was tried (commit 7193328). With it the operating point of the fit's SECE run failed
   its gmin stepping at ff_hot, dropped the .ic on Cp and C_STORE, and the fit stopped, so it was
   taken back. The fit now checks V_STORE at the start of that run. The net is still open.

Beam pins over the gate rating without V_CHIP
   Without V_CHIP only the leakage of the 5 mm NVC switches held PA and PB, whose gates float up
   to about 0.4 V, so a 3 V beam swung a pin to 4.8 to 5.2 V after an extraction (5.9 V at
   Vp,oc 3.5 V, ff_hot), against the 5.5 V rating of the gate oxides. A stack of four
   diode-connected PMOS could not hold 148 uA under 5.5 V at ss_cold (4.7 V already at W=100)
   and leak under 10 nA at 1.8 V at ff_hot (22 nA). Each pin now has an NMOS shunt whose gate
   charges from the pin through three long diodes, held off by V_CHIP. The stress is 3.3 V or
   less.

Unpowered window read the powered supply
   The first window of the unpowered bench opened at the start of the V_CHIP fall and took the
   still-powered V_CHIP itself as a gate voltage (3.28 V at tt). It now opens once V_CHIP is
   below 0.1 V. A first version that dropped V_CHIP in mid-conduction reached only 3.45 V,
   because the beam then swung from minus V_STORE, so the loss now comes just after an
   extraction, when Cp is empty.

Fit of the zero comparator within one time step
   The latch drives TG1's gate down within about 1 ns, and the fit's SECE run, at 10 ns steps,
   took one 8 ns step across both, so the interpolated opening read 0.1 ns before the latch and
   the fit stopped. A 1 ns step resolves the order but costs the fit 2 min 45 s of CPU a
   corner, so an opening less than 20 ns before the latch is now read as no delay.

Model
-----

Ring started late in the model
   With plain fixed steps the ring and the transfer began up to one 1 us step late, which moved
   the VM-SECE energy by 0.6 nJ. A step now ends at every change of TG1, N1, N2 or HOLD.

Clock edges cost more than the channel
   A free-running 4 MHz clock is 8 million edges a second of beam. The model's board now
   simulates the clock only while it is requested or set free-running, with the phase it would
   have had from time zero.

Step stuck at 10 ns after a reset in the ring
   The current left in the parked loop of N1 and N2 decays without ever reaching zero in the
   integration, so the fine step stayed on. The current is cleared below 1 nA.

Sequencer bench blind to SECE_EN
   The clock is gated by CLK_REQ, so the VM-only case never clocked the sequencer, and a
   sequencer that ignored SECE_EN passed. That case now runs with a free-running clock. Of ten
   sequencer slips tried on the bench by hand, this was the one it missed before the change.

Channel deck of the fit ran without its sequencer
   The channel netlist names the sequencer's image through ``$ROOT``, which signoff expands in
   its own decks and ngspice does not. The fit's first channel run therefore warned of
   mismatched XSPICE and co-simulator input counts (12 against 0), ran no extraction and
   reported 99.3 nJ. The fit now writes its decks with the project's includes inlined and
   ``$ROOT`` expanded, and fails a run on that warning, on a missing include and on an instance
   line that ngspice ignores.

Sequencer image lost in a checkout with capitals in its path
   In a CI clone under /tmp/ci5.PLl1 the bench ``model`` failed at every corner: ngspice
   lowercases the d_cosim argument, so the inlined absolute path of the sequencer image no
   longer existed. signoff's own decks reach the image through a link in the run folder. The fit
   now does the same, with a link named root to the project, and a test checks the deck it
   writes.

Negative transfer resistance from the handover
   The first fit took the chip's transfer loss as the inductor current times LX2 - V_STORE - LX1,
   and got -65 ohm. For about 1 us at the handover N1 still carries the whole 4.2 mA to VSS
   while LX2 rises. The fit now takes the loss as the energy the inductor delivers less the
   energy into C_STORE.

P1 drop read before it settled
   At 400 us into the P1 run V_REC was still settling after the turn-on at a quarter of the peak
   current. The two current steps of the fit are now at 700 and 1000 us.

First extraction lost in Verilator
   Built with Verilator, harvest_tb reported 117.1 nJ and a gain of 2.13 against 176.9 nJ and
   3.25 in Icarus, because V_REC was still at 1.209 V when the first ring ended. The testbenches
   held RST_N low from time zero, and a two-state simulator sees no falling edge there, so the
   sequencer started unreset with N1 open. Every testbench now asserts reset after time zero.

Burst that never finished in Verilator
   The integrator waited for its step or for a switch change through fork, join_any and
   disable fork, which Verilator 5.046 makes slower with every step (120,000 steps took 587 s).
   Each step's timer now runs in its own process, tagged with an id, and is left to run out.
   burst_tb now takes 1.6 s in Verilator and 22.6 s in Icarus.

Integrator stalled where the latch sets
   Verilator 5.046 truncates ``$realtime * 1e-9`` to whole time units, so the step that ends at
   the handover latch landed 0.86 ns late and the integrator stalled. The model reads
   ``$realtime`` into a variable first.

Results that followed the order of processes
   A second wake in one time step did not sample the switches again, the integrator read IBEAM
   and the testbenches read the totals in the same time step as a model step, trig and vm were
   written to the sequencer with blocking assignments, the board read its plusargs in an initial
   block, and record_tb wrote its load at time zero. Each is now ordered explicitly, and the
   figures no longer change when the instance and source orders are reversed or the simulator
   is changed: harvest_tb gives the same 10 digits in Icarus and Verilator.

Sequencer bench lost an extraction after a reset
   With the zero comparator the residual after a ring is smaller, and the 0.5 V beam of the
   case "first after the reset" left a V_REC peak just under the detector's 0.19 V floor. The
   bench returns to the 1.6 V beam midway through that half cycle.


Channel decks on two threads each
   CI on a clean clone took 33.3 to 33.7 minutes against its aim of 30. Only the tracking,
   start-up, SECE, loop and fit decks set ngspice's ``num_threads``; harvest, range, peak,
   extract, vdigloss, powerup, idle, pkd, p1, p1loop and the datasheet's extraction deck ran on
   ngspice's default of two threads, so eight runs side by side asked for sixteen threads of
   eight cores. The harvest deck at tt alone took 459 s of CPU on two threads and 346 s on one,
   with the same figures. Every deck now sets one thread, and CI on a clean clone of commit
   0b630cc took 29.2 minutes.

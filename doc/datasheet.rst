hadsece
=======

Piezoelectric harvesting channel with active rectification and synchronous charge extraction,
SKY130
---------------------------------------------------------------------------------------------

hadsece takes the charge of one thin-film PZT beam into a storage capacitor for the power manager
of a wrist-worn monitor. An active negative-voltage converter (NVC) and an active diode rectify
the beam with a few millivolts of loss (voltage mode, VM). With SECE enabled, the channel also
extracts the charge left on the beam capacitance Cp at each current zero, or at the peak of the
rectified voltage where V_STORE is never reached, by ringing Cp through an off-chip 2.2 mH
inductor and passing the inductor's energy into C_STORE. Each half cycle then starts from zero
instead of from minus V_STORE, and the channel harvests about 3.1 times the energy of an ideal
full-wave rectifier at 1.2 V. The scheme is the reconfigurable VM/SECE channel of "Multi-Beam
Shared-Inductor Reconfigurable Voltage/SECE-Mode Piezoelectric Energy Harvesting of Multi-Axial
Human Motion" (ISSCC, paper 27.4), for one beam.

Features
--------

- VM-SECE energy of 176.9 nJ or more a cycle from a 30 nF, 1.6 V, 120 Hz beam at
  V_STORE 1.2 V over the corners, 3.28 times the VM-only energy
- Active NVC that tracks the beam within 9.4 mV with Cp at the pins, untrimmed, and a regulated
  active diode with one turn-on a half cycle
- SECE switches with a transfer efficiency of 0.85 or more, an LX2 clamp against overvoltage
  for every fault of the controls, and a zero comparator that ends the ring at the zero of
  V_REC whatever the clock and COUNT do
- Quiescent current of 0.66 uA from V_CHIP at typical
- A synthesised sequencer that asks for its 4 MHz clock only around an extraction
- A real-number SystemVerilog model with the sequencer's RTL inside, fitted from block runs

Block diagram
-------------

::

               VCHIP 3.0-3.6 V                                   VDIG 1.8 V
                    |                                                |
    PA ---+---------+-----------+   VREC                             |
          | hadsece_nvc         |----+--------------+                |
    PB ---+ 4 NMOS, comparator  |    |              |                |
                                | hadsece_diode     |                |
    hadsece_bias --IB, PG_H-->  | P1, regulated  ---+--- VSTORE --- C_STORE 10 uF
    (50 nA, start-up)           |    |              |
                                |    +--VM_H--> hadsece_pkd --TRIG, VM--> hadsece_seq (RTL)
                                |                                        CLK, CLK_REQ, RST_N,
                                |                                        SECE_EN, COUNT[6:0]
                     HOLD_H <---+--- hadsece_sece <--- TG1_ON, N1_ON, N2_ON, HOLD
                     (NVC, P1)       TG1, N1, N2, P2, shifters, LX2 clamp
                                      |          |
                                     LX1 -L_EXT- LX2

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - PA, PB
     - analog
     - -0.3 V to V_STORE + 0.3 V
     - Beam terminals
   * - VREC
     - analog out
     - 0 to V_STORE + 0.1 V
     - Rectified beam voltage, for test
   * - VSTORE
     - analog
     - 0.8 to 1.5 V
     - Storage capacitor
   * - LX1, LX2
     - analog
     - -0.1 V to V_STORE + 0.8 V
     - External inductor
   * - VCHIP
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - VDIG
     - supply
     - 1.62 to 1.98 V
     - Logic supply of the sequencer
   * - VSS
     - ground
     - 0 V
     -
   * - CLK
     - in, VDIG
     - 4 MHz within 1%
     - Sequencer clock
   * - CLK_REQ
     - out, VDIG
     -
     - Asks for CLK from TRIG to the end of the extraction, and after RST_N until TRIG is
       sampled low
   * - RST_N
     - in, VDIG
     -
     - Asynchronous reset. TG1 and P2 open, N1 and N2 closed
   * - SECE_EN
     - in, VDIG
     -
     - 1 selects VM-SECE, 0 selects VM-only
   * - COUNT[6:0]
     - in, VDIG
     - 1 to 127
     - Nominal quarter period of the ring in clock cycles, and the length of the transfer. The
       ring ends at the zero of V_REC, or after COUNT + 4 cycles. 0 skips the extraction

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - V_CHIP
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDIG
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Beam capacitance Cp
     - 17
     - 30
     - 49
     - nF
   * - Beam frequency
     - 90
     - 120
     - 160
     - Hz
   * - V_STORE
     - 0.8
     - 1.2
     - 1.5
     - V
   * - L_EXT (Q of 20 at 20 kHz)
     -
     - 2.2
     -
     - mH
   * - C_STORE
     -
     - 10
     -
     - uF
   * - CLK
     - 3.96
     - 4.0
     - 4.04
     - MHz

Electrical characteristics
--------------------------

Min and max are over the three corners (tt at 3.3 V and 27 C, ss_cold at 3.0 V and 0 C, ff_hot at
3.6 V and 70 C) and over the mismatch samples where the conditions name them, and typ is tt with
nominal devices. Every figure is from ``.ci/run`` (``signoff run signoff/hadsece.toml``) on a clean
clone of commit 3650053. The last column says what made it: E is the channel or block with the
NVC and the active diode extracted from their layouts (capacitance only) and the other blocks on
their schematics, S is a block bench on schematics alone, M is the real-number model, and R is the
sequencer's routed netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - From
   * - VM-only energy per cycle
     - 120 Hz, Cp 30 nF, Vp,oc 1.6 V, V_STORE 1.2 V
     - 53.88
     - 54.23
     -
     - nJ
     - E
   * - VM-SECE energy per cycle
     - as above, COUNT 51 (3 mismatch samples at ss_cold: 177.8 to 178.0)
     - 176.9
     - 178.4
     -
     - nJ
     - E
   * - VM-SECE over VM-only
     - as above
     - 3.281
     - 3.291
     -
     -
     - E
   * - VM-SECE energy over the ideal
     - 17 nF at 160 Hz, 49 nF at 90 Hz, COUNT 38 and 65, ff_hot (the lowest corner of the range sweep)
     - 0.943
     -
     -
     -
     - E
   * - Tracking error, abs(V_REC - abs(V_PA - V_PB))
     - 100 mV peak at 120 Hz through 1 kohm, 17 nF directly across PA-PB, 100 kohm load, 30
       mismatch samples a corner
     -
     - 4.4 to 7.9
     - 9.4
     - mV
     - E
   * - Tracking error at 50 mV peak
     - 17 nF directly across PA-PB, otherwise as above, nominal devices
     -
     - 3.6
     - 4.5
     - mV
     - E
   * - P1 drop, V_REC - V_STORE
     - V_STORE 1.5 V, 49 nF, 160 Hz, 79 uA
     -
     - 25.4
     - 27.2
     - mV
     - E
   * - P1 turn-ons a conducting half cycle
     - 90, 120 and 160 Hz, 10 mismatch samples a corner
     - 1
     - 1
     - 1
     -
     - E
   * - Phase margin of P1's loop
     - Cp 17 and 49 nF, 2 and 45 uA
     - 53.2
     - 57.4
     -
     - deg
     - E
   * - Charge returned from C_STORE after the current zero
     - 26 us HOLD_H, 10 mismatch samples a corner
     -
     - 3.9 to 6.1
     - 6.4
     - pC
     - E
   * - V_REC 1 us after TG1 opens
     - COUNT 51, CLK 4.00 MHz
     -
     - 6.4
     - 13.4
     - mV
     - E
   * - The same with CLK 1% fast
     - CLK 4.04 MHz
     -
     - 5.3
     - 11.8
     - mV
     - E
   * - The same over the range
     - CLK 3.96 MHz, V_STORE 0.8 and 1.5 V, 17 nF with COUNT 38 and 51, 49 nF with COUNT 65, ff_hot (the highest corner of the ring sweep)
     -
     -
     - 15.4
     - mV
     - E
   * - Lowest LX1 over an extraction
     - normal operation, to 20 us after the park
     - -33
     - -31
     -
     - mV
     - E
   * - Lowest LX1 with VDIG lost in the ring
     - VDIG lost 5 us into the ring or 3 us before the zero
     - -16
     - -11
     -
     - mV
     - E
   * - Highest LX2 above V_STORE over an extraction
     - COUNT 51, and 49 nF, 160 Hz, V_STORE 1.5 V at ss_cold, within the pin range of
       V_STORE + 0.8 V, no figure (see below)
     -
     -
     -
     - V
     - E
   * - Transfer efficiency of the SECE switches
     - 5 mismatch samples a corner
     - 0.869
     - 0.893
     -
     -
     - S
   * - Highest LX2 with every control low in the ring
     - 4.2 mA in L_EXT, 5 mismatch samples a corner
     -
     - 1.57
     - 1.83
     - V
     - S
   * - Lowest LX2 from the opening to the park
     -
     - -6
     - -2
     -
     - mV
     - E
   * - Shifter on and off delay difference
     -
     -
     - 0.51
     - 0.54
     - ns
     - S
   * - TRIG after the beam current zero
     -
     - 80.1
     - 81.5
     - 82.4
     - us
     - E
   * - TRIG after a 1.0 V / 0.5 V peak
     - V_STORE never reached
     - 74.3 / 76.9
     - 92.9 / 103.8
     - 107.4 / 121.9
     - us
     - S
   * - Highest TG1 or P2 gate above its source
     - VDIG lost in the ring, or absent at power-up
     -
     - 0.007, 0.027
     - 0.042
     - V
     - E
   * - Largest drop of the N1 and N2 gates below V_CHIP
     - as above, once power-good has risen
     -
     -
     - 0.05
     - mV
     - E
   * - Largest gate-oxide voltage without V_CHIP
     - Vp,oc 3 V, 49 nF at ss_cold and 17 nF at tt, 160 Hz
     -
     -
     - 3.29
     - V
     - E
   * - Charge into C_STORE over the beam's charge plus 20 nA
     - half cycle into C_STORE and VM-only channel cycle, Vp,oc 1.6 and 3 V
     -
     -
     - 0.9984
     -
     - E
   * - Quiescent current from V_CHIP
     - beam idle, clock stopped, tt only
     -
     - 0.664
     -
     - uA
     - E
   * - Bias start from the zero-current state
     - V_CHIP at its value, start-up node discharged as after power-up
     - 0.30
     - 0.36
     - 0.50
     - us
     - S
   * - Bias settling after a 1 ms or 100 ms V_CHIP ramp
     -
     -
     - 0
     - 0
     - ms
     - S
   * - Model against transistors
     - VM-SECE energy per cycle, parameters fitted at the corner
     -
     - 0.94
     - 1.71
     - %
     - M
   * - VM-SECE over VM-only on a burst
     - 1.6 V, 120 Hz, decaying with 50 ms
     - 7.65
     - 7.67
     -
     -
     - M
   * - Setup and hold slack of the sequencer
     - routed, slow and fast corners, 5% derate, 4 MHz
     - 47.7, 0.193
     -
     -
     - ns
     - R

Resistance between the beam's capacitance and the pins adds a spike of a nanosecond or two at
each swap of the NVC, which the tracking figures leave out.

The sign-off rows of the highest LX2 above V_STORE pass, but their channel benches take steps of
up to 2 us with the truncation tolerance raised to 7, which step over the peak at the handover
and read it low. The table therefore gives no figure for them.


Curves
------

Each curve is drawn by ``make datasheet`` (doc/plot_datasheet.tcl) from transistor runs of the
harvest bench at typical on the extracted NVC and active diode, commit bf0d0c8, recorded with
their figures in the Recorded runs, section Datasheet curves.

.. image:: datasheet_energy.png

Energy per cycle into C_STORE against V_STORE, with the ideal full-wave rectifier and the ideal
VM-SECE channel (no drop, full extraction) for comparison.

.. image:: datasheet_gain.png

VM-SECE over VM-only energy against the beam's open-circuit amplitude, V_STORE 1.2 V.

.. image:: datasheet_extraction.png

One extraction at typical (bench wave): V_REC falls to about 40 mV while TG1 and N1 ring
Cp with L_EXT for 51 clocks, then the inductor current passes through P2 into C_STORE while
LX2 sits at V_STORE, and N1 parks LX2 once P2 has opened at zero current.

.. list-table::
   :header-rows: 1

   * - hadsece_nvc
     - hadsece_diode (P1)
   * - .. image:: hadsece_nvc.png
     - .. image:: hadsece_diode.png

Choosing COUNT
--------------

A zero comparator on V_REC ends the ring. While TG1 is closed it watches V_REC, and when V_REC
falls through about 10 mV (9 to 15 mV over the corners) a handover latch opens TG1 and N1 and
closes N2 at once, whatever the clock has counted. The sequencer follows two to three clocks
later. COUNT is therefore a ceiling rather than the ring's length: the sequencer ends a ring
without a zero after COUNT + 4 clocks, and the transfer lasts COUNT clocks. Set COUNT to the
quarter period, COUNT = pi/2 sqrt(L_EXT Cp) f_CLK, rounded. A COUNT that is too long costs
nothing, and one that is more than four clocks too short ends the ring early and leaves charge
on Cp.

.. list-table::
   :header-rows: 1

   * - Cp (nF)
     - 17
     - 20
     - 25
     - 30
     - 35
     - 40
     - 45
     - 49
   * - COUNT at 2.2 mH, 4 MHz
     - 38
     - 42
     - 47
     - 51
     - 55
     - 59
     - 63
     - 65

Clock, reset and power-up
-------------------------

- CLK must run within 50 us of the rise of CLK_REQ and stay within 1% of 4 MHz until CLK_REQ
  falls. It may run freely as well. Between extractions no edge is needed.
- Until the bias block's power-good rises, and whenever VDIG is absent, the switch drivers hold
  TG1 and P2 open and N1 and N2 closed wherever V_CHIP can drive their gates, so any current in
  L_EXT circulates in N1 and N2 and LX1 and LX2 stay within 0.1 V of VSS. With power-good high
  and VDIG absent, HOLD_H stays low, so the NVC and P1 keep rectifying. Power-good rises within
  2 ms of the end of a 1 ms or a 100 ms V_CHIP ramp. A bias core that stops while V_CHIP stays
  up restarts only as its start-up node leaks low, which takes longer than 2 ms at tt and at
  ss_cold.
- Without V_CHIP, a shunt on each of PA and PB, whose gate charges from the pin, holds the beam
  pins below 3.3 V for a 3 V beam, so that no gate oxide sees more than its 5.5 V rating
  (bench ``unpowered``).
- RST_N low opens TG1 and P2 and closes N1 and N2, so the inductor current always has a path.
  After RST_N the sequencer asks for the clock until it has sampled TRIG low, and starts no
  extraction before the next TRIG.

Sequencer timing
----------------

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - TRIG rises
     - CLK_REQ rises (SECE_EN high)
   * - First clock with TRIG synchronised
     - COUNT and SECE_EN are latched, N2 opens, HOLD rises (P1 off, NVC frozen)
   * - Next clock
     - TG1 closes with N1 closed, and Cp rings with L_EXT
   * - V_REC falls through the zero comparator's threshold
     - The handover latch opens TG1 and N1 and closes N2 at once, and P2 passes the coil's
       current into C_STORE
   * - Two to three clocks later, or COUNT + 4 clocks after TG1 closed
     - The sequencer follows (TG1_ON and N1_ON fall, N2_ON rises) and the latch clears
   * - COUNT clocks later
     - N1 closes (it may close earlier, once P2 has opened), HOLD falls, CLK_REQ falls

A change of COUNT or SECE_EN during an extraction takes effect at the next one. The sequencer
meets 4 MHz with a 5% derate at the slow and fast standard-cell corners after place and route
(47.7 ns of setup and 0.193 ns of hold slack, no route violation, ``tclsh flow/run.tcl`` on
commit 1a89fee).

Model
-----

model/hadsece_model.sv is a real-number model of the whole channel with the pins of hadsece
(analog pins as real voltages, the beam as a real current input), built around the sequencer's
own RTL. Its parameters are listed in one table at the top of the file, each settable by a
plusarg of its own name, with defaults from the schematic at typical. The bench ``model`` fits
them at a corner from short block runs and compares the model with a transistor run of the
channel: it is within 0.94 to 1.71% of the transistors over the three corners (CI run of commit
3650053), against the 10% of the row model_agreement. A harvest cycle costs about 1 s of CPU in the model against about
5 minutes in the transistors, so the model carries long records and shock bursts
(``tclsh model/run.tcl burst_tb``). On a 1.6 V, 120 Hz burst decaying with 50 ms, VM-SECE
harvests 7.65 to 7.67 times the energy of VM-only.

The model carries the zero comparator and its handover latch as a threshold on V_REC and a delay
(v_zero and t_zero), fitted from the SECE block run. It runs alike in Icarus and in Verilator 5:
``tclsh model/run.tcl --verilator harvest_tb`` gives the same figures to 10 digits.

The model has no supply pins, no power-good or VDIG loss, no body-diode clamps, no LX2 clamp and
no reverse current in P1, so it serves energy and sequencing, not faults.

Not verified
------------

- The detector, the SECE switches and the bias are simulated on their schematics with estimated
  wire loads. Only the NVC and the active diode are drawn and extracted, with capacitance only,
  so the resistance of their wiring is estimated from the drawing and not simulated.
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient.
- ESD, latch-up of the whole channel, packaging and ageing.
- The sequencer dropping TG1_ON, N1_ON and N2_ON together inside a ring, with VDIG and
  power-good present, takes LX1 to -0.60 V and LX2 to -0.32 V at tt (bench ``sece``), because N2
  obeys its open command. No state of the sequencer drives all three low, but a sag of VDIG that
  the output cells follow and the VDIG-present detector (about 0.7 V) does not see could. The
  rows that hold LX1 and LX2 above -0.1 V in that case are open.
- Mismatch is run with fixed seeds on the rows that name samples (30 tracking samples a corner,
  10 for the detector and P1, 3 to 5 for the switches), and 300 tracking samples at typical on
  the schematic.

Recorded runs
=============

Runs that CI does not repeat, and the CPU time of every bench. A run named ``signoff sim BENCH``
was made with ``signoff sim signoff/hadsece.toml BENCH`` at the corner given. Each section says
whether its figures come from the schematic or from the extracted NVC and active diode (the other
blocks are always schematic with estimated wire loads), and on which commit's sources it ran.

Tracking without Cp
-------------------

First cut, schematic.

The tracking bench puts 17 nF (the smallest Cp) across PA-PB behind the 1 kohm source. With that
capacitor reduced to 1 fF (``signoff sim track --corner tt --at cbeam=1e-15``, 30 samples) the
largest error is 137 mV, and 24 of 30 samples exceed 15 mV. With the 17 nF in place the same run
gives 1.29 to 6.78 mV. The charge that the NVC switches inject at each swap needs the beam's own
capacitance to land on.

P1 under mismatch
-----------------

First cut, schematic. The rows p1_reverse_charge and p1_single_turn_on_mismatch now hold the same
at every corner in CI.

``signoff sim p1 --corner tt --samples 10`` with a row on ``p1.reverse_nc`` added to a copy of the
configuration: one turn-on in every sample, a forward drop of 9.65 to 11.67 mV, and 2.2 to
4.9 pC returned from C_STORE after the current zero and a 26 us HOLD_H. The regulation voltage
therefore stays positive in all ten samples.

NVC comparator
--------------

First cut, schematic. The comparator's hysteresis source changed since (see the design notes).

Hand runs of the comparator alone at tt, ss_cold and ff_hot give a delay after a 1 mV step of
5.7 to 8.7 us and a hysteresis of 0.21 to 0.29 mV. Twenty hand mismatch samples at tt give an
offset sigma of 0.69 mV.

Harvest under mismatch
----------------------

``make harvest-mismatch``: the harvest bench with 10 fixed-seed samples at each corner, through
the rows of ``bench/mismatch.toml``, on the extracted NVC and diode of commit 4b7b791 (the NVC's
hysteresis source was cut from three devices to two after it). Every one of the 30 samples meets
every row.

.. list-table::
   :header-rows: 1

   * - Corner
     - VM-only energy
     - VM-SECE energy
     - Gain
     - V_STORE error at the start
   * - tt
     - 53.89 to 54.67 nJ
     - 176.20 to 176.79 nJ
     - 3.232 to 3.279
     - 0.006 to 0.007 mV
   * - ss_cold
     - 54.06 to 54.39 nJ
     - 174.97 to 176.44 nJ
     - 3.228 to 3.264
     - 0.003 to 0.004 mV
   * - ff_hot
     - 53.71 to 54.05 nJ
     - 174.99 to 175.45 nJ
     - 3.246 to 3.266
     - 0.015 to 0.017 mV

Crossings
---------

``make crossings``: the shortest bench of each block, nominal devices, at the corners of
``bench/crossings.toml`` (ff_hot_low is ff, 70 C, 3.0 V; ss_cold_rc_low and ff_hot_rc_high put
the passives against the transistors). The slow and cold crossing is the locked corner ss_cold,
which CI runs. Extracted NVC and diode, commit d5a2abd. Every row of these benches is met.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - p1: drop at peak current, turn-ons, reverse charge
     - 7.98 mV, 1, 4.9 pC
     - 7.04 mV, 1, 5.5 pC
     - 8.43 mV, 1, 4.5 pC
   * - p1: TRIG after the current zero
     - 78.7 us
     - 65.7 us
     - 97.6 us
   * - pkd: TRIG after a 1.0 V / 0.5 V peak
     - 75.4 / 77.9 us
     - 98.7 / 114.4 us
     - 83.9 / 85.9 us
   * - pkd: false TRIGs, TRIG pulses
     - 0, 3
     - 0, 3
     - 0, 3
   * - startup: from zero state, output current, PG_H
     - 0.57 us, 60.8 nA, 0.78 ms
     - 0.74 us, 54.1 nA, 0.98 ms
     - 0.19 us, 48.2 nA, 0.68 ms
   * - sece: transfer efficiency, lowest LX2, LX2 with controls low
     - 0.845, -11 mV, 1.60 V
     - 0.865, -9 mV, 1.56 V
     - 0.880, -13 mV, 1.69 V
   * - track: largest error
     - 4.22 mV
     - 4.51 mV
     - 4.78 mV

Range sweep
-----------

``make range-sweep``: bench ``range`` (VM-SECE from Cp = 0 over one cycle, Vp,oc 1.6 V) at the
ends of the stated ranges, nominal devices, extracted NVC and diode, commit 78d0b99, where the
handover latch ends the ring. The figure is the energy per cycle over the ideal
2 Cp V (2 Vp,oc - V) + Cp V^2; the rows range_small_beam and range_large_beam hold it at 0.7 or
more. V_STORE was within 0.02 mV of its start at the start of every window.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 17 nF, 160 Hz, count 38
     - 101.34 nJ, 0.955
     - 101.11 nJ, 0.953
     - 100.22 nJ, 0.945
   * - 17 nF, 90 Hz, count 38
     - 101.18 nJ, 0.954
     - 100.84 nJ, 0.951
     - 99.39 nJ, 0.937
   * - 49 nF, 160 Hz, count 65
     - 290.08 nJ, 0.949
     - 289.04 nJ, 0.945
     - 288.85 nJ, 0.945
   * - 49 nF, 90 Hz, count 65
     - 290.31 nJ, 0.949
     - 289.36 nJ, 0.946
     - 288.38 nJ, 0.943
   * - 17 nF, 160 Hz, count 38, V_STORE 0.8 V
     - 74.42 nJ, 0.977
     - 74.28 nJ, 0.975
     - 73.82 nJ, 0.969
   * - 49 nF, 90 Hz, count 65, V_STORE 0.8 V
     - 214.65 nJ, 0.978
     - 214.35 nJ, 0.976
     - 213.56 nJ, 0.973
   * - 17 nF, 160 Hz, count 38, V_STORE 1.5 V
     - 116.95 nJ, 0.936
     - 115.94 nJ, 0.928
     - 115.40 nJ, 0.924
   * - 49 nF, 90 Hz, count 65, V_STORE 1.5 V
     - 333.30 nJ, 0.925
     - 328.64 nJ, 0.913
     - 331.08 nJ, 0.919

The V_STORE cases ran at both beams of the rows range_small_beam and range_large_beam, because
``--at vstore0`` adds to each row's own point. At the rows' own points the fraction is lowest at
ff_hot (0.945 at 17 nF and 160 Hz, 0.943 at 49 nF and 90 Hz), so CI runs both rows there. The
lowest fraction of the sweep is 0.913, at ss_cold with 49 nF and V_STORE 1.5 V. The same sweep on
commit 50d4e38, before the handover latch, gave 0.927 to 0.943 at the rows' points and 0.866 at
ss_cold, 49 nF, V_STORE 1.5 V.

Tracking, 300 samples
---------------------

``make track-mismatch``: the track bench at tt with 300 fixed-seed samples on the NVC schematic,
commit 50d4e38 (one run of the extracted NVC costs about three times as much). The largest error
is 1.81 to 8.65 mV, with a spread (sigma) of 1.30 mV, and none of the 300 samples exceeds the
15 mV of the row tracking. The worst sample is number 153.

Residual against the time step
------------------------------

``extract`` at ss_cold with a 4.04 MHz clock gives 58.955 mV with the bench's 2 us maximum step and
58.955 mV with a 1 us step (hand run of the bench's deck, schematic, commit 512ab0e). The fast-clock
residual is 58.2 to 58.9 mV over the three corners on the schematic and 58.3 mV at tt on the
extracted blocks.

Tracking against the integration method
---------------------------------------

Extracted NVC, tt, 30 fixed-seed samples of ``signoff sim track --samples 30``, commit a1142fd and
the commit before it.

.. list-table::
   :header-rows: 1

   * - Integration, maximum step
     - Largest error over the samples
     - Samples 23 and 24
     - User time of the 30 runs
   * - Trapezoidal, 2 us
     - 4.28 to 116.93 mV
     - 116.93, 34.92 mV
     - not recorded
   * - Gear, 2 us
     - 4.10 to 7.44 mV
     - 4.53, 4.93 mV
     - 615 s
   * - Gear, 1 us (``--at maxstep=1u``)
     - 4.10 to 7.42 mV
     - 4.67, 4.98 mV
     - 1010 s

Outside samples 2, 23 and 24 the trapezoidal and Gear figures differ by 0.4 mV at most. In sample
23 at the 2 us step, PA alternated between +0.53 and -0.53 mV from one time point to the next
before the swap, which is about 0.9 mA through the 0.6 ohm switch. A hand run of the same deck
gives 4.61 mV with the trapezoidal rule at 1 us and 4.53 and 4.67 mV with Gear at 2 and 1 us.

``harvest`` at tt on the extracted blocks gives 176.688 nJ, 54.252 nJ and a gain of 3.2568 with
the bench's trapezoidal rule, and 176.735 nJ, 54.328 nJ and 3.2531 with Gear (hand run of the
same deck), so the channel benches keep the trapezoidal rule.

Sequencer through the stock flow
--------------------------------

``signoff sim flow`` (flow/run.tcl, the stock ORFS flow on sky130hd with NUM_CORES=2, then
OpenSTA one corner at a time on the routed netlist and the flow's nominal SPEF), commit 6aaf0d4.
The routed sequencer has 128 logic cells (25 flip-flops) and 70 tap cells in 1682 um2 of cells,
on a core of 5173 um2 (32.5% utilisation), and no detailed-route violation (29, 6 and 2 in the
router's earlier iterations). Setup slack is 47.65 ns at the slow corner and 49.16 ns at the
fast one, hold slack 0.316 and 0.162 ns, with a 5% derate. The flow's own worst over both
corners (6_report.json) is within 4 ps of these. The run took 2 min 43 s of wall time and
220 s of CPU. On commit bf0d0c8, after the reset recovery was added to the sequencer, the same
bench gives 47.71 and 49.16 ns of setup slack and 0.614 and 0.209 ns of hold slack, with no
violation.

Model against the transistors
-----------------------------

The real-number model with its defaults (schematic figures at tt, no fit), ``tclsh
model/run.tcl harvest_tb``, commit 75ff119: 176.92 nJ VM-SECE and 54.36 nJ VM-only a cycle,
against 176.75 and 54.31 nJ from ``signoff sim harvest --corner tt --schematic``. Against the
range sweep above at tt (extracted NVC and diode) it gives:

.. list-table::
   :header-rows: 1

   * - Case
     - Model
     - Transistors
     - Difference
   * - 17 nF, 160 Hz, count 38
     - 100.84 nJ
     - 99.99 nJ
     - +0.85%
   * - 17 nF, 90 Hz, count 38
     - 101.04 nJ
     - 99.90 nJ
     - +1.14%
   * - 49 nF, 160 Hz, count 65
     - 285.10 nJ
     - 286.67 nJ
     - -0.55%
   * - 49 nF, 90 Hz, count 65
     - 285.65 nJ
     - 286.84 nJ
     - -0.41%
   * - 17 nF, 160 Hz, V_STORE 0.8 V
     - 73.98 nJ
     - 73.83 nJ
     - +0.20%
   * - 49 nF, 90 Hz, V_STORE 0.8 V
     - 212.25 nJ
     - 213.25 nJ
     - -0.47%
   * - 17 nF, 160 Hz, V_STORE 1.5 V
     - 116.69 nJ
     - 114.73 nJ
     - +1.70%
   * - 49 nF, 90 Hz, V_STORE 1.5 V
     - 327.45 nJ
     - 327.29 nJ
     - +0.05%

The model's step does not move its figures: the harvest cycle gives 176.918 nJ at 10 ns and
1 us steps and 176.908 nJ at 5 ns and 0.5 us, and the burst 0.6353 and 0.6350 uJ.

CPU time of the model, user time of single runs: one cycle 0.56 s, the harvest windows
(2.5 periods) 1.1 s against 301 s for the transistor harvest bench on the schematic, the burst
(two 300 ms channels side by side) 22 s, and a 2 s record of 120 Hz beam with a 68 kohm load
(240 cycles, ``record_tb``) 127 s. In that record V_STORE settles at 1.192 V, the last cycle
gives 173.77 nJ and the mean power is 20.87 uW. The sequencer bench and the reset test
(``signoff sim logic``) take 3.6 s.

The fit and the planted circuit fault
-------------------------------------

The fault is chosen among slips of one device that a fit carries into the model. Each was tried
at tt on an edited copy of the netlist through the fit, and the model was then run with the
fitted parameters (extracted NVC and diode, commit 163d7ce).

.. list-table::
   :header-rows: 1

   * - Slip
     - Effect on the fit
     - Model energy
     - Caught at 155.5 nJ
   * - Diode bias mirror Xmo2 at W=2 for 40 (the planted fault)
     - t_p1_off 571 us
     - 141.1 nJ
     - yes
   * - Diode bias mirror Xmo2 at W=4
     - t_p1_off 346 us
     - 157.1 nJ
     - no
   * - Diode compensation capacitor ten times larger
     - t_p1_off 103 us
     - not run
     - no
   * - Last TG1 driver supplied from VDIG
     - r_ring 32 ohm, residual 243 mV
     - not run (about 6 nJ a cycle less)
     - no
   * - Bias core Xmn1 at W=80
     - TG1 never closes, the fit stops
     - none
     - no, a failed bench is not a catch
   * - N2 written with a tenth of its fingers
     - a larger r_transfer
     - 1 to 2 nJ less
     - no

The model moves little with most parameters, because SECE recovers what the rectifier loses.
With the fitted tt parameters, r_transfer of 100, 250 and 500 ohm gives 173.9, 167.3 and
161.0 nJ, a P1 drop up to 0.3 V costs about 3 nJ, and a turn-off and TRIG 300, 500 and 700 us
after the current zero give 157.9, 153.3 and 146.8 nJ. Only a late trigger takes the model below
the bar. Under the planted fault, model_agreement reads 5.83% (transistors 149.87 nJ), so that
row alone would not catch it, and the fault aims at model_harvest_typical. A narrowed copy of
the configuration with only that row and its fault (``signoff run ... --only faults -j 2``, not
committed) caught it in 735 s.

The fit's quiescent run at ss_cold fails its gmin and source stepping, and ngspice falls back to
a transient operating point, which converges in about 18 s. The fitted i_q is 0.651 uA at tt,
against 0.663 uA from the idle bench, 1.091 uA at ss_cold and 0.835 uA at ff_hot. i_q does not
enter the energy into C_STORE, so model_agreement does not depend on it, and the ss_cold value
was not checked against a transistor run of the idle bench at that corner.

CPU time (user time of ``signoff sim``, one other run beside it): the bench ``model`` takes
6 min 13 s at tt, 6 min 59 s at ss_cold and 7 min 44 s at ff_hot, of which the fit is about
70 s (NVC 4 s, P1 10 s, peak 5 s, SECE 25 s, quiescent 18 s) and the one-cycle channel run with
two extractions about 5 min. ``burst`` takes 2 min 11 s, 2 min 43 s and 2 min 27 s. The plan's
lines are 4 and 1 minutes, so burst exceeds twice its line and model one and a half times.

Datasheet curves
----------------

``make datasheet``: ``signoff sim harvest --corner tt`` with ``--at vstore0=0.8,1.0,1.2,1.5`` and
``--at vpoc=1.4,1.6,2.0,2.4``, and the deck bench/wave.spice, extracted NVC and diode, commit
bf0d0c8. V_STORE at the start of every window was within 0.008 mV of its value.

.. list-table::
   :header-rows: 1

   * - Case
     - VM-SECE
     - VM-only
     - Gain
   * - V_STORE 0.8 V
     - 130.65 nJ
     - 75.96 nJ
     - 1.72
   * - V_STORE 1.0 V
     - 155.25 nJ
     - 69.80 nJ
     - 2.22
   * - V_STORE 1.2 V
     - 176.66 nJ
     - 54.25 nJ
     - 3.26
   * - V_STORE 1.5 V
     - 202.51 nJ
     - 13.46 nJ
     - 15.05
   * - Vp,oc 1.4 V
     - 147.68 nJ
     - 25.55 nJ
     - 5.78
   * - Vp,oc 2.0 V
     - 234.89 nJ
     - 112.38 nJ
     - 2.09
   * - Vp,oc 2.4 V
     - 293.26 nJ
     - 171.36 nJ
     - 1.71

The rows of the harvest bench miss at the points away from V_STORE 1.2 V and Vp,oc 1.6 V, as
they must, because their limits hold at that point only. In the extraction of bench wave the
ring lasts 12.75 us and the transfer to the park 12.75 us.

End of the ring over the range
------------------------------

``make ring-sweep``: the extraction bench (first extraction from rest, Vp,oc 1.6 V, 120 Hz unless
named) through bench/ring.toml, every case at every corner, extracted NVC and diode, commit
78d0b99, where the handover latch of the SECE block ends the ring. Each cell gives abs(V_REC) 1 us
after TG1 opens, the lowest LX1 and the lowest of PA and PB from the closing of TG1 to 20 us after
the park, and the highest LX2 above V_STORE over the same window. V_STORE was within 0.02 mV of
its start value in every run, and LX2 never went below -24 mV.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - count 51
     - 6.4 mV, -31 / -38 mV, 0.23 V
     - 2.1 mV, -27 / -37 mV, 0.43 V
     - 13.4 mV, -33 / -6 mV, 0.15 V
   * - CLK 4.04 MHz
     - 5.3 mV, -25 / -38 mV, 0.26 V
     - 1.1 mV, -27 / -37 mV, 0.43 V
     - 11.8 mV, -41 / -42 mV, 0.14 V
   * - CLK 3.96 MHz
     - 7.5 mV, -25 / -38 mV, 0.27 V
     - 1.3 mV, -29 / -37 mV, 0.48 V
     - 12.7 mV, -26 / -42 mV, 0.14 V
   * - V_STORE 0.8 V
     - 7.3 mV, -25 / -25 mV, 0.17 V
     - 2.6 mV, -25 / -25 mV, 0.31 V
     - 11.2 mV, -48 / -30 mV, 0.12 V
   * - V_STORE 1.5 V
     - 5.7 mV, -39 / -47 mV, 0.23 V
     - 1.2 mV, -30 / -42 mV, 0.51 V
     - 14.2 mV, -50 / -29 mV, 0.16 V
   * - 17 nF, count 38
     - 2.3 mV, -25 / -38 mV, 0.24 V
     - 2.7 mV, -25 / -37 mV, 0.39 V
     - 9.1 mV, -39 / -42 mV, 0.14 V
   * - 49 nF, count 65
     - 10.9 mV, -25 / -39 mV, 0.23 V
     - 8.7 mV, -25 / -37 mV, 0.46 V
     - 15.4 mV, -27 / -42 mV, 0.20 V
   * - 17 nF, count 51
     - 0.8 mV, -24 / -38 mV, 0.25 V
     - 1.6 mV, -27 / -38 mV, 0.39 V
     - 8.5 mV, -41 / -42 mV, 0.09 V
   * - 49 nF, 160 Hz, count 65, V_STORE 1.5 V
     - 12.6 mV, -25 / -47 mV, 0.29 V
     - 9.5 mV, -28 / -42 mV, 0.58 V
     - 15.8 mV, -51 / -50 mV, 0.18 V

Every residual is within 16 mV, against the specification's 60 mV and the aim of 30 mV, and the
highest are at ff_hot in every case, where the zero comparator trips highest above VSS (14.8 mV
against 9.1 mV at ss_cold on the block bench). The same cases before the latch (release of
commit b971da4, ``signoff sim extract --corner tt``) read 40.6 mV at count 51, 58.5 mV with CLK
4.04 MHz, and 466 mV with count 51 on 17 nF, where V_REC went to -0.51 V at the opening and LX1 to
-0.57 V. CI runs each case at ff_hot, and the LX2 case at 49 nF, 160 Hz and V_STORE 1.5 V at
ss_cold.

Of the charge that L_EXT carries from the opening to the park, 14.65 of 17.38 nC reached C_STORE
at tt with count 51 (``transfer_store_nc`` and ``transfer_inductor_nc`` of the same run), so
2.7 nC, about 6.6 nJ a cycle at 1.2 V, still goes to VSS at the handover, against 3.2 of 17.7 nC
before the latch (14.51 of 17.74 nC in the run of commit b971da4). Where the rest goes was not
traced.

Pins without V_CHIP
-------------------

``signoff sim unpowered`` (bench/unpowered.spice): the channel harvests in VM-SECE at Vp,oc 3 V,
then both supplies fall 20 us after the first extraction, when Cp has just been emptied, so the
next half cycle swings the beam a full 2 Vp,oc. The figure is the largest voltage across any gate
oxide on PA, PB, VREC or LX1 while V_CHIP is below 0.1 V, over about 2.3 beam cycles. Extracted
NVC and diode, commit be9376b (the NVC with its clamp) and, without the clamp, the NVC of the
commit before it.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 49 nF, 160 Hz, no clamp
     - 4.79 V
     - 4.80 V
     - 5.23 V
   * - 49 nF, 160 Hz, with the clamp
     - 3.09 V
     - 3.28 V
     - 3.05 V
   * - 17 nF, 160 Hz, with the clamp
     - 3.17 V
     - 3.12 V
     - 2.88 V

At Vp,oc 3.5 V and ff_hot the stress is 5.89 V without the clamp and 3.32 V with it. No pin went
below -0.27 V and V_REC stayed below 0.26 V without V_CHIP. The clamp alone (its device lines on
the schematic, one pin driven with 148 uA) holds 4.30, 3.87 and 3.41 V at ss_cold, tt and ff_hot,
and leaks 0.007, 0.019 and 0.37 nA a pin at 1.8 V with V_CHIP present. The NVC grew from
136,443 to 150,099 um2 with it. One channel run costs about 100 s of CPU at tt, 115 s at ff_hot
and 275 s at ss_cold, so CI runs the 49 nF case at ss_cold and the 17 nF case at tt, where the
table above is highest.

With the clamp in place, ``signoff sim track --corner tt`` gives 4.868 mV without mismatch
(4.837 mV before) and 4.35 to 7.85 mV over its 30 samples (4.12 to 7.43 mV before). The fixed-seed
draws are handed out in netlist order, so adding devices anywhere reshuffles the samples.

Model in two simulators
-----------------------

``tclsh model/run.tcl harvest_tb`` and the same with ``--verilator`` (Verilator 5.046), commit
277861a. Before the model was made independent of the order of processes, Verilator gave
117.10 nJ and a gain of 2.13 against 176.92 nJ and 3.25 in Icarus. Now both simulators print the
same figures to 10 digits: 178.00 nJ VM-SECE, 54.34 nJ VM-only and a gain of 3.276, with a
residual of 7.80 mV at the comparator's default threshold and delay. burst_tb gives a gain of
7.44 and record_tb 177.17 nJ in its last cycle and 21.25 uW, again the same in both.

CPU (user) time, with the Verilator build on two jobs:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Icarus build
     - Icarus run
     - Verilator build
     - Verilator run
   * - harvest_tb
     - 0.02 s
     - 0.65 s
     - 13.5 s
     - 0.06 s
   * - burst_tb
     - 0.01 s
     - 22.6 s
     - 13.8 s
     - 1.6 s
   * - record_tb
     - 0.01 s
     - 84.8 s
     - 10.2 s
     - 4.6 s

Tracking from a set state
-------------------------

The tracking benches now start with ``uic`` from a set state of the supply and the bias, instead
of an operating point that converged only through ngspice's transient fallback, and measure the
cycle from a quarter period to five quarters. ``signoff sim track --corner tt --samples 0`` on the
extracted NVC of commit 8b4b479: 4.872 mV from the set state over the second cycle, and 4.842 mV
over the new window, with 8.8 and 6.8 s of ngspice time. Most of
the 50 s of a ``signoff sim`` of this bench is the extraction of the NVC, which ``signoff run``
makes once.

CPU time of CI
--------------

``signoff run signoff/hadsece.toml`` alone on commit 1de9cc1 took 24.3 minutes on 8 cores and
170 CPU minutes (spec 1359 s, faults 96 s), with the model, burst, logic and flow benches and
five planted faults in place. The same run on commit 355c3a8 and the two after it, with
ngspice's default sparse solver and the model fault aimed at the bench that also runs the
transistor channel, took 38.4 minutes and 242 CPU minutes (spec 1964 s, faults 337 s), partly
beside a single-core run of another worker. KLU took 2 min 31 s of ``extract`` at tt down to
1 min 59 s in a hand run of the same deck, and moved its residual from 40.87 to 40.59 mV.

A whole ``.ci/run`` on a clean clone of commit 1a17669 took 34.6 minutes on 8 cores and 222 CPU
minutes, with the three configurations one after the other (hadsece 30.4 minutes, nvc 5 minutes).
Its bench ``model`` failed at once at every corner (see the design notes), so a passing run costs
about 20 CPU minutes more. The per-run times of its channel benches were about a quarter longer
than in the run on commit 1de9cc1 above, on the same machine. The configurations now run side by
side, so the drawn blocks' runs no longer follow the channel's.

A whole ``.ci/run`` on a clean clone of commit 778ad08, with the configurations side by side, took
33.7 minutes on 8 cores: the channel's sign-off 32.3 minutes (spec rows 1810 s, faults 130 s),
nvc and diode beside it. Every figure of that run equals the run of 1de9cc1. The aim of
30 minutes is missed by about a tenth, and the pending list says so.

Until commit b419da3 only the tracking, start-up, SECE, loop and fit decks set ngspice's
``num_threads`` to 1; the other channel decks ran on ngspice's default of two threads, so eight
runs side by side asked for sixteen threads of eight cores. A hand run of the deck of ``harvest``
at tt (from the ``signoff run`` of commit 1de9cc1, the channel with its extracted NVC and diode,
nothing else running) took 254 s of wall time and 459 s of CPU on two threads, and 355 s and 346 s
of CPU on one: a quarter less CPU for the same figures (176.817 nJ, gain 3.25925, 15009 time
points, 70135 iterations). Three quarters of its time is the loading of the device models (265 of
351 s). Every deck now sets one thread.

A whole ``.ci/run`` on a clean clone of commit 0b630cc, with every deck on one thread and the
configurations side by side, took 29.2 minutes (1750 s) on 8 cores and 204 CPU minutes of the
machine: the channel's spec rows 1572 s and its faults 121 s, nvc and diode beside it. All 440 row
values of its channel sign-off (values.csv) equal those of the run of 1de9cc1. The aim of 30
minutes is met, with less than a tenth to spare; the per-run times on this machine have varied by
about a quarter between runs of the same commit. The last runs to end were range at ff_hot, 49 nF
and 90 Hz (458 s, started at 1034 s of the spec rows) and the fit-only bench ``fitted`` (66 s).

The same on commit c695be0, whose test command writes each configuration's exit status by a rename,
took 28.5 minutes (1709 s): spec rows 1546 s, faults 96 s, 9 passed, 0 failed, and again every row
value of the channel sign-off equal to the run of 1de9cc1.

A whole ``.ci/run`` on a clean clone of commit c6f5d30 (layouts, extraction and ``signoff run`` on
the three configurations) took 27.4 minutes on 8 cores and 184 CPU minutes, against the aim of
30 minutes and about 150 CPU minutes, so the CPU aim is missed by about a fifth. The same run on
commit 1775be7, before the P1 and SECE mismatch rows ran at three corners, took 23.6 minutes and
157 CPU minutes. One run of a bench at tt on the extracted NVC and
diode costs about: harvest 6 to 7 min, extract 2.4 min per clock, peak 6.7 min, range 4 min,
track 50 s, p1 33 s, pkd 18 s, sece 20 s, startup 5 s, p1loop 1.5 s (user time of single
``signoff sim`` runs, with other runs beside them). On the extracted NVC a track run costs three
times its schematic run, because of the drawn wiring capacitance.

A whole ``.ci/run`` on a clean clone of commit 3650053, where the handover latch ends the ring
and the new range, pin and audit rows run, took 33.4 minutes (2003 s) on 8 cores: 10 passed,
0 failed, nvc and diode SIGNOFF PASS, and the channel SIGNOFF OPEN with 107 of 109 spec items
passed (1839 s) and the planted faults caught (101 s). The two open items are the rows of the
pending list. One to three simulations of the SECE block from another worker ran beside it. The
last run to end was ``vdigloss`` at tt, which took about 15 minutes against about 4 at the other
corners, because the net ZERO floated while VDIG was absent (see the design notes).

The same on commit ae7de95, with a keeper on ZERO, took 27.6 minutes (1656 s) and failed: the
operating point of the fit's SECE run failed its gmin stepping at ff_hot and dropped the .ic on
Cp and C_STORE, so the benches ``model`` and ``burst`` stopped there. The keeper was taken back,
so the channel's netlists are again those of commit 3650053, and the CI time stays over its aim
of 30 minutes on the pending list.

A whole ``.ci/run`` on a clean clone of commit 6679c02, whose circuits, benches and limits are
those of commit 3650053, with the shared lock beside it and no other simulation running, took
18.0 minutes (1082 s) on 8 cores: 10 passed, 0 failed, the lock compared and passed in all three
configurations, nvc and diode SIGNOFF PASS, and the channel SIGNOFF OPEN with 107 of 109 spec
items passed (974 s) and the planted faults caught (58 s). ``vdigloss`` at tt took about 5 minutes
(from the times of its run folder). An earlier run on commit d6aeb11, without the lock beside it,
took 15.8 minutes. The pending list still carries the 33.4 minutes of commit 3650053.

The table below is the CPU time of the first cut, on the schematic.

CPU time of the first cut
-------------------------

User time of ``signoff sim BENCH --corner tt`` on one core, with other runs beside it. A whole
``signoff run`` of this configuration took 18 minutes on 8 cores and 99 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Plan
   * - harvest
     - 6 min 49 s
     - 3 min
   * - peak
     - about 12 min
     - none
   * - extract
     - 2 min 16 s
     - 30 s
   * - powerup
     - 4 min 28 s
     - none
   * - idle
     - 28 s
     - 20 s
   * - track (one sample)
     - 21 s
     - 15 s
   * - p1
     - 24 s
     - 10 s
   * - pkd
     - 20 s
     - none
   * - sece
     - 19 s
     - none
   * - startup
     - 4 s
     - 20 s

Every clock edge through the SoC buffer costs the whole channel about 25 time points, so the
channel benches are dominated by the roughly 110 clock cycles of each extraction. harvest,
extract and p1 exceed twice the plan's line, so the CPU plan needs revising before
corners and mismatch are added to the harvest rows.

# hadsece

hadsece is one piezoelectric harvesting channel for the power manager of a wrist-worn health
monitor, in SKY130. An active negative-voltage converter (NVC) rectifies the thin-film PZT beam
onto V_REC, and the active diode P1 charges the storage capacitor C_STORE while V_REC is above
V_STORE (voltage mode, VM). With SECE enabled, the channel then extracts the charge left on the
beam capacitance Cp at each current zero, or at the V_REC peak where V_STORE is never reached, by
ringing it through an off-chip 2.2 mH inductor into C_STORE. A zero comparator on V_REC ends each
ring at the zero of V_REC, whatever the clock and COUNT do. Every half cycle then starts from zero
instead of from minus V_STORE. The technique is the reconfigurable VM/SECE scheme of
"Multi-Beam Shared-Inductor Reconfigurable Voltage/SECE-Mode Piezoelectric Energy Harvesting of
Multi-Axial Human Motion" (ISSCC, paper 27.4), here for one beam.

```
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
                  (NVC, P1)       TG1, N1, N2, P2, ---> ZERO (handover latch)
                                  zero comparator, shifters, LX2 clamp
                                   |          |
                                  LX1 -L_EXT- LX2
```

## Results

Every figure below was made by `.ci/run` on a clean clone of commit 3650053 (33.4 minutes on 8
cores). The head has the same circuits and benches, and differs from it in the documents, one
comment of the model and a check of V_STORE at the start of the fit's SECE run. The NVC (with its clamp) and the active
diode are simulated on their extracted layouts (Magic, capacitance only) in every row, and the
detector, the SECE switches and the bias on their schematics with estimated wire loads. The model
rows come from the real-number model, fitted at each corner from block runs of the same netlists,
and the logic and flow rows from the sequencer's RTL and its routed netlist. Corners: tt (3.3 V,
27 C), ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 70 C). Ranges are over the mismatch samples of the
row. Rows marked "at the worst corner" run at the one corner where a recorded three-corner sweep
found them worst (`make ring-sweep`, `make range-sweep`).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VM-only energy per cycle (vm_energy) | 48.96 nJ min | 54.23 nJ | 54.21 nJ | 53.88 nJ |
| VM-SECE energy per cycle (harvest_typical, harvest_every_corner) | 155.5 nJ at tt, 132.2 nJ | 178.4 nJ | 177.9 nJ | 176.9 nJ |
| VM-SECE over VM-only (sece_gain) | 2.7 min | 3.291 | 3.281 | 3.284 |
| V_REC 1 us after TG1 and N1 open, count 51 (extraction_residual) | 60 mV max | 6.4 mV | 2.1 mV | 13.4 mV |
| The same with CLK 1% fast (extraction_residual_fast_clock) | 60 mV max | 5.3 mV | 1.1 mV | 11.8 mV |
| The same with CLK 1% slow, V_STORE 0.8 and 1.5 V, 17 nF and 49 nF, COUNT 51 on 17 nF (ring_end rows, at the worst corner) | 60 mV max |  |  | 8.5 to 15.4 mV |
| Lowest PA, PB and LX1 with COUNT 51 on 17 nF (ring_end_long_count_pa, _pb, _lx1) | -0.1 V min |  |  | -42 mV |
| Lowest LX1 over an extraction (extract_lx1_low) | -0.1 V min | -31 mV | -27 mV | -33 mV |
| Highest LX2 above V_STORE over an extraction (extract_lx2_high), and at 49 nF, 160 Hz, V_STORE 1.5 V (lx2_high_at_top_of_range) | 0.8 V max, the pin range | passed | passed | passed |
| Tracking, 17 nF directly across PA-PB, 30 mismatch samples (tracking) | 15 mV max | 4.4 to 7.9 mV | 5.0 to 9.4 mV | 3.7 to 6.8 mV |
| Tracking at 50 mV peak, 17 nF directly across PA-PB (tracking_50mv, stretch) | 15 mV max | 3.6 mV | 4.5 mV | 2.9 mV |
| Quiescent current from V_CHIP (quiescent) | 1.5 uA max | 0.664 uA |  |  |
| Bias settling after a 1 ms and a 100 ms ramp (bias_startup, bias_start_slow_ramp) | 2 ms max | 0 | 0 | 0 |
| Bias start from the zero-current state, V_CHIP at its value, start-up node discharged as after power-up (bias_start_from_zero) | 2 ms max | 0.36 us | 0.50 us | 0.30 us |
| Phase margin of P1's loop, Cp 17 and 49 nF, 2 and 45 uA (p1_loop_phase_margin) | 45 deg min | 57.4 deg | 59.0 deg | 53.2 deg |
| P1 turn-ons per conducting half cycle (p1_single_turn_on) | exactly 1 | 1 | 1 | 1 |
| P1 drop at V_STORE 1.5 V, 49 nF, 160 Hz (p1_drop_at_top_of_range) | 100 mV max | 25.4 mV | 27.2 mV | 17.7 mV |
| VM-SECE energy over the ideal at 17 nF, 160 Hz / 49 nF, 90 Hz (range rows, at the worst corner) | 0.7 min |  |  | 0.945 / 0.943 |
| TRIG after a 1.0 V / 0.5 V peak | 150 us max | 92.9 / 103.8 us | 107.4 / 121.9 us | 74.3 / 76.9 us |
| TRIG after the current zero (p1_trigger_after_zero) | 150 us max | 81.5 us | 80.1 us | 82.4 us |
| Transfer efficiency of the SECE switches (sece_transfer_efficiency) | 0.6 min | 0.893 | 0.877 | 0.890 |
| Lowest LX1 with VDIG lost in the ring, also 3 us before the zero, LX2 staying above VSS (vdig_loss rows) | -0.1 V min | -12 mV | -14 mV | -16 mV |
| Highest TG1 or P2 gate above its source with VDIG lost or absent (vdig_loss_switches_open, powerup_switches_open) | 0.3 V max | 0.027 V | 0.042 V | 0.019 V |
| Largest drop of the N1 and N2 gates below V_CHIP with VDIG lost or absent (parks_closed rows) | 0.3 V max | 0.02 mV | 0.05 mV | 0.00 mV |
| Largest gate-oxide voltage without V_CHIP, Vp,oc 3 V, 49 nF / 17 nF (unpowered rows, at the worst corner) | 5.5 V max | - / 3.08 V | 3.29 V / - |  |
| Charge into C_STORE over the beam's charge plus 20 nA, p1 bench / VM-only cycle (charge_audit_p1, charge_audit_vm) | 1 max | 0.9958 / 0.9908 | 0.9951 / 0.9898 | 0.9965 / 0.9850 |
| The same at Vp,oc 3 V (charge_audit_p1_large, charge_audit_vm_large) | 1 max | 0.9981 / 0.9974 | 0.9978 / 0.9973 | 0.9984 / 0.9948 |
| V_STORE at the start of each measured window (rows ending in _store_start) | 10 mV max | 5.773 mV | 5.809 mV | 5.711 mV |
| Model against transistors, VM-SECE energy per cycle (model_agreement, model) | 10% max | 0.94% | 1.22% | 1.71% |
| Model's VM-SECE energy per cycle (model_harvest_typical, model) | 155.5 nJ min | 180.1 nJ |  |  |
| VM-SECE over VM-only on a 1.6 V burst decaying with 50 ms (burst_gain, model, stretch) | 2.5 min | 7.67 | 7.67 | 7.65 |
| Failed checks of the sequencer bench, unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 |  |  |
| Setup and hold slack of the routed sequencer, worst of slow and fast (flow rows) | 0 ns min | 47.7 ns, 0.193 ns |  |  |
| Detailed-route violations (flow_route_violations) | 0 | 0 |  |  |
| Lowest LX1 / LX2 when the sequencer drops every command in the ring (sece_fault rows, open) | -0.1 V min | -0.60 / -0.32 V | -0.65 / -0.40 V | -0.52 / -0.20 V |

The last row is open, with the CI time, on the pending list. The two LX2 rows give no figure,
because their benches step over the peak at the handover (the datasheet, section Electrical
characteristics). The planted faults are caught: two in circuits (the bias start-up injector, and
a bias mirror of the diode that the fitted model carries), two in the layouts (a gate bar of the
drawn NVC, the replica gate of the drawn diode) and one in the sequencer (its ring one clock
short). `signoff/pending` lists what is still open, and CI prints it. Runs that CI does not
repeat (harvest under mismatch, the range sweep, the crossings, 300 tracking samples, the
datasheet's curves) are in `doc/runs.rst`, and the datasheet is `doc/datasheet.rst`.

## Layout

The negative-voltage converter and the active diode are drawn by Magic scripts from the kit's
device generators (`make layout`) and pass DRC and LVS in their own configurations
(`signoff/nvc.toml`, `signoff/diode.toml`). The pictures are made by `make plots`.

| hadsece_nvc | hadsece_diode |
|---|---|
| ![NVC layout](doc/hadsece_nvc.png) | ![Active diode layout](doc/hadsece_diode.png) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| PA, PB | analog | -0.3 to V_STORE + 0.3 V | Beam terminals |
| VREC | analog out | 0 to V_STORE + 0.1 V | Rectified beam voltage, brought out for test |
| VSTORE | analog | 0.8 to 1.5 V | Storage capacitor, 10 uF |
| LX1, LX2 | analog | -0.1 to V_STORE + 0.8 V | External inductor, 2.2 mH |
| VCHIP | supply | 3.0 to 3.6 V | Analog supply |
| VDIG | supply | 1.62 to 1.98 V | Logic supply of the sequencer and its cells |
| VSS | ground | 0 V | |
| CLK | in, VDIG | 4 MHz within 1% | Sequencer clock, running within 50 us of CLK_REQ |
| CLK_REQ | out, VDIG | | Asks the SoC for CLK from TRIG to the end of the extraction, and after RST_N until TRIG is sampled low |
| RST_N | in, VDIG | | Asynchronous reset. TG1 and P2 open, N1 and N2 closed |
| SECE_EN | in, VDIG | | 1 selects VM-SECE, 0 selects VM-only |
| COUNT[6:0] | in, VDIG | 1 to 127 | Nominal quarter period of the ring in clock cycles (51 for Cp = 30 nF) and the length of the transfer. The ring ends at the zero of V_REC, or after COUNT + 4 cycles |

## Use

The channel needs a Linux machine with ngspice 45 (with XSPICE d_cosim and its Icarus Verilog
library ivlng), Icarus Verilog, Verilator 5 (the model's second simulator), Magic, Netgen, KLayout, OpenROAD with its flow scripts under
`FLOW_HOME`, Yosys and OpenSTA, Tcl, make, ImageMagick for the layout pictures, the SKY130A PDK
under `PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which
also lists every part of the specification not built yet.

The channel harvesting at typical, with its energies per cycle, on the extracted NVC and diode:

    make harvest

The tests (the measurement and netlist scripts, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

`.ci/run` installs make, Tcl and Verilator where they are missing, checks for the machine's tools
and runs `make test`. Runs that CI does not repeat are make targets, recorded in `doc/runs.rst`:
`make harvest-mismatch`, `make crossings`, `make range-sweep`, `make ring-sweep` (the end of the
ring over the stated ranges at every corner), `make track-mismatch` and
`make datasheet` (the datasheet's curves, which also need gnuplot). `make flow` takes the
sequencer through the stock OpenROAD flow alone.

## Model

`model/hadsece_model.sv` is a real-number SystemVerilog model of the channel around the
sequencer's RTL, for the SoC's simulations and for records too long for the transistors (shock
bursts, seconds of beam). `tclsh model/run.tcl harvest_tb` runs one harvest cycle in Icarus, and
`tclsh model/run.tcl --verilator harvest_tb` the same in Verilator (`burst_tb` the 50 ms burst,
`record_tb` a long record), and any parameter can be set as a plusarg (`+r_ring=6`). The model
gives the same figures in both simulators, and the tests require them to agree within 0.1%. The
bench `model` fits the parameters at a corner from short block runs and compares the model with
the transistors. The datasheet is `doc/datasheet.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the channel `hadsece.spice` |
| rtl/ | The sequencer and its ngspice view |
| model/ | The real-number model, its fit and its testbenches |
| flow/ | The sequencer's OpenROAD flow script and constraints |
| layout/ | The Magic scripts that draw the NVC and the active diode |
| scripts/ | The merge of parallel fingers in the extracted netlists, and the log keeper of recorded runs |
| bench/ | ngspice testbenches, the board models they share, measurement scripts and the configurations of the recorded runs |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the measurement and netlist scripts, their input decks and the planted faults |
| doc/ | Datasheet, design review, design notes, recorded runs, and the pictures with their scripts |

# hadsece

hadsece is one piezoelectric harvesting channel for the power manager of a wrist-worn health
monitor, in SKY130. An active negative-voltage converter (NVC) rectifies the thin-film PZT beam
onto V_REC, and the active diode P1 charges the storage capacitor C_STORE while V_REC is above
V_STORE (voltage mode, VM). With SECE enabled, the channel then extracts the charge left on the
beam capacitance Cp at each current zero, or at the V_REC peak where V_STORE is never reached, by
ringing it through an off-chip 2.2 mH inductor into C_STORE. Every half cycle then starts from zero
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
                  (NVC, P1)       TG1, N1, N2, P2, shifters, LX2 clamp
                                   |          |
                                  LX1 -L_EXT- LX2
```

## Results

RESULTS_TABLE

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
| LX1, LX2 | analog | -0.7 to V_STORE + 0.8 V | External inductor, 2.2 mH |
| VCHIP | supply | 3.0 to 3.6 V | Analog supply |
| VDIG | supply | 1.62 to 1.98 V | Logic supply of the sequencer and its cells |
| VSS | ground | 0 V | |
| CLK | in, VDIG | 4 MHz within 1% | Sequencer clock, running within 50 us of CLK_REQ |
| CLK_REQ | out, VDIG | | Asks the SoC for CLK from TRIG to the end of the extraction |
| RST_N | in, VDIG | | Asynchronous reset. TG1 and P2 open, N1 and N2 closed |
| SECE_EN | in, VDIG | | 1 selects VM-SECE, 0 selects VM-only |
| COUNT[6:0] | in, VDIG | 1 to 127 | TG1/N1 on-time in clock cycles, 51 for Cp = 30 nF |

## Use

The channel needs a Linux machine with ngspice 45 (with XSPICE d_cosim and its Icarus Verilog
library ivlng), Icarus Verilog, Magic, Netgen, KLayout, Tcl, make, ImageMagick for the layout
pictures, the SKY130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command that judges every
figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which
also lists every part of the specification not built yet.

The channel harvesting at typical, with its energies per cycle, on the extracted NVC and diode:

    make harvest

The tests (the measurement and netlist scripts, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

`.ci/run` installs make and Tcl where they are missing and runs `make test`. Runs that CI does not
repeat are make targets, recorded in `doc/runs.rst`: `make harvest-mismatch`, `make crossings`,
`make range-sweep` and `make track-mismatch`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the channel `hadsece.spice` |
| rtl/ | The sequencer and its ngspice view |
| layout/ | The Magic scripts that draw the NVC and the active diode |
| scripts/ | The merge of parallel fingers in the extracted netlists |
| bench/ | ngspice testbenches, the board models they share, measurement scripts and the configurations of the recorded runs |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the measurement and netlist scripts, their input decks and the planted faults |
| doc/ | Design review, design notes, recorded runs and the layout pictures |

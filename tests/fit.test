package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source model/fit.tcl

proc wave {name} {
    fit::read_waveform tests/cases/fit_$name.txt
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc text {name} {
    set channel [open tests/cases/fit_$name]
    set content [read $channel]
    close $channel
    return $content
}

# WAVEFORM PRIMITIVES
test crossing-rise {a ramp from -1 to 1 over 2 s crosses 0.5 at 1.5 s} {
    near [fit::crossing {0 2} {-1 1} 0.5 rise] 1.5 1e-12
} 1
test crossing-from {the second rise is found after the first} {
    near [fit::crossing {0 1 2 3 4} {0 1 0 2 0} 0.5 rise 1.5] 2.25 1e-12
} 1
test crossing-fall {a rising ramp has no fall} {
    catch {fit::crossing {0 2} {-1 1} 0 fall}
} 1
test integral-triangle {a triangle of 2 by 3 holds 3} {
    near [fit::integral {0 1 2} {0 3 0} 0 2] 3.0 1e-12
} 1
test integral-cut {the limits cut a segment} {
    near [fit::integral {0 2} {0 2} 0.5 1.5] 1.0 1e-12
} 1
test integral-outside {limits beyond the waveform fail} {
    catch {fit::integral {0 1} {1 1} 0 2}
} 1
test value-between {a value between two points} {
    near [fit::value_at {0 1} {1 3} 0.25] 1.5 1e-12
} 1
test peak-second {the larger of two bumps, second} {
    fit::peak_time {0 1 2 3 4} {0 0.5 0 0.9 0}
} 3
test peak-first {the larger of two bumps, first} {
    fit::peak_time {0 1 2 3 4} {0 0.9 0 0.5 0}
} 1

# WAVEFORM FILES
test read-known {columns are read by their lower-case names} {
    llength [dict get [wave nvc_known] v(xnvc.g2)]
} 20
test read-garbled {a garbled number fails} {
    catch {wave nvc_garbled}
} 1
test read-missing-file {a missing file fails} {
    catch {wave nvc_none}
} 1

# NVC
test nvc-delay {swap delays of 12 and 6 us give 9 us} {
    near [dict get [fit::nvc [wave nvc_known] 3.3 400e-6 500e-6] t_nvc] 9e-6 0.05e-6
} 1
test nvc-delay-swapped {swap delays of 6 and 12 us give 9 us too} {
    near [dict get [fit::nvc [wave nvc_swapped] 3.3 400e-6 500e-6] t_nvc] 9e-6 0.05e-6
} 1
test nvc-resistance {2 mV more drop for 2 mA more load is 1 ohm} {
    near [dict get [fit::nvc [wave nvc_known] 3.3 400e-6 500e-6] r_nvc] 1.0 0.01
} 1
test nvc-missing {a missing gate column fails} {
    catch {fit::nvc [wave nvc_missing] 3.3 400e-6 500e-6}
} 1

# P1
test p1-slope {7 mV at 10 uA and 8 mV at 30 uA is 50 ohm} {
    near [dict get [fit::p1 [wave p1_known] 3.3 1.8 400e-6 600e-6] r_p1] 50.0 0.5
} 1
test p1-drop {the line meets zero current at 6.5 mV} {
    near [dict get [fit::p1 [wave p1_known] 3.3 1.8 400e-6 600e-6] v_p1] 6.5e-3 0.05e-3
} 1
test p1-swapped-points {the same line from the points in the other order} {
    near [dict get [fit::p1 [wave p1_known] 3.3 1.8 600e-6 400e-6] r_p1] 50.0 0.5
} 1
test p1-off {VM_H falls 81 us after the current zero} {
    near [dict get [fit::p1 [wave p1_known] 3.3 1.8 400e-6 600e-6] t_p1_off] 81e-6 0.1e-6
} 1
test p1-trigger {TRIG rises 90 us after the current zero, not with its level at the start} {
    near [dict get [fit::p1 [wave p1_known] 3.3 1.8 400e-6 600e-6] t_trig_zero] 90e-6 0.1e-6
} 1
test p1-stuck {VM_H that never falls fails} {
    catch {fit::p1 [wave p1_stuck] 3.3 1.8 400e-6 600e-6}
} 1

# DETECTOR AT THE PEAK
test peak-delay-second {TRIG 90 us after the larger, second peak} {
    near [dict get [fit::peak [wave peak_second] 1.8] t_trig_peak] 90e-6 0.1e-6
} 1
test peak-delay-first {TRIG 90 us after the larger, first peak} {
    near [dict get [fit::peak [wave peak_first] 1.8] t_trig_peak] 90e-6 0.1e-6
} 1

# SECE
test sece-ring {a chip drop of 2 ohm times the current in the ring} {
    near [dict get [fit::sece [wave sece_known] 3.3] r_ring] 2.0 0.02
} 1
test sece-transfer {20 ohm of loss between the inductor and C_STORE} {
    near [dict get [fit::sece [wave sece_known] 3.3] r_transfer] 20.0 0.2
} 1
test sece-p2 {P2 opens 0.5 us after the current zero} {
    near [dict get [fit::sece [wave sece_known] 3.3] t_p2_off] 0.5e-6 0.01e-6
} 1
test sece-residual {40 mV on Cp 1 us after TG1 opens} {
    near [dict get [fit::sece [wave sece_known] 3.3] residual] 0.04 1e-4
} 1
test sece-no-zero {a transfer current that never reaches zero fails} {
    catch {fit::sece [wave sece_nozero] 3.3}
} 1
test zero-threshold {V_REC is 0 V where the latch crosses half of V_CHIP at 2.5 us} {
    near [dict get [fit::zero [wave zero_known] 3.3] v_zero] 0.0 1e-9
} 1
test zero-delay {TG1 opens 0.55 us after the latch sets} {
    near [dict get [fit::zero [wave zero_known] 3.3] t_zero] 0.55e-6 1e-12
} 1
test zero-same-step {a latch and an opening within one 8 ns step read as no delay} {
    near [dict get [fit::zero [wave zero_same_step] 3.3] t_zero] 0.0 1e-15
} 1
test zero-same-step-threshold {V_REC where the latch crosses half of V_CHIP in that step} {
    near [dict get [fit::zero [wave zero_same_step] 3.3] v_zero] 0.0086 1e-6
} 1
test zero-late {a latch that sets 1 us after TG1 has opened fails} {
    catch {fit::zero [wave zero_late] 3.3}
} 1
test zero-missing {a waveform without the latch fails} {
    catch {fit::zero [wave zero_missing] 3.3}
} 1

# DECKS
# The decks run with an empty header and netlist in a folder of their own.
set decks [file join $root build tests fit]
file delete -force $decks
file mkdir $decks
close [open $decks/empty.spice w]
set env(SIGNOFF_HEADER) $decks/empty.spice
set env(SIGNOFF_NETLIST) $decks/empty.spice

test deck-known {a deck runs and prints its figure} {
    near [fit::figure [fit::simulate tests/cases/fit_deck_known.spice $decks {}] current] 1e-3 1e-9
} 1
test deck-stimulus {the stimulus replaces a .param of the same name} {
    near [fit::figure [fit::simulate tests/cases/fit_deck_known.spice $decks {level 2}] current] 2e-3 1e-9
} 1
test deck-root {$ROOT becomes a link in the run folder, which ngspice's lowercasing keeps} {
    set channel [open [fit::prepare tests/cases/fit_deck_root.spice $decks {}]]
    set text [read $channel]
    close $channel
    list [regexp {sim_args=\["\./root/build/rtl/hadsece_seq\.vvp"\]} $text] \
        [expr {[file normalize [file readlink $decks/root]] eq $root}]
} {1 1}
test deck-broken {a deck that ngspice refuses fails} {
    catch {fit::simulate tests/cases/fit_deck_broken.spice $decks {}}
} 1

# LOGS
test log-known {a figure among other lines} {
    fit::figure [text log_known.log] i_q
} 6.51398E-07
test log-garbled {a garbled figure fails} {
    catch {fit::figure [text log_garbled.log] i_q}
} 1
test log-missing {a missing figure fails} {
    catch {fit::figure [text log_missing.log] i_q}
} 1
test log-nan {a figure of nan fails} {
    catch {fit::figure [text log_nan.log] i_q}
} 1
test model-output {the model's energy from its testbench output} {
    fit::figure [text model_harvest.log] e_sece_nj
} 178.8640

file delete -force $decks
cleanupTests

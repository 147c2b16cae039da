package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Runs one case deck and returns the value printed under name, or an error when none is.
proc figure {deck name} {
    catch {exec ngspice -b tests/cases/$deck.cir 2>@1} output
    if {![regexp -line "^$name = (\[-+0-9.eE]+)\\s*$" $output -> value]} {
        error "no figure $name: [string range $output 0 400]"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RISING EDGES
test edges-three {three pulses give three rises} {
    figure edges_three edge_count
} 3
test edges-six {six pulses give six rises, not three or twelve} {
    figure edges_six edge_count
} 6
test edges-gated {only rises where the gate is high count} {
    figure edges_gated edge_count
} 3
test edges-falling {falling edges are not counted} {
    figure edges_falling edge_count
} 3
test edges-missing {a missing input signal gives no figure} {
    catch {figure edges_missing edge_count}
} 1

# SETTLING TIME
test settle-late {a dip until 2.4 ms after a ramp ending at 1 ms} {
    near [figure settle_late settle_ms] 1.4 0.01
} 1
test settle-early {settled before the ramp ends} {
    figure settle_early settle_ms
} 0
test settle-dead {a core that never starts reports its whole window} {
    figure settle_dead settle_ms
} 4
test settle-negative {a current of the wrong sign is not taken as settled} {
    figure settle_negative settle_ms
} 4
test settle-missing {a missing input signal gives no figure} {
    catch {figure settle_missing settle_ms}
} 1

# BIAS START-UP CASE
test bias-settle {settles 0.36 ms after a ramp ending at 1 ms} {
    near [figure bias_known bias_settle_ms] 0.36 0.02
} 1
test bias-good {PG_H rises at 2.2 ms and falls at 3.3 ms, and the rise counts} {
    near [figure bias_known bias_good_ms] 2.205 0.01
} 1
test bias-core {the mean over the last 0.5 ms, 2 uA after 5 uA} {
    near [figure bias_known bias_icore_ua] 2.0 0.05
} 1
test bias-output {the final output current} {
    near [figure bias_known bias_iout_na] 50 0.5
} 1
test bias-never-good {PG_H below half of V_CHIP reads as never} {
    figure bias_never_good bias_good_ms
} 1000
test bias-missing {a missing PG_H gives no figure} {
    catch {figure bias_missing bias_good_ms}
} 1
test bias-constant {a single V_CHIP value gives no figure} {
    catch {figure bias_constant bias_good_ms}
} 1

# SWITCH GATES
test gates-known {TG1 1.0 V above its source and N1 0.4 V below V_CHIP} {
    list [figure gates_known open_gate_max_v] [figure gates_known park_gate_sag_v]
} {1 0.4}
test gates-swapped {P2 and N2 with the larger values, the other order} {
    list [figure gates_swapped open_gate_max_v] [figure gates_swapped park_gate_sag_v]
} {1 0.4}
test gates-window {values outside the window do not count} {
    list [figure gates_window open_gate_max_v] [figure gates_window park_gate_sag_v]
} {0.2 0.1}
test gates-empty {an empty window gives no figure} {
    catch {figure gates_empty open_gate_max_v}
} 1
test gates-missing {a missing N2 gate gives no sag figure} {
    catch {figure gates_missing park_gate_sag_v}
} 1

cleanupTests

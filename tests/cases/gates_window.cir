switch gates: the largest values fall outside the window
vchip chip 0 3.3
vvrec vrec 0 pwl(0 1.2 10u 1.2 10.01u 0.5 20u 0.5)
vlx1 lx1 0 0.5
vtg1 tg1 0 pwl(0 0 10u 0 10.01u 1.5 20u 1.5)
vlx2 lx2 0 0.3
vstore store 0 1.2
vp2 p2 0 0.5
vn1 n1 0 pwl(0 3.3 12u 3.3 12.01u 2.9 14u 2.9 14.01u 3.3)
vn2 n2 0 3.2
.control
set num_threads=1
tran 0.1u 20u
let tg1_gate=v(tg1)
let tg1_a=v(vrec)
let tg1_b=v(lx1)
let p2_gate=v(p2)
let p2_a=v(lx2)
let p2_b=v(store)
let n1_gate=v(n1)
let n2_gate=v(n2)
let gate_chip=v(chip)
let gate_window=(time le 9u)*(time ge 1u)
source bench/measure/switch_gates.ngs
echo "open_gate_max_v = $&open_gate_max"
echo "park_gate_sag_v = $&park_gate_sag"
.endc
.end

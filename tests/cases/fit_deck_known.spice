fit deck: a source of {level} volts into 1 kOhm

.param level=1
vsource a 0 {level}
rload a 0 1k

.control
set num_threads=1
op
let current=-vsource#branch
echo "current = $&current"
.endc

.end

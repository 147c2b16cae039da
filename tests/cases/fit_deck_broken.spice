fit deck: a resistor with no value

vsource a 0 1
rload a 0

.control
set num_threads=1
op
let current=-vsource#branch
echo "current = $&current"
.endc

.end

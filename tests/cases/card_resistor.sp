card_resistor: $segments segments of sky130_fd_pr__res_xhigh_po_0p35 of $length um in series at $current A, $corner
$header
$options

* the chain runs from n0 down to ground, substrate grounded
iin 0 n0 $current
$segment_lines

.control
set num_threads=1
op
let resistance_op = v(n0) / $current
print resistance_op
quit
.endc
.end

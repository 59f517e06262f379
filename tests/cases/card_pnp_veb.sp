card_pnp_veb: $units parallel units of sky130_fd_pr__pnp_05v5_W3p40L3p40 at $current A, $corner
$header
$options

* base and collector grounded, the emitters tied
iemitter 0 e $current
$units_lines

.control
set num_threads=1
op
let veb_op = v(e)
print veb_op
quit
.endc
.end

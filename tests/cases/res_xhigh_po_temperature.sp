res_xhigh_po_temperature: one sky130_fd_pr__res_xhigh_po_0p35 of $length um at -40, 27 and 85 C, $corner
$header
$options

* far end and substrate grounded, $current A in
iin 0 top $current
xr top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$length

.control
set num_threads=1
foreach celsius -40 27 85
  set temp = $$celsius
  op
  let resistance = v(top) / $current
  echo "resistance at $$celsius C = $$&resistance"
end
quit
.endc
.end

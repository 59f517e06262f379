card_mismatch: $samples units of $cell, each fed $current A, mismatch on, $corner
$header
$options

$unit_lines

.control
set num_threads=1
set numdgt=9

* The header loads the models with mismatch off, so it is switched on here. Every
* unit draws its own mismatch when the deck is parsed, so one seed gives every sample.
alterparam MC_MM_SWITCH=1
setseed $seed
reset
op
print $probes
quit
.endc
.end

review case: bias diode and tail mismatch against fc and Q, tt 27 C
* Tail and diode sizes as design/gmc_ota.toml (nfet W 4 L 8), plus two wider candidates.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
* Tight absolute limits and gmin, because every current here is a few nA.
.option abstol=1e-15 reltol=1e-5 gmin=1e-15

.include review_bias_mismatch_body.sp
.end

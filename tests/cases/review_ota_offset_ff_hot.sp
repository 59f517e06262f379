review case: gmc_ota offset as a unity-gain follower, ff 85 C 1.98 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
* Tight absolute limits and gmin, because every current here is a few nA.
.option abstol=1e-15 reltol=1e-5 gmin=1e-15
.param supply=1.98

.include review_ota_offset_body.sp
.end

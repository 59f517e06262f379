review case: gmc_ota offset as a unity-gain follower, ss 85 C 1.62 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
* Tight absolute limits and gmin, because every current here is a few nA.
.option abstol=1e-15 reltol=1e-5 gmin=1e-15
.param supply=1.62

.include review_ota_offset_body.sp
.end

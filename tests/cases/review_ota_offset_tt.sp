review case: gmc_ota offset as a unity-gain follower, tt 27 C 1.8 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* Tight absolute limits and gmin, because every current here is a few nA.
.option abstol=1e-15 reltol=1e-5 gmin=1e-15
.param supply=1.8

.include review_ota_offset_body.sp
.end

* corner header for the bench fixtures: no models
.temp 27
.param vdd=1.8

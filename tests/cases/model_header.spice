* stand-in corner header for the model bench tests
.option method=gear reltol=1e-4 abstol=1e-15
.temp 27
.param vdd=1.2

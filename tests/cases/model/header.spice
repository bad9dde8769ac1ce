* Model extraction case: corner header
.temp 25
.param vdd=3.3

* Header of tests/test_swcap.py's pin runs in the place of signoff's: the capacitor stages need no models
.temp 25
.param vdd=1.2

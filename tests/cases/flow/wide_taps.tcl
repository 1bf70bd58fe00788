# jw_demo floorplan case for tests/test_flow.py: taps one site past the 36 um pitch
# tapcell's half-pitch 18.24 um puts taps 36.48 um apart in a row; the flow must stop.
set tap_distance 18.24

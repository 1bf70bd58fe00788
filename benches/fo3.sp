* fo3 bench
* FO3 of jw_inv_1 and the kit's sg13g2_inv_1
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)

* jw_inv_1 chain: stage 3 measured, stages 1 and 2 shape its edge
Xj1  in j1 vdd 0 jw_inv_1
Xj1a j1 j1a vdd 0 jw_inv_1
Xj1b j1 j1b vdd 0 jw_inv_1
Xj2  j1 j2 vdd 0 jw_inv_1
Xj2a j2 j2a vdd 0 jw_inv_1
Xj2b j2 j2b vdd 0 jw_inv_1
Xj3  j2 j3 vdd 0 jw_inv_1
Xj3a j3 j3a vdd 0 jw_inv_1
Xj3b j3 j3b vdd 0 jw_inv_1
Xj4  j3 j4 vdd 0 jw_inv_1
Xj4a j4 j4a vdd 0 jw_inv_1
Xj4b j4 j4b vdd 0 jw_inv_1
Xj5  j4 j5 vdd 0 jw_inv_1
Xj5a j5 j5a vdd 0 jw_inv_1
Xj5b j5 j5b vdd 0 jw_inv_1
Xj5c j5 j5c vdd 0 jw_inv_1

* kit chain, the same; its cell's ports run Y A VDD VSS
Xk1  k1 in vdd 0 sg13g2_inv_1
Xk1a k1a k1 vdd 0 sg13g2_inv_1
Xk1b k1b k1 vdd 0 sg13g2_inv_1
Xk2  k2 k1 vdd 0 sg13g2_inv_1
Xk2a k2a k2 vdd 0 sg13g2_inv_1
Xk2b k2b k2 vdd 0 sg13g2_inv_1
Xk3  k3 k2 vdd 0 sg13g2_inv_1
Xk3a k3a k3 vdd 0 sg13g2_inv_1
Xk3b k3b k3 vdd 0 sg13g2_inv_1
Xk4  k4 k3 vdd 0 sg13g2_inv_1
Xk4a k4a k4 vdd 0 sg13g2_inv_1
Xk4b k4b k4 vdd 0 sg13g2_inv_1
Xk5  k5 k4 vdd 0 sg13g2_inv_1
Xk5a k5a k5 vdd 0 sg13g2_inv_1
Xk5b k5b k5 vdd 0 sg13g2_inv_1
Xk5c k5c k5 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 0.5p 2.2n 0 1p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* delays 50% to 50%, and the kit stage's input edges 20% to 80%
meas tran jw_fall trig v(j2) val=$&half rise=1 targ v(j3) val=$&half fall=1
meas tran jw_rise trig v(j2) val=$&half fall=1 targ v(j3) val=$&half rise=1
meas tran kit_fall trig v(k2) val=$&half rise=1 targ v(k3) val=$&half fall=1
meas tran kit_rise trig v(k2) val=$&half fall=1 targ v(k3) val=$&half rise=1
meas tran kit_in_rise trig v(k2) val=$&low rise=1 targ v(k2) val=$&high rise=1
meas tran kit_in_fall trig v(k2) val=$&high fall=1 targ v(k2) val=$&low fall=1

let fo3_rise_ps = jw_rise * 1e12
let fo3_fall_ps = jw_fall * 1e12
let fo3_ps = 0.5 * (fo3_rise_ps + fo3_fall_ps)
let fo3_kit_rise_ps = kit_rise * 1e12
let fo3_kit_fall_ps = kit_fall * 1e12
let fo3_kit_ps = 0.5 * (fo3_kit_rise_ps + fo3_kit_fall_ps)
let fo3_ratio = fo3_ps / fo3_kit_ps
let kit_slew_in_rise_ps = kit_in_rise * 1e12
let kit_slew_in_fall_ps = kit_in_fall * 1e12
echo "fo3_rise_ps = $&fo3_rise_ps"
echo "fo3_fall_ps = $&fo3_fall_ps"
echo "fo3_ps = $&fo3_ps"
echo "fo3_kit_rise_ps = $&fo3_kit_rise_ps"
echo "fo3_kit_fall_ps = $&fo3_kit_fall_ps"
echo "fo3_kit_ps = $&fo3_kit_ps"
echo "fo3_ratio = $&fo3_ratio"
echo "kit_slew_in_rise_ps = $&kit_slew_in_rise_ps"
echo "kit_slew_in_fall_ps = $&kit_slew_in_fall_ps"
.endc
.end

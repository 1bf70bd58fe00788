* kit_datapath bench
* each datapath cell beside its nearest kit cell: one ramp on both inputs, equal loads
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 60p 60p 1n 2n)

* jw_fireamp_2 and jw_fireamp_4 beside sg13g2_buf_2 and sg13g2_buf_4; ports A X and X A
Xjfireamp2 in jfireamp2 vdd 0 jw_fireamp_2
Xkfireamp2 kfireamp2 in vdd 0 sg13g2_buf_2
Xjfireamp4 in jfireamp4 vdd 0 jw_fireamp_4
Xkfireamp4 kfireamp4 in vdd 0 sg13g2_buf_4

* the muxes with S LO, A0 moving; ports A0 A1 S X and X A0 A1 S
Xjmux1 in 0 0 jmux1 vdd 0 jw_mux2_1
Xkmux1 kmux1 in 0 0 vdd 0 sg13g2_mux2_1
Xjmux2 in 0 0 jmux2 vdd 0 jw_mux2_2
Xkmux2 kmux2 in 0 0 vdd 0 sg13g2_mux2_2

* the bus drivers enabled: jw_tbuf_2's EN is HI-active, sg13g2_ebufn_2's TE_B LO-active; ports A EN Z and Z A TE_B
Xjtbuf2 in vdd jtbuf2 vdd 0 jw_tbuf_2
Xktbuf2 ktbuf2 in 0 vdd 0 sg13g2_ebufn_2

* equal loads a pair
Cjfireamp2 jfireamp2 0 10f
Ckfireamp2 kfireamp2 0 10f
Cjfireamp4 jfireamp4 0 20f
Ckfireamp4 kfireamp4 0 20f
Cjmux1 jmux1 0 5f
Ckmux1 kmux1 0 5f
Cjmux2 jmux2 0 10f
Ckmux2 kmux2 0 10f
Cjtbuf2 jtbuf2 0 10f
Cktbuf2 ktbuf2 0 10f

.control
set num_threads=1
tran 0.5p 2.2n 0 1p
let half = 0.5 * v(vdd)[0]

* jw_fireamp_2 beside sg13g2_buf_2 on 10f
meas tran jfireamp2_rise trig v(in) val=$&half rise=1 targ v(jfireamp2) val=$&half rise=1
meas tran jfireamp2_fall trig v(in) val=$&half fall=1 targ v(jfireamp2) val=$&half fall=1
meas tran kfireamp2_rise trig v(in) val=$&half rise=1 targ v(kfireamp2) val=$&half rise=1
meas tran kfireamp2_fall trig v(in) val=$&half fall=1 targ v(kfireamp2) val=$&half fall=1
let fireamp2_ps = 0.5 * (jfireamp2_rise + jfireamp2_fall) * 1e12
let fireamp2_kit_ps = 0.5 * (kfireamp2_rise + kfireamp2_fall) * 1e12
let fireamp2_ratio = fireamp2_ps / fireamp2_kit_ps
echo "fireamp2_ps = $&fireamp2_ps"
echo "fireamp2_kit_ps = $&fireamp2_kit_ps"
echo "fireamp2_ratio = $&fireamp2_ratio"

* jw_fireamp_4 beside sg13g2_buf_4 on 20f
meas tran jfireamp4_rise trig v(in) val=$&half rise=1 targ v(jfireamp4) val=$&half rise=1
meas tran jfireamp4_fall trig v(in) val=$&half fall=1 targ v(jfireamp4) val=$&half fall=1
meas tran kfireamp4_rise trig v(in) val=$&half rise=1 targ v(kfireamp4) val=$&half rise=1
meas tran kfireamp4_fall trig v(in) val=$&half fall=1 targ v(kfireamp4) val=$&half fall=1
let fireamp4_ps = 0.5 * (jfireamp4_rise + jfireamp4_fall) * 1e12
let fireamp4_kit_ps = 0.5 * (kfireamp4_rise + kfireamp4_fall) * 1e12
let fireamp4_ratio = fireamp4_ps / fireamp4_kit_ps
echo "fireamp4_ps = $&fireamp4_ps"
echo "fireamp4_kit_ps = $&fireamp4_kit_ps"
echo "fireamp4_ratio = $&fireamp4_ratio"

* jw_mux2_1 beside sg13g2_mux2_1 on 5f
meas tran jmux1_rise trig v(in) val=$&half rise=1 targ v(jmux1) val=$&half rise=1
meas tran jmux1_fall trig v(in) val=$&half fall=1 targ v(jmux1) val=$&half fall=1
meas tran kmux1_rise trig v(in) val=$&half rise=1 targ v(kmux1) val=$&half rise=1
meas tran kmux1_fall trig v(in) val=$&half fall=1 targ v(kmux1) val=$&half fall=1
let mux1_ps = 0.5 * (jmux1_rise + jmux1_fall) * 1e12
let mux1_kit_ps = 0.5 * (kmux1_rise + kmux1_fall) * 1e12
let mux1_ratio = mux1_ps / mux1_kit_ps
echo "mux1_ps = $&mux1_ps"
echo "mux1_kit_ps = $&mux1_kit_ps"
echo "mux1_ratio = $&mux1_ratio"

* jw_mux2_2 beside sg13g2_mux2_2 on 10f
meas tran jmux2_rise trig v(in) val=$&half rise=1 targ v(jmux2) val=$&half rise=1
meas tran jmux2_fall trig v(in) val=$&half fall=1 targ v(jmux2) val=$&half fall=1
meas tran kmux2_rise trig v(in) val=$&half rise=1 targ v(kmux2) val=$&half rise=1
meas tran kmux2_fall trig v(in) val=$&half fall=1 targ v(kmux2) val=$&half fall=1
let mux2_ps = 0.5 * (jmux2_rise + jmux2_fall) * 1e12
let mux2_kit_ps = 0.5 * (kmux2_rise + kmux2_fall) * 1e12
let mux2_ratio = mux2_ps / mux2_kit_ps
echo "mux2_ps = $&mux2_ps"
echo "mux2_kit_ps = $&mux2_kit_ps"
echo "mux2_ratio = $&mux2_ratio"

* jw_tbuf_2 beside sg13g2_ebufn_2 on 10f
meas tran jtbuf2_rise trig v(in) val=$&half rise=1 targ v(jtbuf2) val=$&half rise=1
meas tran jtbuf2_fall trig v(in) val=$&half fall=1 targ v(jtbuf2) val=$&half fall=1
meas tran ktbuf2_rise trig v(in) val=$&half rise=1 targ v(ktbuf2) val=$&half rise=1
meas tran ktbuf2_fall trig v(in) val=$&half fall=1 targ v(ktbuf2) val=$&half fall=1
let tbuf2_ps = 0.5 * (jtbuf2_rise + jtbuf2_fall) * 1e12
let tbuf2_kit_ps = 0.5 * (ktbuf2_rise + ktbuf2_fall) * 1e12
let tbuf2_ratio = tbuf2_ps / tbuf2_kit_ps
echo "tbuf2_ps = $&tbuf2_ps"
echo "tbuf2_kit_ps = $&tbuf2_kit_ps"
echo "tbuf2_ratio = $&tbuf2_ratio"

.endc
.end

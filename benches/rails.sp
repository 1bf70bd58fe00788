* rails bench
* supply current of the cells with no logic
Vtap  vdd_tap  0 {vdd}
Vf1   vdd_f1   0 {vdd}
Vf2   vdd_f2   0 {vdd}
Vf4   vdd_f4   0 {vdd}
Xtap  vdd_tap  0 jw_tap
Xf1   vdd_f1   0 jw_fill_1
Xf2   vdd_f2   0 jw_fill_2
Xf4   vdd_f4   0 jw_fill_4
.control
op
let idd_tap_na = abs(i(vtap)) * 1e9
let idd_fill1_na = abs(i(vf1)) * 1e9
let idd_fill2_na = abs(i(vf2)) * 1e9
let idd_fill4_na = abs(i(vf4)) * 1e9
echo "idd_tap_na = $&idd_tap_na"
echo "idd_fill1_na = $&idd_fill1_na"
echo "idd_fill2_na = $&idd_fill2_na"
echo "idd_fill4_na = $&idd_fill4_na"
.endc
.end

* the nmos block without toxo, which only the pmos block has
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'

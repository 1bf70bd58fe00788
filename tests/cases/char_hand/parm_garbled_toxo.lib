* the nmos thickness with a letter for its number
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.24o4e-09*sg13g2_lv_nmos_toxo'

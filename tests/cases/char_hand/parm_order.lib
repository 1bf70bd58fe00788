* two model blocks, pmos first, and an rf block whose name starts with the nmos name
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.5e-09*sg13g2_lv_pmos_toxo'                                           epsroxo       =  3.9
+ toxovo        =  '9.9e-09*sg13g2_lv_pmos_toxovo'
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  '7.7e-09*sg13g2_lv_nmos_toxo'
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxovo        =  '8.8e-09*sg13g2_lv_nmos_toxovo'
+ toxo          =  '2.5e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9

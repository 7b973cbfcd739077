* mismatch coefficients of the test kit
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_test_nfet = 2.000e-03 ;  Nmos VT
+ sw_mm_vth0_test_pfet = 4.000e-03 ;  Pmos VT

* ngspice mismatch parameters (two lines of the kit's sg13g2_moslv_mismatch.lib, typed in for the tests)
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022

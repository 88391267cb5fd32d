* two bins of sg13_lv_pmos with the same junction values, and one NMOS bin
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  '5e-11*sg13g2_lv_nmos_cjorsti'
+ cjorbot       =  '0.0008*sg13g2_lv_pmos_cjorbot'
+ cjorsti       =  '3e-11*sg13g2_lv_pmos_cjorsti'
+ cjorbot       =  '0.0008*sg13g2_lv_pmos_cjorbot'
+ cjorsti       =  '3e-11*sg13g2_lv_pmos_cjorsti'

* tcoil with lead_r from an undefined parameter
.param l_half = 0.954n
.param k_coil = 0.564
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3
.param c_wind = 35.3f
.param c_sub = 527f
.param c_lead = 46.1f
.param lead_r = {rho_met3*squares}
.param lead_l = 62p

* tcoil retuned coil values for the generator's tests

.param l_half = 1.2n
.param k_coil = 0.5
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3
.param c_wind = 30f
.param c_sub = 500f
.param c_lead = 40f
.param lead_r = 0.2
.param lead_l = 60p

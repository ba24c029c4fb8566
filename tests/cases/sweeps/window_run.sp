* run at tt, 2.7 V, 27 C
.option seed=1 
.temp 27
.param vdd=2.7
.param div0_level=1.0
.param div1_level=1.0
.param iref_level=300n
.include cells.spice
.param ssn_level=0.3 vrs_level=1.11 vth_level=0.5 iref_level=8n div0_level=1 div1_level=1
.param n_div={2 ** (div0_level + 2 * div1_level)}
.param dt={165f * (vrs_level - vth_level) * n_div / iref_level}
.param dt_scale={dt / (165f * (1.11 - 0.5) * 8 / 8n)}
.param isi=25u t_first=1u
xdut vdd vss vrs vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell
.control
set num_threads=1
.endc
.param vdd=2.7
.param div0_level=1.0
.param div1_level=1.0
.param iref_level=300n
.end

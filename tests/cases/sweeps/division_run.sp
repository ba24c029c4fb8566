* run at tt, 2.7 V, 27 C
.option seed=1 
.temp 27
.param vdd=2.7
.param i1_level=1.25p
.include cells.spice
.param i1_level=1n
.csparam i1={i1_level} t_stop={1u + 20u * 1n / i1_level} t_max={0.5u * 1n / i1_level}
xdut vdd vss vrs_cell vth ssn iref div0 div1 vbp vbn xsel ysel ack passen pass filter_cell
.control
set num_threads=1
.endc
.param vdd=2.7
.param i1_level=1.25p
.end

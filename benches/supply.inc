* bench supply network
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_l 1n
Rvdd vdd_l VDD 0.2
Vvddd vddd_src 0 {vddd}
Lvddd vddd_src vddd_l 1n
Rvddd vddd_l VDDD 0.2
Vvssd vssd_src 0 0
Lvssd vssd_src vssd_l 1n
Rvssd vssd_l VSSD 0.2
Lvss VSS 0 50p
Lvssa VSSA 0 50p
* corner as nodes, for the bias check
Btemp tsense 0 V = temper
.csparam rsh_c = {rsh_rppd}

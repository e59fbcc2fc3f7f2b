* The bench supply network of the plan (architecture, "Benches"): VDD, VDDD and VSSD each through 1 nH
* and 0.2 ohm, VSS through 50 pH (the paddle), so the IP carries its own decoupling. The sources'
* nodes vdd_src and vddd_src are the rails as the bench sets them.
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
* For the bias check (bias_check.inc): the temperature as a node voltage and the corner's rppd sheet
* resistance as a control-side parameter.
Btemp tsense 0 V = temper
.csparam rsh_c = {rsh_rppd}

* pt_rx: the PairedTank 24 GHz binary-FSK wake receiver, top cell; it only instantiates the leaf blocks.
* Ports: VDD VDDD (1.08..1.32 V; VDDD feeds the limiter's CMOS output stage alone), VSS (die paddle),
* VSSD (the output stage's ground, paired with VDDD), RFIN (50 ohm, DC-blocked inside), EN (CMOS, low =
* power-down), RANGE (CMOS, 0 = lp, 1 = hg), TRIM4..TRIM0 (CMOS, binary trim code of the phase shifter),
* RXD (CMOS on VDDD, 1 = mark = 24.2 GHz). Budget: lp 3.85 mA / 4.6 mW, hg 6.35 mA / 7.6 mW at typical.
.subckt pt_rx VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Xosh VDD VSS EN fast pt_oneshot
Xlna VDD VSS RFIN a EN RANGE ib_lna pt_lna
Xphs VDD VSS a rf lo vrf vlo TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_phs
Xcore VDD VSS rf lo vrf vlo srv if1 ifr EN ib_core pt_core
Xlim VDD VSS VDDD VSSD if1 ifr lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n srv fast EN ib_srv pt_servo
.ends pt_rx

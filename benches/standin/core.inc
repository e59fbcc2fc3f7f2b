* stand-in of pt_core: ideal elements, until the drawn core exists (bench-local, never in cells/)
* pt_core vdd vss rf lop lon vrf vlo srvp srvn if1p if1n fast en ib, with only the IF pins used here.
* Each side: srvX with 1 pF to vss, held at 0.5 V by the IF stage's virtual ground (its input resistance
* rin). if1X = 0.55 V - rt times the differential part of the current into srvX, one pole at 50 MHz. The
* common mode is held at 0.55 V by an ideal loop: it supplies the servo's 25 uA a side, as the core's does.
* A bench injects the open-loop balance at srvp and srvn itself.
.subckt standin_core vss srvp srvn if1p if1n en rt=15k rin=300
Csp srvp vss 1p
Csn srvn vss 1p
Vsp srvp xsp 0
Vsn srvn xsn 0
Rip xsp vg {rin}
Rin xsn vg {rin}
Vg vg vss 0.5
* differential current into srv: idm = (i(vsp) - i(vsn)) / 2, out of each srv node into the IF stage
Bp ip vss V = 0.55 - {rt} * (i(vsp) - i(vsn)) / 2
Bn in vss V = 0.55 + {rt} * (i(vsp) - i(vsn)) / 2
Rop ip if1p 1k
Ron in if1n 1k
Cop if1p vss 3.18p
Con if1n vss 3.18p
.ends standin_core

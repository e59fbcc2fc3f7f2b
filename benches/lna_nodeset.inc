* a starting point for the LNA's bias loop: at fast_hot, after the trim search's passes, Newton, gmin
* and source stepping lost the loop's npn diode (build/pre_cw_step); it converges to the same point from here
* (build/opt/r_tsns), so this moves no figure
.nodeset v(xdut.xlna.ao)=0.4 v(xdut.xlna.vbd)=0.85

* pt_core stand-ins until the core exists: two lower FETs on rf, one upper FET on each of lop and lon,
* vrf and vlo from ideal sources; the lead retunes pt_phs's fixed capacitors against the real core
.subckt rf_front VDD VSS VSSA RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Xlna VDD VSS VSSA RFIN a EN RANGE ib_lna pt_lna
Xphs VDD VSS a rf lop lon vrf vlo TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_phs

* the other blocks' bias diodes
XDC ib_core ib_core VSS VSS sg13_lv_nmos w=2u l=1u
XDL ib_lim ib_lim VSS VSS sg13_lv_nmos w=2u l=1u
XDS ib_srv ib_srv VSS VSS sg13_lv_nmos w=2u l=1u

* core stand-ins
Vvrf vrf VSS 0.75
Vvlo vlo VSS 1.0
Vdl dl VSS 0.2
XML1 dl rf VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XML2 dl rf VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
Vsu su VSS 0.2
Vdu du VSS 0.55
XMUA du lop su VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMUB du lon su VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends rf_front

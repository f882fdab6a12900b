* ts_driver: switch gate drivers of one source
.subckt ts_driver P N D PG NG DG DVDD AVDD VSS

* dump when no side is asked for
* controls that are all low (before the logic's first clock edge, or from a logic that was never
* reset) would leave the source with no path and kick VBP through the channel charge of every U
XNOR PN_IDLE P N DVDD VSS sg13g2_nor2_1
XOR D_EFF D PN_IDLE DVDD VSS sg13g2_or2_1

* level shift
* the shifter output rises fast and falls slow, so each gate below falls
* before the other one rises and the source never loses its path
XLP P PH PHB DVDD AVDD VSS ts_lshift
XLN N NH NHB DVDD AVDD VSS ts_lshift
XLD D_EFF DH DHB DVDD AVDD VSS ts_lshift

* gate inverters, strong pull-down for the make-before-break overlap
XNP PG PH VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPP PG PH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN NG NH VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPN NG NH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND DG DH VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPD DG DH AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends ts_driver

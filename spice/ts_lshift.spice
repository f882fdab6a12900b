* ts_lshift: static level shifter, DVDD logic to AVDD levels
.subckt ts_lshift IN OUT OUTB DVDD AVDD VSS

* input inverter
XNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cross-coupled core
* pull-downs see only DVDD on the gate, so they must beat the pull-ups at the slow corner
XN1 X IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 Y INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long weak pull-ups, about a tenth of the pull-down at 1.08 V
XP1 X Y AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP2 Y X AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* output buffers, minimum hv inverters
XNO OUT X VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
XPO OUT X AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
XNB OUTB Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
XPB OUTB Y AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
.ends ts_lshift

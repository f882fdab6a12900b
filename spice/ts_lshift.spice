* ts_lshift: static level shifter, DVDD logic to AVDD levels
.subckt ts_lshift IN OUT OUTB DVDD AVDD VSS

* input inverter
XNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cross-coupled core, outputs taken straight from it
* OUT follows IN and OUTB is its complement; each falls fast through its pull-down and rises slowly
* through the weak pull-up, and every load is one small gate, so no output inverters are needed
* pull-downs see only DVDD on the gate, so they must beat the pull-ups at the slow corner
XN1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long weak pull-ups, about a tenth of the pull-down at 1.08 V
XP1 OUTB OUT AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP2 OUT OUTB AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends ts_lshift

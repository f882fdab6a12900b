* ts_preamp: two-stage resistor-loaded pFET preamplifier for the trim sense
.subckt ts_preamp INP INN OUTP OUTN EN VBPRE AVDD DVDD VSS

* enable
XLEN EN ENH ENB DVDD AVDD VSS ts_lshift
* 40 uA through it costs about 25 mV of tail headroom
XEN PSUP ENB AVDD AVDD sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* supply held low when off, so the tails and wells do not float
XOFF PSUP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* enable default without DVDD
* With DVDD gone ENB is held by leakage alone and can rest where XEN and XOFF both conduct (34 uA
* at -40 C), so it is pulled weakly up, which turns the supply off. 0.3u/40u with its gate on DVDD,
* as in ts_bias, costs about 0.25 uA against XN1 of the shifter during a trim.
XDENB ENB DVDD AVDD AVDD sg13_hv_pmos w=0.3u l=40u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* first stage
* four fingers of the 5 uA bias diode, about 9 uA a side
XT1 TAIL1 VBPRE PSUP AVDD sg13_hv_pmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* 120 um2 each, sigma(dVt) 0.58 mV for the pair
* wells on the tail lower Vsg, so the tail stays saturated with 0.6 V in at 2.7 V
XM1P O1N INP TAIL1 TAIL1 sg13_hv_pmos w=120u l=1u ng=8 ad=22.8p as=27.3p pd=123u ps=153.6u
XM1N O1P INN TAIL1 TAIL1 sg13_hv_pmos w=120u l=1u ng=8 ad=22.8p as=27.3p pd=123u ps=153.6u
* 40 kohm puts the outputs near 0.35 V, gain about 6
XRL1P O1P VSS VSS rppd w=1u l=155u b=0
XRL1N O1N VSS VSS rppd w=1u l=155u b=0

* second stage
* same tail as the first stage
XT2 TAIL2 VBPRE PSUP AVDD sg13_hv_pmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* 40 um2 each, its offset is divided by the first-stage gain
XM2P OUTN O1P TAIL2 TAIL2 sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XM2N OUTP O1N TAIL2 TAIL2 sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* 75 kohm puts the outputs near 0.67 V, the latch input common mode
XRL2P OUTP VSS VSS rppd w=1u l=292u b=0
XRL2N OUTN VSS VSS rppd w=1u l=292u b=0

* wire loads
XW1P O1P VSS cparasitic c=10f
XW1N O1N VSS cparasitic c=10f
XW2P OUTP VSS cparasitic c=20f
XW2N OUTN VSS cparasitic c=20f
.ends ts_preamp

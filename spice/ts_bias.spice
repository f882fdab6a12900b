* ts_bias: reference mirror and bias lines
.subckt ts_bias IREF RANGE PD VBP VBC VBPRE AVDD DVDD VSS

* control shifters
* RANGEL is low on the 250 uA range, ENABLE is high when PD=0
XLR RANGE RANGEH RANGEL DVDD AVDD VSS ts_lshift
XLP PD PDH ENABLE DVDD AVDD VSS ts_lshift

* power-down defaults without DVDD
* With DVDD gone both pull-downs of XLP are off and it would keep ENABLE high, so PDH is pulled
* weakly up and ENABLE follows it down. The pull-up has its gate on DVDD, so it is strongest
* when DVDD is absent.
* 0.3u/40u, 0.25 uA typ and 0.5 uA at sf -40 C 3.6 V, under 1/50 of XP2, so XN2 still flips XLP
XDPH PDH DVDD AVDD AVDD sg13_hv_pmos w=0.3u l=40u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* gated by PDH, so it draws nothing while enabled, and 0.3u/40u lets XP1 win a slow flip
XDEN ENABLE PDH VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* input stack, cascode diode on top of the mirror diode
* nMOS unit finger 8u/2u at 5 uA, Vgs about 0.75 V typ and 0.83 V slow
XNIC IREF IREF NB VSS sg13_hv_nmos l=2u w=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XNI NB NB VSS VSS sg13_hv_nmos l=2u w=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* reference current, branches of 10 uA and 30 uA, 40 uA in both ranges
* the cascodes hold the mirror Vds while AVDD moves VBP by 0.9 V
XNA NA NB VSS VSS sg13_hv_nmos l=2u w=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XNAC NAD IREF NA VSS sg13_hv_nmos l=2u w=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XNB NBS NB VSS VSS sg13_hv_nmos l=2u w=48u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
XNBC NAD IREF NBS VSS sg13_hv_nmos l=2u w=48u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
* the switch sits above the cascodes, so its drop does not reach the ratio
* 4u keeps the drop under 50 mV at 40 uA
XSA VBP ENABLE NAD VSS sg13_hv_nmos l=0.45u w=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference diode of 41 U, cascoded like the cells
* 41 U at 40 uA gives I_U of 0.976 uA by count
XPR PRX VBP AVDD AVDD sg13_hv_pmos l=10u w=49.2u ng=41 ad=9.528p as=9.528p pd=66.28u ps=66.28u
* 5 fingers of 4u at 40 uA, the MSB cascode density
* the diode closes through the cascode, so the unit Vsd matches the array
XPRC VBP VBC PRX AVDD sg13_hv_pmos l=0.5u w=20u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

* 123 U more on the 250 uA range, 164 U at 40 uA gives 0.244 uA by count
* We switch the diode, not the reference, so the 250 uA range has four times the diode's gm and
* VBP settles after a range change about three times faster.
XPRL PRXL VBP AVDD AVDD sg13_hv_pmos l=10u w=147.6u ng=123 ad=28.224p as=28.224p pd=195.84u ps=195.84u
* 15 fingers of 4u at 30 uA, the density of XPRC at 10 uA
XPRCL VBPL VBC PRXL AVDD sg13_hv_pmos l=0.5u w=60u ng=15 ad=12p as=12p pd=70u ps=70u
* on at 250 uA, above the cascode like XSA
XSL VBP RANGEL VBPL AVDD sg13_hv_pmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode gate, 10 uA in both ranges
* 64k rppd drop sets the unit Vsd near 0.64 V, the replica tracks the MSB cascode Vsg
XNG NGD NB VSS VSS sg13_hv_nmos l=2u w=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XSG VBC ENABLE NGD VSS sg13_hv_nmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRG AVDD VBCR VSS rppd w=0.5u l=125u b=0
* 5u at 10 uA, close to the MSB cascode density on the 1 mA range
XPG VBC VBC VBCR AVDD sg13_hv_pmos l=0.5u w=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* preamp tail reference, 5 uA in both ranges
XNP NPD NB VSS VSS sg13_hv_nmos l=2u w=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSP VBPRE ENABLE NPD VSS sg13_hv_nmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP VBPRE VBPRE AVDD AVDD sg13_hv_pmos l=2u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* power-down pull-ups, small since the lines only need to reach AVDD
XUP VBP ENABLE AVDD AVDD sg13_hv_pmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUC VBC ENABLE AVDD AVDD sg13_hv_pmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUR VBPRE ENABLE AVDD AVDD sg13_hv_pmos l=0.45u w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decoupling to AVDD, about 1.4 pF each
XCP VBP AVDD cap_cmim w=30u l=30u
XCC VBC AVDD cap_cmim w=30u l=30u
.ends ts_bias

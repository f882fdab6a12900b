* ts_sense: output isolation and trim sense loads
.subckt ts_sense OUTP_I OUTN_I IOUTP IOUTN SENSEP SENSEN TRIM RANGE AVDD DVDD VSS

* load select
XSEL8 SEL8 RANGE TRIM DVDD VSS sg13g2_nor2b_1
XSEL32 SEL32 TRIM RANGE DVDD VSS sg13g2_and2_1

* level shifters
XLTRIM TRIM TRIMH TRIMB DVDD AVDD VSS ts_lshift
XL8 SEL8 ON8 OFF8 DVDD AVDD VSS ts_lshift
XL32 SEL32 ON32 OFF32 DVDD AVDD VSS ts_lshift

* output isolation, open in trim
* 80 um: about 25 mV drop at 1 mA, under 5 nA off leakage at 125 C
XISOP OUTP_I TRIMB IOUTP VSS sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XISON OUTN_I TRIMB IOUTN VSS sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u

* taps to the preamp
* no dc current flows here, so a small device keeps the output node light
XTAPP OUTP_I TRIMH SENSEP VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTAPN OUTN_I TRIMH SENSEN VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 8 kohm loads, 1 mA range
* switch about 160 ohm, counted in the 8 kohm
XS8P OUTP_I ON8 LP8 VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XS8N OUTN_I ON8 LN8 VSS sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 585 um2 each for the raw-offset budget
XR8P LP8 VSS VSS rppd w=4.4u l=133u b=0
XR8N LN8 VSS VSS rppd w=4.4u l=133u b=0

* 32 kohm loads, 250 uA range
* switch about 400 ohm, counted in the 32 kohm
XS32P OUTP_I ON32 LP32 VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS32N OUTN_I ON32 LN32 VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 590 um2 each for the raw-offset budget
XR32P LP32 VSS VSS rppd w=2.2u l=268u b=0
XR32N LN32 VSS VSS rppd w=2.2u l=268u b=0

* sense nodes held low outside trim, so the preamp gates never float
* minimum device, off in trim, where its leakage lands on both sides alike
XHOLDP SENSEP TRIMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHOLDN SENSEN TRIMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* routes to the preamp
XWSP SENSEP VSS cparasitic c=20f
XWSN SENSEN VSS cparasitic c=20f
.ends ts_sense

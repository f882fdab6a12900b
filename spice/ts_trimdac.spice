* ts_trimdac: fixed and add-only trim elements of one source
.subckt ts_trimdac C0 C1 C2 C3 INJ VBP AVDD DVDD VSS

* code shifters, outputs low when the bit is set
XL0 C0 H0 G0 DVDD AVDD VSS ts_lshift
XL1 C1 H1 G1 DVDD AVDD VSS ts_lshift
XL2 C2 H2 G2 DVDD AVDD VSS ts_lshift
XL3 C3 H3 G3 DVDD AVDD VSS ts_lshift

* fixed element, 2 U and a stack of 8 U, 2.125 LSB
* the stack holds the source 1.875 LSB low at code 0, half the trim range
XF2 INJ VBP AVDD AVDD sg13_hv_pmos w=2.4u l=10u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
XF81 F1 VBP AVDD AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF82 F2 VBP F1 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF83 F3 VBP F2 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF84 F4 VBP F3 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF85 F5 VBP F4 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF86 F6 VBP F5 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF87 F7 VBP F6 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XF88 INJ VBP F7 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* 0.25 LSB, stack of 4 U
XQ1 Q1 VBP AVDD AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XQ2 Q2 VBP Q1 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XQ3 Q3 VBP Q2 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XQ4 E0 VBP Q3 AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* 0.5 LSB, stack of 2 U
XH1 H1S VBP AVDD AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH2 E1 VBP H1S AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* 1 LSB and 2 LSB, 1 U and 2 U
XT2 E2 VBP AVDD AVDD sg13_hv_pmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XT3 E3 VBP AVDD AVDD sg13_hv_pmos w=2.4u l=10u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u

* element switches, 0.5u drops a few mV at under 2 uA
XS0 INJ G0 E0 AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1 INJ G1 E1 AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2 INJ G2 E2 AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3 INJ G3 E3 AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends ts_trimdac

* ts_dac: analog top of tick-steer
.subckt ts_dac AVDD DVDD VSS IREF IOUTP IOUTN RANGE PD TRIM CMPCLK CMP
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16
+ C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33
+ C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47 C48 C49 C50
+ C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62 C63 C64 C65 C66 C67

* bias and unit sources
XBIAS IREF RANGE PD VBP VBC VBPRE AVDD DVDD VSS ts_bias
XARRAY AVDD VBP S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 ts_array

* half-step source, stack of 8 U, 0.125 LSB
XH1 HS1 VBP AVDD AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH2 HS2 VBP HS1 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH3 HS3 VBP HS2 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH4 HS4 VBP HS3 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH5 HS5 VBP HS4 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH6 HS6 VBP HS5 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH7 HS7 VBP HS6 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XH8 S22 VBP HS7 AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* trim DACs of b4, b5 and m1 to m15
XTRIM0 C0 C1 C2 C3 S5 VBP AVDD DVDD VSS ts_trimdac
XTRIM1 C4 C5 C6 C7 S6 VBP AVDD DVDD VSS ts_trimdac
XTRIM2 C8 C9 C10 C11 S7 VBP AVDD DVDD VSS ts_trimdac
XTRIM3 C12 C13 C14 C15 S8 VBP AVDD DVDD VSS ts_trimdac
XTRIM4 C16 C17 C18 C19 S9 VBP AVDD DVDD VSS ts_trimdac
XTRIM5 C20 C21 C22 C23 S10 VBP AVDD DVDD VSS ts_trimdac
XTRIM6 C24 C25 C26 C27 S11 VBP AVDD DVDD VSS ts_trimdac
XTRIM7 C28 C29 C30 C31 S12 VBP AVDD DVDD VSS ts_trimdac
XTRIM8 C32 C33 C34 C35 S13 VBP AVDD DVDD VSS ts_trimdac
XTRIM9 C36 C37 C38 C39 S14 VBP AVDD DVDD VSS ts_trimdac
XTRIM10 C40 C41 C42 C43 S15 VBP AVDD DVDD VSS ts_trimdac
XTRIM11 C44 C45 C46 C47 S16 VBP AVDD DVDD VSS ts_trimdac
XTRIM12 C48 C49 C50 C51 S17 VBP AVDD DVDD VSS ts_trimdac
XTRIM13 C52 C53 C54 C55 S18 VBP AVDD DVDD VSS ts_trimdac
XTRIM14 C56 C57 C58 C59 S19 VBP AVDD DVDD VSS ts_trimdac
XTRIM15 C60 C61 C62 C63 S20 VBP AVDD DVDD VSS ts_trimdac
XTRIM16 C64 C65 C66 C67 S21 VBP AVDD DVDD VSS ts_trimdac

* cells, cascodes sized by weight at the MSB current density
* switches 8u for an MSB, 0.5u minimum below b3
XCELL0 S0 OUTP_I OUTN_I VSS PG0 NG0 DG0 VBC AVDD ts_cell wc=0.5u nc=1 ws=0.5u ns=1
XCELL1 S1 OUTP_I OUTN_I VSS PG1 NG1 DG1 VBC AVDD ts_cell wc=1u nc=1 ws=0.5u ns=1
XCELL2 S2 OUTP_I OUTN_I VSS PG2 NG2 DG2 VBC AVDD ts_cell wc=2u nc=1 ws=0.5u ns=1
XCELL3 S3 OUTP_I OUTN_I VSS PG3 NG3 DG3 VBC AVDD ts_cell wc=4u nc=1 ws=1u ns=1
XCELL4 S4 OUTP_I OUTN_I VSS PG4 NG4 DG4 VBC AVDD ts_cell wc=0.5u nc=1 ws=0.5u ns=1
XCELL5 S5 OUTP_I OUTN_I VSS PG5 NG5 DG5 VBC AVDD ts_cell wc=4u nc=2 ws=2u ns=1
XCELL6 S6 OUTP_I OUTN_I VSS PG6 NG6 DG6 VBC AVDD ts_cell wc=4u nc=4 ws=2u ns=2
XCELL7 S7 OUTP_I OUTN_I VSS PG7 NG7 DG7 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL8 S8 OUTP_I OUTN_I VSS PG8 NG8 DG8 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL9 S9 OUTP_I OUTN_I VSS PG9 NG9 DG9 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL10 S10 OUTP_I OUTN_I VSS PG10 NG10 DG10 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL11 S11 OUTP_I OUTN_I VSS PG11 NG11 DG11 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL12 S12 OUTP_I OUTN_I VSS PG12 NG12 DG12 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL13 S13 OUTP_I OUTN_I VSS PG13 NG13 DG13 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL14 S14 OUTP_I OUTN_I VSS PG14 NG14 DG14 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL15 S15 OUTP_I OUTN_I VSS PG15 NG15 DG15 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL16 S16 OUTP_I OUTN_I VSS PG16 NG16 DG16 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL17 S17 OUTP_I OUTN_I VSS PG17 NG17 DG17 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL18 S18 OUTP_I OUTN_I VSS PG18 NG18 DG18 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL19 S19 OUTP_I OUTN_I VSS PG19 NG19 DG19 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL20 S20 OUTP_I OUTN_I VSS PG20 NG20 DG20 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL21 S21 OUTP_I OUTN_I VSS PG21 NG21 DG21 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL22 S22 OUTP_I OUTN_I VSS PG22 NG22 DG22 VBC AVDD ts_cell wc=0.5u nc=1 ws=0.5u ns=1

* switch drivers
XDRV0 P0 N0 D0 PG0 NG0 DG0 DVDD AVDD VSS ts_driver
XDRV1 P1 N1 D1 PG1 NG1 DG1 DVDD AVDD VSS ts_driver
XDRV2 P2 N2 D2 PG2 NG2 DG2 DVDD AVDD VSS ts_driver
XDRV3 P3 N3 D3 PG3 NG3 DG3 DVDD AVDD VSS ts_driver
XDRV4 P4 N4 D4 PG4 NG4 DG4 DVDD AVDD VSS ts_driver
XDRV5 P5 N5 D5 PG5 NG5 DG5 DVDD AVDD VSS ts_driver
XDRV6 P6 N6 D6 PG6 NG6 DG6 DVDD AVDD VSS ts_driver
XDRV7 P7 N7 D7 PG7 NG7 DG7 DVDD AVDD VSS ts_driver
XDRV8 P8 N8 D8 PG8 NG8 DG8 DVDD AVDD VSS ts_driver
XDRV9 P9 N9 D9 PG9 NG9 DG9 DVDD AVDD VSS ts_driver
XDRV10 P10 N10 D10 PG10 NG10 DG10 DVDD AVDD VSS ts_driver
XDRV11 P11 N11 D11 PG11 NG11 DG11 DVDD AVDD VSS ts_driver
XDRV12 P12 N12 D12 PG12 NG12 DG12 DVDD AVDD VSS ts_driver
XDRV13 P13 N13 D13 PG13 NG13 DG13 DVDD AVDD VSS ts_driver
XDRV14 P14 N14 D14 PG14 NG14 DG14 DVDD AVDD VSS ts_driver
XDRV15 P15 N15 D15 PG15 NG15 DG15 DVDD AVDD VSS ts_driver
XDRV16 P16 N16 D16 PG16 NG16 DG16 DVDD AVDD VSS ts_driver
XDRV17 P17 N17 D17 PG17 NG17 DG17 DVDD AVDD VSS ts_driver
XDRV18 P18 N18 D18 PG18 NG18 DG18 DVDD AVDD VSS ts_driver
XDRV19 P19 N19 D19 PG19 NG19 DG19 DVDD AVDD VSS ts_driver
XDRV20 P20 N20 D20 PG20 NG20 DG20 DVDD AVDD VSS ts_driver
XDRV21 P21 N21 D21 PG21 NG21 DG21 DVDD AVDD VSS ts_driver
XDRV22 P22 N22 D22 PG22 NG22 DG22 DVDD AVDD VSS ts_driver

* trim sense and comparator
XSENSE OUTP_I OUTN_I IOUTP IOUTN SENSEP SENSEN TRIM RANGE AVDD DVDD VSS ts_sense
XPREAMP SENSEP SENSEN PREP PREN TRIM VBPRE AVDD DVDD VSS ts_preamp
XLATCH PREP PREN CMPCLK CMP DVDD VSS ts_latch

* estimated wire loads outside the drawn array
* VBP to the trim DAC row, VBC and the outputs along the cell row, the half-step drain to its cell
XWVBP VBP VSS cparasitic c=100f
XWVBC VBC VSS cparasitic c=300f
XWVBPRE VBPRE VSS cparasitic c=100f
XWOUTP OUTP_I VSS cparasitic c=300f
XWOUTN OUTN_I VSS cparasitic c=300f
XWS22 S22 VSS cparasitic c=60f
.ends ts_dac

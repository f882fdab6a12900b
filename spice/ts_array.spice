* ts_array: unit current sources, one instance per source
.subckt ts_array AVDD VBP DB0 DB1 DB2 DB3 DSP DB4 DB5 DM1 DM2 DM3 DM4 DM5 DM6 DM7 DM8 DM9 DM10 DM11 DM12 DM13 DM14 DM15

* binary LSBs and spare, one 12 um2 finger per LSB
XMB0 DB0 VBP AVDD AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMB1 DB1 VBP AVDD AVDD sg13_hv_pmos l=10u w=2.4u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u
XMB2 DB2 VBP AVDD AVDD sg13_hv_pmos l=10u w=4.8u ng=4 ad=0.912p as=1.272p pd=6.32u ps=9.32u
XMB3 DB3 VBP AVDD AVDD sg13_hv_pmos l=10u w=9.6u ng=8 ad=1.824p as=2.184p pd=12.64u ps=15.64u
XMSP DSP VBP AVDD AVDD sg13_hv_pmos l=10u w=1.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* b4 and b5 array parts, the trim DAC adds 2.125 to 5.875 LSB
XMB4 DB4 VBP AVDD AVDD sg13_hv_pmos l=10u w=14.4u ng=12 ad=2.736p as=3.096p pd=18.96u ps=21.96u
XMB5 DB5 VBP AVDD AVDD sg13_hv_pmos l=10u w=33.6u ng=28 ad=6.384p as=6.744p pd=44.24u ps=47.24u

* MSB array parts, 60 U each, four quarters of 15 U in the layout
XMM1 DM1 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM2 DM2 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM3 DM3 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM4 DM4 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM5 DM5 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM6 DM6 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM7 DM7 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM8 DM8 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM9 DM9 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM10 DM10 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM11 DM11 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM12 DM12 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM13 DM13 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM14 DM14 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
XMM15 DM15 VBP AVDD AVDD sg13_hv_pmos l=10u w=72u ng=60 ad=13.68p as=14.04p pd=94.8u ps=97.8u
.ends ts_array

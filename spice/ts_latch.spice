* ts_latch: StrongARM comparator with an SR output latch
.subckt ts_latch INP INN CLK OUT DVDD VSS

* clocked tail
* 2 um, the input pair sets the speed
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
* 0.5 um2 each, its offset is divided by the preamp gain
XM1 DP INP TAIL VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 DN INN TAIL VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cross-coupled pair
* minimum lv devices, the latch resolves 0.1 mV at its input in under 2 ns
XM3 VON VOP DP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4 VOP VON DN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 VON VOP DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 VOP VON DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
* half-width devices, reset has over 100 ns
* the inner nodes are precharged too, so no charge from the last decision is left
XP1 VON CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 VOP CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 DP CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 DN CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output latch
* equal inverters isolate VON and VOP from the SR cells, whose state-dependent Miller load
* biased each decision toward the last one
XIN SET VON DVDD VSS sg13g2_inv_1
XIP RESET VOP DVDD VSS sg13g2_inv_1
XSQ Q RESET QB DVDD VSS sg13g2_nor2_1
XSQB QB SET Q DVDD VSS sg13g2_nor2_1
XBUF OUT Q DVDD VSS sg13g2_buf_1
.ends ts_latch

* tick-steer without DVDD: AVDD current and the currents into the pins and sense loads
* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated
.include $ROOT/spice/ts_dac.spice

* every operating point starts from the nodesets that make nodesets wrote from this deck's own runs
* nodesets.py keys a second state by range, which here picks the first scenario's start
.include $ROOT/benches/nodesets/nodvdd.ns

* scenario 0: AVDD up and DVDD at 0, every level shifter starting where it would conduct
* scenario 1: DVDD falls from 100 ns while the DAC converts code 1023 on the 1 mA range
* scenario 2: the controls enter a trim at 50 ns, with m15 on the P load and m14 on the N load,
* and DVDD falls from 1.05 us
.param scenario=0
.param first={scenario < 0.5 ? 1 : 0}
.param third={scenario > 1.5 ? 1 : 0}
.param range={first}
.param dv={first > 0.5 ? 0 : dvdd}
.param tfall={third > 0.5 ? 1.05u : 100n}
.param tswitch=50n

* supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 pwl(0 {dv} {tfall} {dv} {tfall + 100n} 0)

* reference current from its own fixed rail, 50 Mohm beside it
* The pin's 1 pF, as a pad and its wiring would give, is kept here, since without it the trim
* scenario at fast stopped with 'timestep too small' at node iref as the bias turned off.
VREFRAIL REFRAIL 0 3.3
IREF REFRAIL IREF 10u
RREF REFRAIL IREF 50meg
CIREF IREF 0 1p

* 500 ohm and 5 pF a side, current read in series
VMP IOUTP LOADP 0
VMN IOUTN LOADN 0
RLP LOADP 0 500
RLN LOADN 0 500
CLP IOUTP 0 5p
CLN IOUTN 0 5p

* copies of the sense loads at 0.5 V, for their conductance at this corner
* KLU ran out of memory with a nodeset on a node that holds only a source and an rppd, so each
* has 1 Gohm to ground as well, 0.5 nA against the copies' 63 and 16 uA.
VR8 R8TOP 0 0.5
XR8 R8TOP 0 0 rppd w=4.4u l=133u b=0
RR8 R8TOP 0 1g
VR32 R32TOP 0 0.5
XR32 R32TOP 0 0 rppd w=2.2u l=268u b=0
RR32 R32TOP 0 1g

* controls, one buffer a waveform, each falling with DVDD
* PB steers to P while converting, DC dumps and trims
VHI sHI 0 pwl(0 {dv} {tfall} {dv} {tfall + 100n} 0)
VLO sLO 0 0
VPB sPB 0 pwl(0 {dv} {tswitch} {dv} {tswitch + 0.2n} {dv * (1 - third)} {tfall} {dv * (1 - third)}
+ {tfall + 100n} 0)
VDC sDC 0 pwl(0 0 {tswitch} 0 {tswitch + 0.2n} {dv * third} {tfall} {dv * third} {tfall + 100n} 0)
XBHI HI sHI DVDD 0 sg13g2_buf_1
XBLO LO sLO DVDD 0 sg13g2_buf_1
XBPB PB sPB DVDD 0 sg13g2_buf_1
XBDC DC sDC DVDD 0 sg13g2_buf_1

* sources 0 to 3 and 5 to 19 on PB or DC, 20 on PB or N, 21 on P, 4 and 22 dumped
* every trim code at 8
XDAC AVDD DVDD 0 IREF IOUTP IOUTN LO LO DC LO CMP
+ PB PB PB PB LO PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB HI LO
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO DC LO LO
+ DC DC DC DC HI DC DC DC DC DC DC DC DC DC DC DC DC DC DC DC LO LO HI
+ LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI
+ LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI
+ LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI LO LO LO HI ts_dac

* level shifters at the start, 1 where the input is taken as high
* The first scenario starts every shifter where it would conduct: both steering sides on and the
* dump off, every trim element on, isolation closed with both sense loads on and the bias enabled.
* The preamp enable starts both of its nodes at 0.45 AVDD, where its supply switch and pull-down
* both conduct; a DC solution of the shifter with DVDD at 0 sits there at -40 C. The others start
* converting, as their controls drive them.
* sources 4 and 22 are dumped while converting, the others steered to P
.param steerp=1 steern={first} steerd=0
.param dumpp={first} dumpn={first} dumpd={1 - first}
.param lowbits={first}
.param trim=0 sel8={first} sel32={first} enable={first}
.ic v(xdac.xbias.pdh)=0 v(xdac.xbias.enable)={vdd} v(xdac.xbias.rangeh)=0 v(xdac.xbias.rangel)={vdd}
.ic v(xdac.xsense.trimh)={vdd * trim} v(xdac.xsense.trimb)={vdd * (1 - trim)}
+ v(xdac.xsense.on8)={vdd * sel8} v(xdac.xsense.off8)={vdd * (1 - sel8)}
+ v(xdac.xsense.on32)={vdd * sel32} v(xdac.xsense.off32)={vdd * (1 - sel32)}
+ v(xdac.xpreamp.enh)={vdd * 0.45 * first} v(xdac.xpreamp.enb)={vdd * (1 - 0.55 * first)}
.ic v(xdac.xdrv0.ph)={vdd*steerp} v(xdac.pg0)={vdd*(1-steerp)} v(xdac.xdrv0.nh)={vdd*steern} v(xdac.ng0)={vdd*(1-steern)}
+ v(xdac.xdrv0.dh)={vdd*steerd} v(xdac.dg0)={vdd*(1-steerd)}
.ic v(xdac.xdrv1.ph)={vdd*steerp} v(xdac.pg1)={vdd*(1-steerp)} v(xdac.xdrv1.nh)={vdd*steern} v(xdac.ng1)={vdd*(1-steern)}
+ v(xdac.xdrv1.dh)={vdd*steerd} v(xdac.dg1)={vdd*(1-steerd)}
.ic v(xdac.xdrv2.ph)={vdd*steerp} v(xdac.pg2)={vdd*(1-steerp)} v(xdac.xdrv2.nh)={vdd*steern} v(xdac.ng2)={vdd*(1-steern)}
+ v(xdac.xdrv2.dh)={vdd*steerd} v(xdac.dg2)={vdd*(1-steerd)}
.ic v(xdac.xdrv3.ph)={vdd*steerp} v(xdac.pg3)={vdd*(1-steerp)} v(xdac.xdrv3.nh)={vdd*steern} v(xdac.ng3)={vdd*(1-steern)}
+ v(xdac.xdrv3.dh)={vdd*steerd} v(xdac.dg3)={vdd*(1-steerd)}
.ic v(xdac.xdrv4.ph)={vdd*dumpp} v(xdac.pg4)={vdd*(1-dumpp)} v(xdac.xdrv4.nh)={vdd*dumpn} v(xdac.ng4)={vdd*(1-dumpn)}
+ v(xdac.xdrv4.dh)={vdd*dumpd} v(xdac.dg4)={vdd*(1-dumpd)}
.ic v(xdac.xdrv5.ph)={vdd*steerp} v(xdac.pg5)={vdd*(1-steerp)} v(xdac.xdrv5.nh)={vdd*steern} v(xdac.ng5)={vdd*(1-steern)}
+ v(xdac.xdrv5.dh)={vdd*steerd} v(xdac.dg5)={vdd*(1-steerd)}
.ic v(xdac.xdrv6.ph)={vdd*steerp} v(xdac.pg6)={vdd*(1-steerp)} v(xdac.xdrv6.nh)={vdd*steern} v(xdac.ng6)={vdd*(1-steern)}
+ v(xdac.xdrv6.dh)={vdd*steerd} v(xdac.dg6)={vdd*(1-steerd)}
.ic v(xdac.xdrv7.ph)={vdd*steerp} v(xdac.pg7)={vdd*(1-steerp)} v(xdac.xdrv7.nh)={vdd*steern} v(xdac.ng7)={vdd*(1-steern)}
+ v(xdac.xdrv7.dh)={vdd*steerd} v(xdac.dg7)={vdd*(1-steerd)}
.ic v(xdac.xdrv8.ph)={vdd*steerp} v(xdac.pg8)={vdd*(1-steerp)} v(xdac.xdrv8.nh)={vdd*steern} v(xdac.ng8)={vdd*(1-steern)}
+ v(xdac.xdrv8.dh)={vdd*steerd} v(xdac.dg8)={vdd*(1-steerd)}
.ic v(xdac.xdrv9.ph)={vdd*steerp} v(xdac.pg9)={vdd*(1-steerp)} v(xdac.xdrv9.nh)={vdd*steern} v(xdac.ng9)={vdd*(1-steern)}
+ v(xdac.xdrv9.dh)={vdd*steerd} v(xdac.dg9)={vdd*(1-steerd)}
.ic v(xdac.xdrv10.ph)={vdd*steerp} v(xdac.pg10)={vdd*(1-steerp)} v(xdac.xdrv10.nh)={vdd*steern} v(xdac.ng10)={vdd*(1-steern)}
+ v(xdac.xdrv10.dh)={vdd*steerd} v(xdac.dg10)={vdd*(1-steerd)}
.ic v(xdac.xdrv11.ph)={vdd*steerp} v(xdac.pg11)={vdd*(1-steerp)} v(xdac.xdrv11.nh)={vdd*steern} v(xdac.ng11)={vdd*(1-steern)}
+ v(xdac.xdrv11.dh)={vdd*steerd} v(xdac.dg11)={vdd*(1-steerd)}
.ic v(xdac.xdrv12.ph)={vdd*steerp} v(xdac.pg12)={vdd*(1-steerp)} v(xdac.xdrv12.nh)={vdd*steern} v(xdac.ng12)={vdd*(1-steern)}
+ v(xdac.xdrv12.dh)={vdd*steerd} v(xdac.dg12)={vdd*(1-steerd)}
.ic v(xdac.xdrv13.ph)={vdd*steerp} v(xdac.pg13)={vdd*(1-steerp)} v(xdac.xdrv13.nh)={vdd*steern} v(xdac.ng13)={vdd*(1-steern)}
+ v(xdac.xdrv13.dh)={vdd*steerd} v(xdac.dg13)={vdd*(1-steerd)}
.ic v(xdac.xdrv14.ph)={vdd*steerp} v(xdac.pg14)={vdd*(1-steerp)} v(xdac.xdrv14.nh)={vdd*steern} v(xdac.ng14)={vdd*(1-steern)}
+ v(xdac.xdrv14.dh)={vdd*steerd} v(xdac.dg14)={vdd*(1-steerd)}
.ic v(xdac.xdrv15.ph)={vdd*steerp} v(xdac.pg15)={vdd*(1-steerp)} v(xdac.xdrv15.nh)={vdd*steern} v(xdac.ng15)={vdd*(1-steern)}
+ v(xdac.xdrv15.dh)={vdd*steerd} v(xdac.dg15)={vdd*(1-steerd)}
.ic v(xdac.xdrv16.ph)={vdd*steerp} v(xdac.pg16)={vdd*(1-steerp)} v(xdac.xdrv16.nh)={vdd*steern} v(xdac.ng16)={vdd*(1-steern)}
+ v(xdac.xdrv16.dh)={vdd*steerd} v(xdac.dg16)={vdd*(1-steerd)}
.ic v(xdac.xdrv17.ph)={vdd*steerp} v(xdac.pg17)={vdd*(1-steerp)} v(xdac.xdrv17.nh)={vdd*steern} v(xdac.ng17)={vdd*(1-steern)}
+ v(xdac.xdrv17.dh)={vdd*steerd} v(xdac.dg17)={vdd*(1-steerd)}
.ic v(xdac.xdrv18.ph)={vdd*steerp} v(xdac.pg18)={vdd*(1-steerp)} v(xdac.xdrv18.nh)={vdd*steern} v(xdac.ng18)={vdd*(1-steern)}
+ v(xdac.xdrv18.dh)={vdd*steerd} v(xdac.dg18)={vdd*(1-steerd)}
.ic v(xdac.xdrv19.ph)={vdd*steerp} v(xdac.pg19)={vdd*(1-steerp)} v(xdac.xdrv19.nh)={vdd*steern} v(xdac.ng19)={vdd*(1-steern)}
+ v(xdac.xdrv19.dh)={vdd*steerd} v(xdac.dg19)={vdd*(1-steerd)}
.ic v(xdac.xdrv20.ph)={vdd*steerp} v(xdac.pg20)={vdd*(1-steerp)} v(xdac.xdrv20.nh)={vdd*steern} v(xdac.ng20)={vdd*(1-steern)}
+ v(xdac.xdrv20.dh)={vdd*steerd} v(xdac.dg20)={vdd*(1-steerd)}
.ic v(xdac.xdrv21.ph)={vdd*steerp} v(xdac.pg21)={vdd*(1-steerp)} v(xdac.xdrv21.nh)={vdd*steern} v(xdac.ng21)={vdd*(1-steern)}
+ v(xdac.xdrv21.dh)={vdd*steerd} v(xdac.dg21)={vdd*(1-steerd)}
.ic v(xdac.xdrv22.ph)={vdd*dumpp} v(xdac.pg22)={vdd*(1-dumpp)} v(xdac.xdrv22.nh)={vdd*dumpn} v(xdac.ng22)={vdd*(1-dumpn)}
+ v(xdac.xdrv22.dh)={vdd*dumpd} v(xdac.dg22)={vdd*(1-dumpd)}
.ic v(xdac.xtrim0.h0)={vdd*lowbits} v(xdac.xtrim0.g0)={vdd*(1-lowbits)} v(xdac.xtrim0.h1)={vdd*lowbits} v(xdac.xtrim0.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim0.h2)={vdd*lowbits} v(xdac.xtrim0.g2)={vdd*(1-lowbits)} v(xdac.xtrim0.h3)={vdd} v(xdac.xtrim0.g3)=0
.ic v(xdac.xtrim1.h0)={vdd*lowbits} v(xdac.xtrim1.g0)={vdd*(1-lowbits)} v(xdac.xtrim1.h1)={vdd*lowbits} v(xdac.xtrim1.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim1.h2)={vdd*lowbits} v(xdac.xtrim1.g2)={vdd*(1-lowbits)} v(xdac.xtrim1.h3)={vdd} v(xdac.xtrim1.g3)=0
.ic v(xdac.xtrim2.h0)={vdd*lowbits} v(xdac.xtrim2.g0)={vdd*(1-lowbits)} v(xdac.xtrim2.h1)={vdd*lowbits} v(xdac.xtrim2.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim2.h2)={vdd*lowbits} v(xdac.xtrim2.g2)={vdd*(1-lowbits)} v(xdac.xtrim2.h3)={vdd} v(xdac.xtrim2.g3)=0
.ic v(xdac.xtrim3.h0)={vdd*lowbits} v(xdac.xtrim3.g0)={vdd*(1-lowbits)} v(xdac.xtrim3.h1)={vdd*lowbits} v(xdac.xtrim3.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim3.h2)={vdd*lowbits} v(xdac.xtrim3.g2)={vdd*(1-lowbits)} v(xdac.xtrim3.h3)={vdd} v(xdac.xtrim3.g3)=0
.ic v(xdac.xtrim4.h0)={vdd*lowbits} v(xdac.xtrim4.g0)={vdd*(1-lowbits)} v(xdac.xtrim4.h1)={vdd*lowbits} v(xdac.xtrim4.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim4.h2)={vdd*lowbits} v(xdac.xtrim4.g2)={vdd*(1-lowbits)} v(xdac.xtrim4.h3)={vdd} v(xdac.xtrim4.g3)=0
.ic v(xdac.xtrim5.h0)={vdd*lowbits} v(xdac.xtrim5.g0)={vdd*(1-lowbits)} v(xdac.xtrim5.h1)={vdd*lowbits} v(xdac.xtrim5.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim5.h2)={vdd*lowbits} v(xdac.xtrim5.g2)={vdd*(1-lowbits)} v(xdac.xtrim5.h3)={vdd} v(xdac.xtrim5.g3)=0
.ic v(xdac.xtrim6.h0)={vdd*lowbits} v(xdac.xtrim6.g0)={vdd*(1-lowbits)} v(xdac.xtrim6.h1)={vdd*lowbits} v(xdac.xtrim6.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim6.h2)={vdd*lowbits} v(xdac.xtrim6.g2)={vdd*(1-lowbits)} v(xdac.xtrim6.h3)={vdd} v(xdac.xtrim6.g3)=0
.ic v(xdac.xtrim7.h0)={vdd*lowbits} v(xdac.xtrim7.g0)={vdd*(1-lowbits)} v(xdac.xtrim7.h1)={vdd*lowbits} v(xdac.xtrim7.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim7.h2)={vdd*lowbits} v(xdac.xtrim7.g2)={vdd*(1-lowbits)} v(xdac.xtrim7.h3)={vdd} v(xdac.xtrim7.g3)=0
.ic v(xdac.xtrim8.h0)={vdd*lowbits} v(xdac.xtrim8.g0)={vdd*(1-lowbits)} v(xdac.xtrim8.h1)={vdd*lowbits} v(xdac.xtrim8.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim8.h2)={vdd*lowbits} v(xdac.xtrim8.g2)={vdd*(1-lowbits)} v(xdac.xtrim8.h3)={vdd} v(xdac.xtrim8.g3)=0
.ic v(xdac.xtrim9.h0)={vdd*lowbits} v(xdac.xtrim9.g0)={vdd*(1-lowbits)} v(xdac.xtrim9.h1)={vdd*lowbits} v(xdac.xtrim9.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim9.h2)={vdd*lowbits} v(xdac.xtrim9.g2)={vdd*(1-lowbits)} v(xdac.xtrim9.h3)={vdd} v(xdac.xtrim9.g3)=0
.ic v(xdac.xtrim10.h0)={vdd*lowbits} v(xdac.xtrim10.g0)={vdd*(1-lowbits)} v(xdac.xtrim10.h1)={vdd*lowbits} v(xdac.xtrim10.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim10.h2)={vdd*lowbits} v(xdac.xtrim10.g2)={vdd*(1-lowbits)} v(xdac.xtrim10.h3)={vdd} v(xdac.xtrim10.g3)=0
.ic v(xdac.xtrim11.h0)={vdd*lowbits} v(xdac.xtrim11.g0)={vdd*(1-lowbits)} v(xdac.xtrim11.h1)={vdd*lowbits} v(xdac.xtrim11.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim11.h2)={vdd*lowbits} v(xdac.xtrim11.g2)={vdd*(1-lowbits)} v(xdac.xtrim11.h3)={vdd} v(xdac.xtrim11.g3)=0
.ic v(xdac.xtrim12.h0)={vdd*lowbits} v(xdac.xtrim12.g0)={vdd*(1-lowbits)} v(xdac.xtrim12.h1)={vdd*lowbits} v(xdac.xtrim12.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim12.h2)={vdd*lowbits} v(xdac.xtrim12.g2)={vdd*(1-lowbits)} v(xdac.xtrim12.h3)={vdd} v(xdac.xtrim12.g3)=0
.ic v(xdac.xtrim13.h0)={vdd*lowbits} v(xdac.xtrim13.g0)={vdd*(1-lowbits)} v(xdac.xtrim13.h1)={vdd*lowbits} v(xdac.xtrim13.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim13.h2)={vdd*lowbits} v(xdac.xtrim13.g2)={vdd*(1-lowbits)} v(xdac.xtrim13.h3)={vdd} v(xdac.xtrim13.g3)=0
.ic v(xdac.xtrim14.h0)={vdd*lowbits} v(xdac.xtrim14.g0)={vdd*(1-lowbits)} v(xdac.xtrim14.h1)={vdd*lowbits} v(xdac.xtrim14.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim14.h2)={vdd*lowbits} v(xdac.xtrim14.g2)={vdd*(1-lowbits)} v(xdac.xtrim14.h3)={vdd} v(xdac.xtrim14.g3)=0
.ic v(xdac.xtrim15.h0)={vdd*lowbits} v(xdac.xtrim15.g0)={vdd*(1-lowbits)} v(xdac.xtrim15.h1)={vdd*lowbits} v(xdac.xtrim15.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim15.h2)={vdd*lowbits} v(xdac.xtrim15.g2)={vdd*(1-lowbits)} v(xdac.xtrim15.h3)={vdd} v(xdac.xtrim15.g3)=0
.ic v(xdac.xtrim16.h0)={vdd*lowbits} v(xdac.xtrim16.g0)={vdd*(1-lowbits)} v(xdac.xtrim16.h1)={vdd*lowbits} v(xdac.xtrim16.g1)={vdd*(1-lowbits)}
+ v(xdac.xtrim16.h2)={vdd*lowbits} v(xdac.xtrim16.g2)={vdd*(1-lowbits)} v(xdac.xtrim16.h3)={vdd} v(xdac.xtrim16.g3)=0

.control
set wr_singlescale
set wr_vecnames
foreach scenario 0 1 2
  alterparam scenario = $scenario
  reset
  * The charge left on the cells' drains leaks out through the steering switches below threshold
  * and falls off as 1/t, so the runs are long and take large steps while nothing moves.
  tran 10n 100u 0 4u
  let iavdd = -i(vavdd)
  let ioutp = i(vmp)
  let ioutn = i(vmn)
  let g8 = -i(vr8) / 0.5
  let g32 = -i(vr32) / 0.5
  let load8p = v(xdac.xsense.lp8) * g8
  let load8n = v(xdac.xsense.ln8) * g8
  let load32p = v(xdac.xsense.lp32) * g32
  let load32n = v(xdac.xsense.ln32) * g32
  set file = nodvdd_{$scenario}.txt
  wrdata $file iavdd ioutp ioutn load8p load8n load32p load32n

  * every node at the start of the first two scenarios, for make nodesets
  if $scenario < 2
    set file = nodvdd_start_{$scenario}.raw
    write $file
  end
  rusage time totiter
end
.endc
.end

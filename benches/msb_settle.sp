* ts_array settling: MSB m8 steered from OUTN to OUTP through its own cell, 1 mA range
.include $ROOT/benches/ts_loads.inc

* The blocks around the array are simulated as schematics, so they are the bench's own.
.include $ROOT/spice/ts_lshift.spice
.include $ROOT/spice/ts_bias.spice
.include $ROOT/spice/ts_trimdac.spice
.include $ROOT/spice/ts_driver.spice
.include $ROOT/spice/ts_cell.spice

.param step_at=20n

* static logic levels, one kit buffer each
VLOGIC0 LOGIC0 0 0
XLOW LOW LOGIC0 DVDD 0 sg13g2_buf_1
XHIGH HIGH DVDD DVDD 0 sg13g2_buf_1

* m8 control edge, P rises and N falls through kit buffers
VP8 SP8 0 pwl(0 0 {step_at} 0 {step_at+100p} {dvdd})
VN8 SN8 0 pwl(0 {dvdd} {step_at} {dvdd} {step_at+100p} 0)
XBP8 P8 SP8 DVDD 0 sg13g2_buf_1
XBN8 N8 SN8 DVDD 0 sg13g2_buf_1

* bias, array, trim DACs at code 8
XBIAS IREF LOW LOW VBP VBC VBPRE AVDD DVDD 0 ts_bias
XARRAY AVDD VBP S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 ts_array
XTRIM0 LOW LOW LOW HIGH S5 VBP AVDD DVDD 0 ts_trimdac
XTRIM1 LOW LOW LOW HIGH S6 VBP AVDD DVDD 0 ts_trimdac
XTRIM2 LOW LOW LOW HIGH S7 VBP AVDD DVDD 0 ts_trimdac
XTRIM3 LOW LOW LOW HIGH S8 VBP AVDD DVDD 0 ts_trimdac
XTRIM4 LOW LOW LOW HIGH S9 VBP AVDD DVDD 0 ts_trimdac
XTRIM5 LOW LOW LOW HIGH S10 VBP AVDD DVDD 0 ts_trimdac
XTRIM6 LOW LOW LOW HIGH S11 VBP AVDD DVDD 0 ts_trimdac
XTRIM7 LOW LOW LOW HIGH S12 VBP AVDD DVDD 0 ts_trimdac
XTRIM8 LOW LOW LOW HIGH S13 VBP AVDD DVDD 0 ts_trimdac
XTRIM9 LOW LOW LOW HIGH S14 VBP AVDD DVDD 0 ts_trimdac
XTRIM10 LOW LOW LOW HIGH S15 VBP AVDD DVDD 0 ts_trimdac
XTRIM11 LOW LOW LOW HIGH S16 VBP AVDD DVDD 0 ts_trimdac
XTRIM12 LOW LOW LOW HIGH S17 VBP AVDD DVDD 0 ts_trimdac
XTRIM13 LOW LOW LOW HIGH S18 VBP AVDD DVDD 0 ts_trimdac
XTRIM14 LOW LOW LOW HIGH S19 VBP AVDD DVDD 0 ts_trimdac
XTRIM15 LOW LOW LOW HIGH S20 VBP AVDD DVDD 0 ts_trimdac
XTRIM16 LOW LOW LOW HIGH S21 VBP AVDD DVDD 0 ts_trimdac

* m8 cell and its driver, output current read ahead of the load pole
XDRV14 P8 N8 LOW PG14 NG14 DG14 DVDD AVDD 0 ts_driver
XCELL14 S14 OUTP_I OUTN_I 0 PG14 NG14 DG14 VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
VOP OUTP_I IOUTP 0
VON OUTN_I IOUTN 0

* The other sources hold code 448 (m1 to m7 on OUTP, the rest on OUTN, the spare in the dump).
* Their switch gates sit on the rails where their drivers would hold them, which saves
* a thousand transistors of drivers that do not switch.
XCELL0 S0 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=0.5u nc=1 ws=0.5u ns=1
XCELL1 S1 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=1u nc=1 ws=0.5u ns=1
XCELL2 S2 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=2u nc=1 ws=0.5u ns=1
XCELL3 S3 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=1 ws=1u ns=1
XCELL4 S4 OUTP_I OUTN_I 0 AVDD AVDD 0 VBC AVDD ts_cell wc=0.5u nc=1 ws=0.5u ns=1
XCELL5 S5 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=2 ws=2u ns=1
XCELL6 S6 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=4 ws=2u ns=2
XCELL7 S7 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL8 S8 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL9 S9 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL10 S10 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL11 S11 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL12 S12 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL13 S13 OUTP_I OUTN_I 0 0 AVDD AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL15 S15 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL16 S16 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL17 S17 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL18 S18 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL19 S19 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL20 S20 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4
XCELL21 S21 OUTP_I OUTN_I 0 AVDD 0 AVDD VBC AVDD ts_cell wc=4u nc=8 ws=2u ns=4

.control
save i(VOP) v(VBP)
tran 0.1n 80n
let iop = i(VOP)
meas tran i_before avg iop from=15n to=20n
meas tran i_after avg iop from=75n to=80n
* half an LSB, the LSB taken as the measured step over 64
let step_a = i_after - i_before
let band = 0.5 * abs(step_a) / 64
let half = (i_before + i_after) / 2
meas tran t_half when iop=half cross=1
* last time point outside the band
let away = abs(iop - i_after) gt band
let t_last = vecmax(time * away)
let t_hi_ns = (t_last - t_half) * 1e9
let msb_ua = abs(step_a) * 1e6
print t_hi_ns msb_ua
meas tran vbp_min min v(VBP) from=20n to=80n
meas tran vbp_max max v(VBP) from=20n to=80n
let vbp_kick_mv = (vbp_max - vbp_min) * 1e3
print vbp_kick_mv
.endc
.end

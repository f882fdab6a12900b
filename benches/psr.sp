* tick-steer full-scale shift over AVDD 2.7 to 3.6 V, code 1023, both ranges
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc

.param code=1023 range=0
.csparam dvdd_volts={dvdd}
XFIX AVDD DVDD 0 IREF IOUTP IOUTN ts_static code={code} range={range}

.control
* AVDD inside, range outside, one deck and one cold operating point a range
dc VAVDD 2.7 3.6 0.05 v.xfix.v_range 0 $&dvdd_volts $&dvdd_volts
let points = length(i(VMP)) / 2
let ifs = i(VMP)[0,points - 1]
let lsb = mean(ifs) / 1023
let fs_shift_hi_lsb = (vecmax(ifs) - vecmin(ifs)) / lsb
let ifs = i(VMP)[points,2 * points - 1]
let lsb = mean(ifs) / 1023
let fs_shift_lo_lsb = (vecmax(ifs) - vecmin(ifs)) / lsb
print points fs_shift_hi_lsb fs_shift_lo_lsb
rusage time totiter
.endc
.end

* tick-steer full-scale shift over AVDD 2.7 to 3.6 V, code 1023, both ranges
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc
.include $ROOT/benches/nodesets/psr.ns

.param code=1023 range=0
XFIX AVDD DVDD 0 IREF IOUTP IOUTN ts_static code={code} range={range}

.control
* 1 mA range
dc VAVDD 2.7 3.6 0.05
let points = length(i(VMP))
let ifs = i(VMP)
let lsb = mean(ifs) / 1023
let fs_shift_hi_lsb = (vecmax(ifs) - vecmin(ifs)) / lsb
print points fs_shift_hi_lsb
write op.raw

* 250 uA range, from its own nodesets
alterparam range=1
reset
dc VAVDD 2.7 3.6 0.05
let ifs = i(VMP)
let lsb = mean(ifs) / 1023
let fs_shift_lo_lsb = (vecmax(ifs) - vecmin(ifs)) / lsb
print fs_shift_lo_lsb
write op_range1.raw
rusage time totiter
.endc
.end

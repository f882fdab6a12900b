* tick-steer full scale, code 1023, every trim code at 8, both ranges
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc
.include $ROOT/benches/nodesets/fs.ns

.param code=1023 range=0
XFIX AVDD DVDD 0 IREF IOUTP IOUTN ts_static code={code} range={range}

.control
* 1 mA range
op
let ifs_hi_ma = i(VMP) * 1e3
let iout_n_hi_ua = i(VMN) * 1e6
print ifs_hi_ma iout_n_hi_ua
write op.raw

* 250 uA range, from its own nodesets
alterparam range=1
reset
op
let ifs_lo_ma = i(VMP) * 1e3
let iout_n_lo_ua = i(VMN) * 1e6
print ifs_lo_ma iout_n_lo_ua
write op_range1.raw
rusage time totiter
.endc
.end

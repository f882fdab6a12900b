* tick-steer full scale, code 1023, every trim code at 8, both ranges
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc

.param code=1023 range=0
.csparam dvdd_volts={dvdd}
XFIX AVDD DVDD 0 IREF IOUTP IOUTN ts_static code={code} range={range}

.control
* both ranges in one sweep of the range select, so the second starts from the first solution
dc v.xfix.v_range 0 $&dvdd_volts $&dvdd_volts
let ifs_hi_ma = i(VMP)[0] * 1e3
let iout_n_hi_ua = i(VMN)[0] * 1e6
let ifs_lo_ma = i(VMP)[1] * 1e3
let iout_n_lo_ua = i(VMN)[1] * 1e6
print ifs_hi_ma iout_n_hi_ua ifs_lo_ma iout_n_lo_ua
rusage time totiter
.endc
.end

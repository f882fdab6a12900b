* tick-steer power: one period of a full-scale 1 MHz sine at 20 MS/s, 1 mA range, codes at 8
* The logic runs in d_cosim here, so this deck gives the analog part only. total_mw needs the logic
* as its synthesised kit cells at transistor level and is not printed.
.param rng=0
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/power.vec")
.include $ROOT/benches/ts_system.inc
.csparam avdd_volts={vdd}
.csparam dvdd_volts={dvdd}

.control
save i(VAVDD) i(VDVDD)
tran 0.5n 1.4u
* the window of build/stimulus/power_schedule.txt, one sine period
meas tran iavdd avg i(VAVDD) from=0.325u to=1.325u
meas tran idvdd avg i(VDVDD) from=0.325u to=1.325u
let avdd_mw = -iavdd * avdd_volts * 1e3
let dvdd_buffers_mw = -idvdd * dvdd_volts * 1e3
print avdd_mw dvdd_buffers_mw
.endc
.end

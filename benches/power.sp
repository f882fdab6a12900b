* tick-steer power: one period of a full-scale 1 MHz sine at 20 MS/s, 1 mA range, codes at 8
* The logic runs in d_cosim here. Its own power comes from the Liberty run of the post script,
* and the bench's kit buffers, which stand in for its output drive, are left out of the sum.
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/power.vec")
.include $ROOT/benches/ts_system.inc
.csparam avdd_volts={vdd}
.csparam dvdd_volts={dvdd}

* Currents averaged over a microsecond need no more than reltol 1e-3. A step of 2.5 ns stops
* with 'timestep too small' at the first clock edge, where every trim DAC takes its code.
.options method=gear reltol=1e-3 klu

.control
save i(VAVDD) i(v.xsys.vdac_dvdd)
tran 2n 1.33u

* window of the power schedule, one sine period
meas tran iavdd avg i(VAVDD) from=0.325u to=1.325u
meas tran idvdd_analog avg i(v.xsys.vdac_dvdd) from=0.325u to=1.325u
let avdd_mw = -iavdd * avdd_volts * 1e3
let dvdd_analog_mw = idvdd_analog * dvdd_volts * 1e3
print avdd_mw dvdd_analog_mw
rusage time totiter
.endc
.end

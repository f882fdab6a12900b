* tick-steer ramp: RST_N released and the bias woken, then 64 codes in steps of 16 at 20 MS/s and codes 0, 1, 2, 4, 8; 1 mA range, codes at 8
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/ramp.vec")
.include $ROOT/benches/ts_system.inc

* With a 2.5 ns step the transient stopped with 'timestep too small' at steering edges at reltol
* 1e-4, whether trtol was 1 or 7. The ramp runs at reltol 1e-3 with trtol 7 (set below).
.options method=gear reltol=1e-3 klu

.control
* ngspice lowers trtol to 1 when XSPICE devices are present, and this restores the analog default
set xtrtol=7
save i(VMP) i(VMN)
* Without a maximum step ngspice caps every step at 2.5 ns, also through the 10 us of wake-up where
* little moves. A cap of 10 ns moved step_err_lsb by 0.006 LSB; 25 ns moved it by 0.063 (design notes).
tran 2.5n 14.1u 0 10n
let ioutp = i(VMP)
let ioutn = i(VMN)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt ioutp ioutn
rusage time totiter
.endc
.end

* tick-steer ramp: 64 codes in steps of 16 at 20 MS/s, then codes 0, 1, 2, 4, 8; 1 mA range, codes at 8
.param rng=0
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/ramp.vec")
.include $ROOT/benches/ts_system.inc

.control
save i(VMP) i(VMN)
tran 0.5n 3.9u
let ioutp = i(VMP)
let ioutn = i(VMN)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt ioutp ioutn
.endc
.end

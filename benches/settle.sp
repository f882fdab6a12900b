* tick-steer settling: midscale carry 511 to 512 and back, both sides, 1 mA range then 250 uA range
.param rng=0
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/settle.vec")
.include $ROOT/benches/ts_system.inc

.control
save i(VMP) i(VMN)
set wr_singlescale
set wr_vecnames
tran 0.5n 4.2u
let ioutp = i(VMP)
let ioutn = i(VMN)
wrdata settle_hi.txt ioutp ioutn
alterparam rng=1
reset
tran 0.5n 4.2u
let ioutp = i(VMP)
let ioutn = i(VMN)
wrdata settle_lo.txt ioutp ioutn
.endc
.end

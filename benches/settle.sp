* tick-steer settling: midscale carry 511 to 512, both sides, 1 mA range then 250 uA range
* The control edge stands for the sample clock edge; the logic's clock-to-output delay is left out.
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc
.include $ROOT/benches/nodesets/settle.ns

.param range=0 step_at=100n
.csparam step_time={step_at}
XFIX AVDD DVDD 0 IREF IOUTP IOUTN ts_static code=511 next=512 at={step_at} range={range}

.control
* operating point for make nodesets
op
write op.raw

echo "$&step_time 512 step" > settle_schedule.txt
save i(VMP) i(VMN)
set wr_singlescale
set wr_vecnames
tran 1n 400n
let ioutp = i(VMP)
let ioutn = i(VMN)
wrdata settle_hi.txt ioutp ioutn
alterparam range=1
reset
delete all
op
write op_range1.raw
save i(VMP) i(VMN)
tran 1n 600n
let ioutp = i(VMP)
let ioutn = i(VMN)
wrdata settle_lo.txt ioutp ioutn
.endc
.end

* tick-steer trim: the trim state machine in d_cosim on the whole DAC, then read-back and carry codes
* scripts/trim.py sets tstop and copies the stimulus of the range into the run folder
.model ts_stimulus d_source(input_file="trim.vec")
.include $ROOT/benches/ts_system.inc

* reltol 1e-3 moved the sense level at a decision by at most 0.001 mV, a five-hundredth of the
* 0.1 LSB that a decision resolves, and took about 40 % off the CPU time. Don't add trtol 100 to
* it: with a 2 ns step that pair flipped a latch decision with 6 mV at the latch input.
.options method=gear reltol=1e-3 klu

.control
save i(VMP) i(VMN) v(RDATA0) v(RDATA1) v(RDATA2) v(RDATA3) v(FLAG0) v(FLAG1) v(TRIM_DONE)
+ v(TRIM_BUSY)
* ngspice lowers trtol to 1 when the deck holds XSPICE devices, which kept the step near its floor
* between decisions; trtol 7 restores the analog default. Keep the step at 1 ns and trtol at 7: a
* 2 ns step, or trtol 100, stopped with 'timestep too small' at a logic edge, on the 250 uA range
* within 3 us of trim and on the 1 mA range at the read-back's step to code 1023.
set xtrtol=7
tran 1n $&tstop
let ioutp = i(VMP)
let ioutn = i(VMN)
let rdata0 = v(RDATA0)
let rdata1 = v(RDATA1)
let rdata2 = v(RDATA2)
let rdata3 = v(RDATA3)
let flag0 = v(FLAG0)
let flag1 = v(FLAG1)
let done = v(TRIM_DONE)
let busy = v(TRIM_BUSY)
set wr_singlescale
set wr_vecnames
wrdata trim.txt ioutp ioutn rdata0 rdata1 rdata2 rdata3 flag0 flag1 done busy
.endc
.end

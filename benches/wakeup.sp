* tick-steer wake-up: code 0 settled on the 1 mA range, then RANGE into 250 uA, codes at 8
.model ts_stimulus d_source(input_file="$ROOT/build/stimulus/wakeup.vec")
.include $ROOT/benches/ts_harness.inc
.include $ROOT/benches/ts_loads.inc

ASTIM [ CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 RANGE REG_WE REG_BANK
+ REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3 REG_ADDR4 REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3
+ REG_WAIT0 REG_WAIT1 REG_WAIT2 REG_WAIT3 TRIM_START ] ts_stimulus

XSYS CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 RANGE REG_WE REG_BANK
+ REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3 REG_ADDR4 REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3
+ REG_WAIT0 REG_WAIT1 REG_WAIT2 REG_WAIT3 TRIM_START RDATA0 RDATA1 RDATA2 RDATA3
+ TRIM_BUSY TRIM_DONE FLAG0 FLAG1 AVDD DVDD 0 IREF IOUTP IOUTN ts_harness

.control
* ngspice lowers trtol to 1 when XSPICE devices are present, and with that the transient stopped
* with 'timestep too small' at the edge of the range shifter. The analog default of 7 runs through.
set xtrtol=7
save i(VMP) i(VMN)
tran 10n 12u
let ioutp = i(VMP)
let ioutn = i(VMN)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt ioutp ioutn
rusage time totiter
.endc
.end

* supplies, reference current and output loads shared by the tick-steer benches
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* reference current from its own fixed rail, 50 Mohm beside it
VREFRAIL REFRAIL 0 3.3
IREF REFRAIL IREF 10u
RREF REFRAIL IREF 50meg

* 500 ohm and 5 pF a side, current read in series
VMP IOUTP LOADP 0
VMN IOUTN LOADN 0
RLP LOADP 0 500
RLN LOADN 0 500
CLP IOUTP 0 5p
CLN IOUTN 0 5p

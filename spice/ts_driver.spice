* ts_driver: switch gate drivers of one source
.subckt ts_driver P N D PG NG DG DVDD AVDD VSS

* dump when no side is asked for
* controls that are all low (before the logic's first clock edge, or from a logic that was never
* reset) would leave the source with no path and kick VBP through the channel charge of every U
XNOR PN_IDLE P N DVDD VSS sg13g2_nor2_1
XOR D_EFF D PN_IDLE DVDD VSS sg13g2_or2_1

* level shift straight onto the switch gates
* each gate is the shifter's complement node, low when its side is asked for. It falls fast through
* the shifter's pull-down and rises slowly through its weak pull-up, so every switch turns on before
* the one it replaces turns off and the source never loses its path.
XLP P PH PG DVDD AVDD VSS ts_lshift
XLN N NH NG DVDD AVDD VSS ts_lshift
XLD D_EFF DH DG DVDD AVDD VSS ts_lshift
.ends ts_driver

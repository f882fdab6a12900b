* tick-steer logic power check: the synthesised ts_logic as kit-cell transistors, power stimulus
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/ts_logic_cells.spice
.option method=gear reltol=1e-4 klu
.temp 25

* supplies, the logic's own apart from the bench buffers'
VLOGIC DVDD 0 1.2
VBUFFER BVDD 0 1.2

* stimulus through kit buffers
* RST_N is low for the first 10 ns, so every flip-flop starts from its reset value as in the
* d_cosim model, whose synchroniser powers up cleared; the vector file's own RST_N is left open.
.model ts_stimulus d_source(input_file="power.vec")
.model ts_to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p input_load=1e-15)
ASTIM [ d_CLK d_unused_RST_N d_DIN0 d_DIN1 d_DIN2 d_DIN3 d_DIN4 d_DIN5 d_DIN6 d_DIN7 d_DIN8 d_DIN9
+ d_RANGE d_REG_WE d_REG_BANK d_REG_ADDR0 d_REG_ADDR1 d_REG_ADDR2 d_REG_ADDR3 d_REG_ADDR4
+ d_REG_WDATA0 d_REG_WDATA1 d_REG_WDATA2 d_REG_WDATA3 d_REG_WAIT0 d_REG_WAIT1 d_REG_WAIT2
+ d_REG_WAIT3 d_TRIM_START ] ts_stimulus
ABRIDGE [ d_CLK d_DIN0 d_DIN1 d_DIN2 d_DIN3 d_DIN4 d_DIN5 d_DIN6 d_DIN7 d_DIN8 d_DIN9 d_RANGE
+ d_REG_WE d_REG_BANK d_REG_ADDR0 d_REG_ADDR1 d_REG_ADDR2 d_REG_ADDR3 d_REG_ADDR4 d_REG_WDATA0
+ d_REG_WDATA1 d_REG_WDATA2 d_REG_WDATA3 d_REG_WAIT0 d_REG_WAIT1 d_REG_WAIT2 d_REG_WAIT3
+ d_TRIM_START ] [ a_CLK a_DIN0 a_DIN1 a_DIN2 a_DIN3 a_DIN4 a_DIN5 a_DIN6 a_DIN7 a_DIN8 a_DIN9
+ a_RANGE a_REG_WE a_REG_BANK a_REG_ADDR0 a_REG_ADDR1 a_REG_ADDR2 a_REG_ADDR3 a_REG_ADDR4
+ a_REG_WDATA0 a_REG_WDATA1 a_REG_WDATA2 a_REG_WDATA3 a_REG_WAIT0 a_REG_WAIT1 a_REG_WAIT2
+ a_REG_WAIT3 a_TRIM_START ] ts_to_analog
VRESET a_RST_N 0 pwl(0 0 10n 0 10.1n 1.2)
* The clock reaches 386 flip-flops, about 1.1 pF, which one buf_1 would edge in 5 to 7 ns; buf_16
* stands in for the last stage of the clock tree that the flow will insert
XBUF_CLK CLK a_CLK BVDD 0 sg13g2_buf_16
XBUF_RST_N RST_N a_RST_N BVDD 0 sg13g2_buf_1
XBUF_DIN0 DIN_0 a_DIN0 BVDD 0 sg13g2_buf_1
XBUF_DIN1 DIN_1 a_DIN1 BVDD 0 sg13g2_buf_1
XBUF_DIN2 DIN_2 a_DIN2 BVDD 0 sg13g2_buf_1
XBUF_DIN3 DIN_3 a_DIN3 BVDD 0 sg13g2_buf_1
XBUF_DIN4 DIN_4 a_DIN4 BVDD 0 sg13g2_buf_1
XBUF_DIN5 DIN_5 a_DIN5 BVDD 0 sg13g2_buf_1
XBUF_DIN6 DIN_6 a_DIN6 BVDD 0 sg13g2_buf_1
XBUF_DIN7 DIN_7 a_DIN7 BVDD 0 sg13g2_buf_1
XBUF_DIN8 DIN_8 a_DIN8 BVDD 0 sg13g2_buf_1
XBUF_DIN9 DIN_9 a_DIN9 BVDD 0 sg13g2_buf_1
XBUF_RANGE RANGE a_RANGE BVDD 0 sg13g2_buf_1
XBUF_REG_WE REG_WE a_REG_WE BVDD 0 sg13g2_buf_1
XBUF_REG_BANK REG_BANK a_REG_BANK BVDD 0 sg13g2_buf_1
XBUF_REG_ADDR0 REG_ADDR_0 a_REG_ADDR0 BVDD 0 sg13g2_buf_1
XBUF_REG_ADDR1 REG_ADDR_1 a_REG_ADDR1 BVDD 0 sg13g2_buf_1
XBUF_REG_ADDR2 REG_ADDR_2 a_REG_ADDR2 BVDD 0 sg13g2_buf_1
XBUF_REG_ADDR3 REG_ADDR_3 a_REG_ADDR3 BVDD 0 sg13g2_buf_1
XBUF_REG_ADDR4 REG_ADDR_4 a_REG_ADDR4 BVDD 0 sg13g2_buf_1
XBUF_REG_WDATA0 REG_WDATA_0 a_REG_WDATA0 BVDD 0 sg13g2_buf_1
XBUF_REG_WDATA1 REG_WDATA_1 a_REG_WDATA1 BVDD 0 sg13g2_buf_1
XBUF_REG_WDATA2 REG_WDATA_2 a_REG_WDATA2 BVDD 0 sg13g2_buf_1
XBUF_REG_WDATA3 REG_WDATA_3 a_REG_WDATA3 BVDD 0 sg13g2_buf_1
XBUF_REG_WAIT0 REG_WAIT_0 a_REG_WAIT0 BVDD 0 sg13g2_buf_1
XBUF_REG_WAIT1 REG_WAIT_1 a_REG_WAIT1 BVDD 0 sg13g2_buf_1
XBUF_REG_WAIT2 REG_WAIT_2 a_REG_WAIT2 BVDD 0 sg13g2_buf_1
XBUF_REG_WAIT3 REG_WAIT_3 a_REG_WAIT3 BVDD 0 sg13g2_buf_1
XBUF_TRIM_START TRIM_START a_TRIM_START BVDD 0 sg13g2_buf_1

* logic, CMP resting low as in conversion
XLOGIC CLK RST_N DIN_0 DIN_1 DIN_2 DIN_3 DIN_4 DIN_5 DIN_6 DIN_7 DIN_8 DIN_9 RANGE REG_WE REG_BANK
+ REG_ADDR_0 REG_ADDR_1 REG_ADDR_2 REG_ADDR_3 REG_ADDR_4 REG_WDATA_0 REG_WDATA_1 REG_WDATA_2
+ REG_WDATA_3 REG_WAIT_0 REG_WAIT_1 REG_WAIT_2 REG_WAIT_3 TRIM_START 0 P_0 P_1 P_2 P_3 P_4 P_5 P_6
+ P_7 P_8 P_9 P_10 P_11 P_12 P_13 P_14 P_15 P_16 P_17 P_18 P_19 P_20 P_21 P_22 N_0 N_1 N_2 N_3 N_4
+ N_5 N_6 N_7 N_8 N_9 N_10 N_11 N_12 N_13 N_14 N_15 N_16 N_17 N_18 N_19 N_20 N_21 N_22 D_0 D_1 D_2
+ D_3 D_4 D_5 D_6 D_7 D_8 D_9 D_10 D_11 D_12 D_13 D_14 D_15 D_16 D_17 D_18 D_19 D_20 D_21 D_22
+ CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 CODE_5 CODE_6 CODE_7 CODE_8 CODE_9 CODE_10 CODE_11 CODE_12
+ CODE_13 CODE_14 CODE_15 CODE_16 CODE_17 CODE_18 CODE_19 CODE_20 CODE_21 CODE_22 CODE_23 CODE_24
+ CODE_25 CODE_26 CODE_27 CODE_28 CODE_29 CODE_30 CODE_31 CODE_32 CODE_33 CODE_34 CODE_35 CODE_36
+ CODE_37 CODE_38 CODE_39 CODE_40 CODE_41 CODE_42 CODE_43 CODE_44 CODE_45 CODE_46 CODE_47 CODE_48
+ CODE_49 CODE_50 CODE_51 CODE_52 CODE_53 CODE_54 CODE_55 CODE_56 CODE_57 CODE_58 CODE_59 CODE_60
+ CODE_61 CODE_62 CODE_63 CODE_64 CODE_65 CODE_66 CODE_67 CMPCLK TRIM PD REG_RDATA_0 REG_RDATA_1
+ REG_RDATA_2 REG_RDATA_3 TRIM_BUSY TRIM_DONE REG_FLAGS_0 REG_FLAGS_1 RANGE_SEL DVDD 0 ts_logic_cells

* every output loaded as one ts_driver control input
CL_P_0 P_0 0 12f
CL_P_1 P_1 0 12f
CL_P_2 P_2 0 12f
CL_P_3 P_3 0 12f
CL_P_4 P_4 0 12f
CL_P_5 P_5 0 12f
CL_P_6 P_6 0 12f
CL_P_7 P_7 0 12f
CL_P_8 P_8 0 12f
CL_P_9 P_9 0 12f
CL_P_10 P_10 0 12f
CL_P_11 P_11 0 12f
CL_P_12 P_12 0 12f
CL_P_13 P_13 0 12f
CL_P_14 P_14 0 12f
CL_P_15 P_15 0 12f
CL_P_16 P_16 0 12f
CL_P_17 P_17 0 12f
CL_P_18 P_18 0 12f
CL_P_19 P_19 0 12f
CL_P_20 P_20 0 12f
CL_P_21 P_21 0 12f
CL_P_22 P_22 0 12f
CL_N_0 N_0 0 12f
CL_N_1 N_1 0 12f
CL_N_2 N_2 0 12f
CL_N_3 N_3 0 12f
CL_N_4 N_4 0 12f
CL_N_5 N_5 0 12f
CL_N_6 N_6 0 12f
CL_N_7 N_7 0 12f
CL_N_8 N_8 0 12f
CL_N_9 N_9 0 12f
CL_N_10 N_10 0 12f
CL_N_11 N_11 0 12f
CL_N_12 N_12 0 12f
CL_N_13 N_13 0 12f
CL_N_14 N_14 0 12f
CL_N_15 N_15 0 12f
CL_N_16 N_16 0 12f
CL_N_17 N_17 0 12f
CL_N_18 N_18 0 12f
CL_N_19 N_19 0 12f
CL_N_20 N_20 0 12f
CL_N_21 N_21 0 12f
CL_N_22 N_22 0 12f
CL_D_0 D_0 0 12f
CL_D_1 D_1 0 12f
CL_D_2 D_2 0 12f
CL_D_3 D_3 0 12f
CL_D_4 D_4 0 12f
CL_D_5 D_5 0 12f
CL_D_6 D_6 0 12f
CL_D_7 D_7 0 12f
CL_D_8 D_8 0 12f
CL_D_9 D_9 0 12f
CL_D_10 D_10 0 12f
CL_D_11 D_11 0 12f
CL_D_12 D_12 0 12f
CL_D_13 D_13 0 12f
CL_D_14 D_14 0 12f
CL_D_15 D_15 0 12f
CL_D_16 D_16 0 12f
CL_D_17 D_17 0 12f
CL_D_18 D_18 0 12f
CL_D_19 D_19 0 12f
CL_D_20 D_20 0 12f
CL_D_21 D_21 0 12f
CL_D_22 D_22 0 12f
CL_CODE_0 CODE_0 0 12f
CL_CODE_1 CODE_1 0 12f
CL_CODE_2 CODE_2 0 12f
CL_CODE_3 CODE_3 0 12f
CL_CODE_4 CODE_4 0 12f
CL_CODE_5 CODE_5 0 12f
CL_CODE_6 CODE_6 0 12f
CL_CODE_7 CODE_7 0 12f
CL_CODE_8 CODE_8 0 12f
CL_CODE_9 CODE_9 0 12f
CL_CODE_10 CODE_10 0 12f
CL_CODE_11 CODE_11 0 12f
CL_CODE_12 CODE_12 0 12f
CL_CODE_13 CODE_13 0 12f
CL_CODE_14 CODE_14 0 12f
CL_CODE_15 CODE_15 0 12f
CL_CODE_16 CODE_16 0 12f
CL_CODE_17 CODE_17 0 12f
CL_CODE_18 CODE_18 0 12f
CL_CODE_19 CODE_19 0 12f
CL_CODE_20 CODE_20 0 12f
CL_CODE_21 CODE_21 0 12f
CL_CODE_22 CODE_22 0 12f
CL_CODE_23 CODE_23 0 12f
CL_CODE_24 CODE_24 0 12f
CL_CODE_25 CODE_25 0 12f
CL_CODE_26 CODE_26 0 12f
CL_CODE_27 CODE_27 0 12f
CL_CODE_28 CODE_28 0 12f
CL_CODE_29 CODE_29 0 12f
CL_CODE_30 CODE_30 0 12f
CL_CODE_31 CODE_31 0 12f
CL_CODE_32 CODE_32 0 12f
CL_CODE_33 CODE_33 0 12f
CL_CODE_34 CODE_34 0 12f
CL_CODE_35 CODE_35 0 12f
CL_CODE_36 CODE_36 0 12f
CL_CODE_37 CODE_37 0 12f
CL_CODE_38 CODE_38 0 12f
CL_CODE_39 CODE_39 0 12f
CL_CODE_40 CODE_40 0 12f
CL_CODE_41 CODE_41 0 12f
CL_CODE_42 CODE_42 0 12f
CL_CODE_43 CODE_43 0 12f
CL_CODE_44 CODE_44 0 12f
CL_CODE_45 CODE_45 0 12f
CL_CODE_46 CODE_46 0 12f
CL_CODE_47 CODE_47 0 12f
CL_CODE_48 CODE_48 0 12f
CL_CODE_49 CODE_49 0 12f
CL_CODE_50 CODE_50 0 12f
CL_CODE_51 CODE_51 0 12f
CL_CODE_52 CODE_52 0 12f
CL_CODE_53 CODE_53 0 12f
CL_CODE_54 CODE_54 0 12f
CL_CODE_55 CODE_55 0 12f
CL_CODE_56 CODE_56 0 12f
CL_CODE_57 CODE_57 0 12f
CL_CODE_58 CODE_58 0 12f
CL_CODE_59 CODE_59 0 12f
CL_CODE_60 CODE_60 0 12f
CL_CODE_61 CODE_61 0 12f
CL_CODE_62 CODE_62 0 12f
CL_CODE_63 CODE_63 0 12f
CL_CODE_64 CODE_64 0 12f
CL_CODE_65 CODE_65 0 12f
CL_CODE_66 CODE_66 0 12f
CL_CODE_67 CODE_67 0 12f
CL_CMPCLK CMPCLK 0 12f
CL_TRIM TRIM 0 12f
CL_PD PD 0 12f
CL_RANGE_SEL RANGE_SEL 0 12f
CL_REG_RDATA_0 REG_RDATA_0 0 12f
CL_REG_RDATA_1 REG_RDATA_1 0 12f
CL_REG_RDATA_2 REG_RDATA_2 0 12f
CL_REG_RDATA_3 REG_RDATA_3 0 12f
CL_TRIM_BUSY TRIM_BUSY 0 12f
CL_TRIM_DONE TRIM_DONE 0 12f
CL_REG_FLAGS_0 REG_FLAGS_0 0 12f
CL_REG_FLAGS_1 REG_FLAGS_1 0 12f

.control
save i(VLOGIC) v(CLK)
tran 0.5n 525n
meas tran ilogic avg i(VLOGIC) from=325n to=525n
meas tran clock_rise_ns trig v(CLK) val=0.12 rise=8 targ v(CLK) val=1.08 rise=8
let logic_cells_mw = -ilogic * 1.2 * 1e3
let clock_rise_ns = clock_rise_ns * 1e9
print logic_cells_mw clock_rise_ns
rusage time totiter
.endc
.end

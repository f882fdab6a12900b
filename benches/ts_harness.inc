* written by scripts/harness.py; ts_dac driven by ts_logic (d_cosim) or by static sources
* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated
.include $ROOT/spice/ts_dac.spice

.subckt ts_harness CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 RANGE REG_WE REG_BANK
+ REG_ADDR0 REG_ADDR1 REG_ADDR2 REG_ADDR3 REG_ADDR4 REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3
+ REG_WAIT0 REG_WAIT1 REG_WAIT2 REG_WAIT3 TRIM_START RDATA0 RDATA1 RDATA2 RDATA3 TRIM_BUSY TRIM_DONE
+ FLAG0 FLAG1 AVDD DVDD VSS IREF IOUTP IOUTN

* logic, built by make into build/
.model ts_logic_model d_cosim simulation="$ROOT/build/ts_logic_cosim.so" delay=0.2n
Alogic [ CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 RANGE REG_WE REG_BANK REG_ADDR0
+ REG_ADDR1 REG_ADDR2 REG_ADDR3 REG_ADDR4 REG_WDATA0 REG_WDATA1 REG_WDATA2 REG_WDATA3 REG_WAIT0
+ REG_WAIT1 REG_WAIT2 REG_WAIT3 TRIM_START cmp_d ] [ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21
+ dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32 dout33 dout34 dout35
+ dout36 dout37 dout38 dout39 dout40 dout41 dout42 dout43 dout44 dout45 dout46 dout47 dout48 dout49
+ dout50 dout51 dout52 dout53 dout54 dout55 dout56 dout57 dout58 dout59 dout60 dout61 dout62 dout63
+ dout64 dout65 dout66 dout67 dout68 dout69 dout70 dout71 dout72 dout73 dout74 dout75 dout76 dout77
+ dout78 dout79 dout80 dout81 dout82 dout83 dout84 dout85 dout86 dout87 dout88 dout89 dout90 dout91
+ dout92 dout93 dout94 dout95 dout96 dout97 dout98 dout99 dout100 dout101 dout102 dout103 dout104
+ dout105 dout106 dout107 dout108 dout109 dout110 dout111 dout112 dout113 dout114 dout115 dout116
+ dout117 dout118 dout119 dout120 dout121 dout122 dout123 dout124 dout125 dout126 dout127 dout128
+ dout129 dout130 dout131 dout132 dout133 dout134 dout135 dout136 dout137 dout138 dout139 dout140
+ dout141 dout142 dout143 dout144 dout145 dout146 dout147 dout148 ] ts_logic_model

* bridges with set edges, one kit buffer per control
.model ts_to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p input_load=1e-15)
.model ts_to_digital adc_bridge(in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p)
Acontrols [ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27
+ dout28 dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout40 dout41
+ dout42 dout43 dout44 dout45 dout46 dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54 dout55
+ dout56 dout57 dout58 dout59 dout60 dout61 dout62 dout63 dout64 dout65 dout66 dout67 dout68 dout69
+ dout70 dout71 dout72 dout73 dout74 dout75 dout76 dout77 dout78 dout79 dout80 dout81 dout82 dout83
+ dout84 dout85 dout86 dout87 dout88 dout89 dout90 dout91 dout92 dout93 dout94 dout95 dout96 dout97
+ dout98 dout99 dout100 dout101 dout102 dout103 dout104 dout105 dout106 dout107 dout108 dout109
+ dout110 dout111 dout112 dout113 dout114 dout115 dout116 dout117 dout118 dout119 dout120 dout121
+ dout122 dout123 dout124 dout125 dout126 dout127 dout128 dout129 dout130 dout131 dout132 dout133
+ dout134 dout135 dout136 dout137 dout138 dout139 ] [ a_P0 a_P1 a_P2 a_P3 a_P4 a_P5 a_P6 a_P7 a_P8
+ a_P9 a_P10 a_P11 a_P12 a_P13 a_P14 a_P15 a_P16 a_P17 a_P18 a_P19 a_P20 a_P21 a_P22 a_N0 a_N1 a_N2
+ a_N3 a_N4 a_N5 a_N6 a_N7 a_N8 a_N9 a_N10 a_N11 a_N12 a_N13 a_N14 a_N15 a_N16 a_N17 a_N18 a_N19
+ a_N20 a_N21 a_N22 a_D0 a_D1 a_D2 a_D3 a_D4 a_D5 a_D6 a_D7 a_D8 a_D9 a_D10 a_D11 a_D12 a_D13 a_D14
+ a_D15 a_D16 a_D17 a_D18 a_D19 a_D20 a_D21 a_D22 a_C0 a_C1 a_C2 a_C3 a_C4 a_C5 a_C6 a_C7 a_C8 a_C9
+ a_C10 a_C11 a_C12 a_C13 a_C14 a_C15 a_C16 a_C17 a_C18 a_C19 a_C20 a_C21 a_C22 a_C23 a_C24 a_C25
+ a_C26 a_C27 a_C28 a_C29 a_C30 a_C31 a_C32 a_C33 a_C34 a_C35 a_C36 a_C37 a_C38 a_C39 a_C40 a_C41
+ a_C42 a_C43 a_C44 a_C45 a_C46 a_C47 a_C48 a_C49 a_C50 a_C51 a_C52 a_C53 a_C54 a_C55 a_C56 a_C57
+ a_C58 a_C59 a_C60 a_C61 a_C62 a_C63 a_C64 a_C65 a_C66 a_C67 a_CMPCLK a_TRIM a_PD ] ts_to_analog
Astatus [ dout140 dout141 dout142 dout143 dout144 dout145 dout146 dout147 ] [ RDATA0 RDATA1 RDATA2
+ RDATA3 TRIM_BUSY TRIM_DONE FLAG0 FLAG1 ] ts_to_analog
Arange [ dout148 ] [ a_RANGE ] ts_to_analog
Acmp [ b_CMP ] [ cmp_d ] ts_to_digital
Xbuf_P0 b_P0 a_P0 DVDD VSS sg13g2_buf_1
Xbuf_P1 b_P1 a_P1 DVDD VSS sg13g2_buf_1
Xbuf_P2 b_P2 a_P2 DVDD VSS sg13g2_buf_1
Xbuf_P3 b_P3 a_P3 DVDD VSS sg13g2_buf_1
Xbuf_P4 b_P4 a_P4 DVDD VSS sg13g2_buf_1
Xbuf_P5 b_P5 a_P5 DVDD VSS sg13g2_buf_1
Xbuf_P6 b_P6 a_P6 DVDD VSS sg13g2_buf_1
Xbuf_P7 b_P7 a_P7 DVDD VSS sg13g2_buf_1
Xbuf_P8 b_P8 a_P8 DVDD VSS sg13g2_buf_1
Xbuf_P9 b_P9 a_P9 DVDD VSS sg13g2_buf_1
Xbuf_P10 b_P10 a_P10 DVDD VSS sg13g2_buf_1
Xbuf_P11 b_P11 a_P11 DVDD VSS sg13g2_buf_1
Xbuf_P12 b_P12 a_P12 DVDD VSS sg13g2_buf_1
Xbuf_P13 b_P13 a_P13 DVDD VSS sg13g2_buf_1
Xbuf_P14 b_P14 a_P14 DVDD VSS sg13g2_buf_1
Xbuf_P15 b_P15 a_P15 DVDD VSS sg13g2_buf_1
Xbuf_P16 b_P16 a_P16 DVDD VSS sg13g2_buf_1
Xbuf_P17 b_P17 a_P17 DVDD VSS sg13g2_buf_1
Xbuf_P18 b_P18 a_P18 DVDD VSS sg13g2_buf_1
Xbuf_P19 b_P19 a_P19 DVDD VSS sg13g2_buf_1
Xbuf_P20 b_P20 a_P20 DVDD VSS sg13g2_buf_1
Xbuf_P21 b_P21 a_P21 DVDD VSS sg13g2_buf_1
Xbuf_P22 b_P22 a_P22 DVDD VSS sg13g2_buf_1
Xbuf_N0 b_N0 a_N0 DVDD VSS sg13g2_buf_1
Xbuf_N1 b_N1 a_N1 DVDD VSS sg13g2_buf_1
Xbuf_N2 b_N2 a_N2 DVDD VSS sg13g2_buf_1
Xbuf_N3 b_N3 a_N3 DVDD VSS sg13g2_buf_1
Xbuf_N4 b_N4 a_N4 DVDD VSS sg13g2_buf_1
Xbuf_N5 b_N5 a_N5 DVDD VSS sg13g2_buf_1
Xbuf_N6 b_N6 a_N6 DVDD VSS sg13g2_buf_1
Xbuf_N7 b_N7 a_N7 DVDD VSS sg13g2_buf_1
Xbuf_N8 b_N8 a_N8 DVDD VSS sg13g2_buf_1
Xbuf_N9 b_N9 a_N9 DVDD VSS sg13g2_buf_1
Xbuf_N10 b_N10 a_N10 DVDD VSS sg13g2_buf_1
Xbuf_N11 b_N11 a_N11 DVDD VSS sg13g2_buf_1
Xbuf_N12 b_N12 a_N12 DVDD VSS sg13g2_buf_1
Xbuf_N13 b_N13 a_N13 DVDD VSS sg13g2_buf_1
Xbuf_N14 b_N14 a_N14 DVDD VSS sg13g2_buf_1
Xbuf_N15 b_N15 a_N15 DVDD VSS sg13g2_buf_1
Xbuf_N16 b_N16 a_N16 DVDD VSS sg13g2_buf_1
Xbuf_N17 b_N17 a_N17 DVDD VSS sg13g2_buf_1
Xbuf_N18 b_N18 a_N18 DVDD VSS sg13g2_buf_1
Xbuf_N19 b_N19 a_N19 DVDD VSS sg13g2_buf_1
Xbuf_N20 b_N20 a_N20 DVDD VSS sg13g2_buf_1
Xbuf_N21 b_N21 a_N21 DVDD VSS sg13g2_buf_1
Xbuf_N22 b_N22 a_N22 DVDD VSS sg13g2_buf_1
Xbuf_D0 b_D0 a_D0 DVDD VSS sg13g2_buf_1
Xbuf_D1 b_D1 a_D1 DVDD VSS sg13g2_buf_1
Xbuf_D2 b_D2 a_D2 DVDD VSS sg13g2_buf_1
Xbuf_D3 b_D3 a_D3 DVDD VSS sg13g2_buf_1
Xbuf_D4 b_D4 a_D4 DVDD VSS sg13g2_buf_1
Xbuf_D5 b_D5 a_D5 DVDD VSS sg13g2_buf_1
Xbuf_D6 b_D6 a_D6 DVDD VSS sg13g2_buf_1
Xbuf_D7 b_D7 a_D7 DVDD VSS sg13g2_buf_1
Xbuf_D8 b_D8 a_D8 DVDD VSS sg13g2_buf_1
Xbuf_D9 b_D9 a_D9 DVDD VSS sg13g2_buf_1
Xbuf_D10 b_D10 a_D10 DVDD VSS sg13g2_buf_1
Xbuf_D11 b_D11 a_D11 DVDD VSS sg13g2_buf_1
Xbuf_D12 b_D12 a_D12 DVDD VSS sg13g2_buf_1
Xbuf_D13 b_D13 a_D13 DVDD VSS sg13g2_buf_1
Xbuf_D14 b_D14 a_D14 DVDD VSS sg13g2_buf_1
Xbuf_D15 b_D15 a_D15 DVDD VSS sg13g2_buf_1
Xbuf_D16 b_D16 a_D16 DVDD VSS sg13g2_buf_1
Xbuf_D17 b_D17 a_D17 DVDD VSS sg13g2_buf_1
Xbuf_D18 b_D18 a_D18 DVDD VSS sg13g2_buf_1
Xbuf_D19 b_D19 a_D19 DVDD VSS sg13g2_buf_1
Xbuf_D20 b_D20 a_D20 DVDD VSS sg13g2_buf_1
Xbuf_D21 b_D21 a_D21 DVDD VSS sg13g2_buf_1
Xbuf_D22 b_D22 a_D22 DVDD VSS sg13g2_buf_1
Xbuf_C0 b_C0 a_C0 DVDD VSS sg13g2_buf_1
Xbuf_C1 b_C1 a_C1 DVDD VSS sg13g2_buf_1
Xbuf_C2 b_C2 a_C2 DVDD VSS sg13g2_buf_1
Xbuf_C3 b_C3 a_C3 DVDD VSS sg13g2_buf_1
Xbuf_C4 b_C4 a_C4 DVDD VSS sg13g2_buf_1
Xbuf_C5 b_C5 a_C5 DVDD VSS sg13g2_buf_1
Xbuf_C6 b_C6 a_C6 DVDD VSS sg13g2_buf_1
Xbuf_C7 b_C7 a_C7 DVDD VSS sg13g2_buf_1
Xbuf_C8 b_C8 a_C8 DVDD VSS sg13g2_buf_1
Xbuf_C9 b_C9 a_C9 DVDD VSS sg13g2_buf_1
Xbuf_C10 b_C10 a_C10 DVDD VSS sg13g2_buf_1
Xbuf_C11 b_C11 a_C11 DVDD VSS sg13g2_buf_1
Xbuf_C12 b_C12 a_C12 DVDD VSS sg13g2_buf_1
Xbuf_C13 b_C13 a_C13 DVDD VSS sg13g2_buf_1
Xbuf_C14 b_C14 a_C14 DVDD VSS sg13g2_buf_1
Xbuf_C15 b_C15 a_C15 DVDD VSS sg13g2_buf_1
Xbuf_C16 b_C16 a_C16 DVDD VSS sg13g2_buf_1
Xbuf_C17 b_C17 a_C17 DVDD VSS sg13g2_buf_1
Xbuf_C18 b_C18 a_C18 DVDD VSS sg13g2_buf_1
Xbuf_C19 b_C19 a_C19 DVDD VSS sg13g2_buf_1
Xbuf_C20 b_C20 a_C20 DVDD VSS sg13g2_buf_1
Xbuf_C21 b_C21 a_C21 DVDD VSS sg13g2_buf_1
Xbuf_C22 b_C22 a_C22 DVDD VSS sg13g2_buf_1
Xbuf_C23 b_C23 a_C23 DVDD VSS sg13g2_buf_1
Xbuf_C24 b_C24 a_C24 DVDD VSS sg13g2_buf_1
Xbuf_C25 b_C25 a_C25 DVDD VSS sg13g2_buf_1
Xbuf_C26 b_C26 a_C26 DVDD VSS sg13g2_buf_1
Xbuf_C27 b_C27 a_C27 DVDD VSS sg13g2_buf_1
Xbuf_C28 b_C28 a_C28 DVDD VSS sg13g2_buf_1
Xbuf_C29 b_C29 a_C29 DVDD VSS sg13g2_buf_1
Xbuf_C30 b_C30 a_C30 DVDD VSS sg13g2_buf_1
Xbuf_C31 b_C31 a_C31 DVDD VSS sg13g2_buf_1
Xbuf_C32 b_C32 a_C32 DVDD VSS sg13g2_buf_1
Xbuf_C33 b_C33 a_C33 DVDD VSS sg13g2_buf_1
Xbuf_C34 b_C34 a_C34 DVDD VSS sg13g2_buf_1
Xbuf_C35 b_C35 a_C35 DVDD VSS sg13g2_buf_1
Xbuf_C36 b_C36 a_C36 DVDD VSS sg13g2_buf_1
Xbuf_C37 b_C37 a_C37 DVDD VSS sg13g2_buf_1
Xbuf_C38 b_C38 a_C38 DVDD VSS sg13g2_buf_1
Xbuf_C39 b_C39 a_C39 DVDD VSS sg13g2_buf_1
Xbuf_C40 b_C40 a_C40 DVDD VSS sg13g2_buf_1
Xbuf_C41 b_C41 a_C41 DVDD VSS sg13g2_buf_1
Xbuf_C42 b_C42 a_C42 DVDD VSS sg13g2_buf_1
Xbuf_C43 b_C43 a_C43 DVDD VSS sg13g2_buf_1
Xbuf_C44 b_C44 a_C44 DVDD VSS sg13g2_buf_1
Xbuf_C45 b_C45 a_C45 DVDD VSS sg13g2_buf_1
Xbuf_C46 b_C46 a_C46 DVDD VSS sg13g2_buf_1
Xbuf_C47 b_C47 a_C47 DVDD VSS sg13g2_buf_1
Xbuf_C48 b_C48 a_C48 DVDD VSS sg13g2_buf_1
Xbuf_C49 b_C49 a_C49 DVDD VSS sg13g2_buf_1
Xbuf_C50 b_C50 a_C50 DVDD VSS sg13g2_buf_1
Xbuf_C51 b_C51 a_C51 DVDD VSS sg13g2_buf_1
Xbuf_C52 b_C52 a_C52 DVDD VSS sg13g2_buf_1
Xbuf_C53 b_C53 a_C53 DVDD VSS sg13g2_buf_1
Xbuf_C54 b_C54 a_C54 DVDD VSS sg13g2_buf_1
Xbuf_C55 b_C55 a_C55 DVDD VSS sg13g2_buf_1
Xbuf_C56 b_C56 a_C56 DVDD VSS sg13g2_buf_1
Xbuf_C57 b_C57 a_C57 DVDD VSS sg13g2_buf_1
Xbuf_C58 b_C58 a_C58 DVDD VSS sg13g2_buf_1
Xbuf_C59 b_C59 a_C59 DVDD VSS sg13g2_buf_1
Xbuf_C60 b_C60 a_C60 DVDD VSS sg13g2_buf_1
Xbuf_C61 b_C61 a_C61 DVDD VSS sg13g2_buf_1
Xbuf_C62 b_C62 a_C62 DVDD VSS sg13g2_buf_1
Xbuf_C63 b_C63 a_C63 DVDD VSS sg13g2_buf_1
Xbuf_C64 b_C64 a_C64 DVDD VSS sg13g2_buf_1
Xbuf_C65 b_C65 a_C65 DVDD VSS sg13g2_buf_1
Xbuf_C66 b_C66 a_C66 DVDD VSS sg13g2_buf_1
Xbuf_C67 b_C67 a_C67 DVDD VSS sg13g2_buf_1
Xbuf_CMPCLK b_CMPCLK a_CMPCLK DVDD VSS sg13g2_buf_1
Xbuf_TRIM b_TRIM a_TRIM DVDD VSS sg13g2_buf_1
Xbuf_PD b_PD a_PD DVDD VSS sg13g2_buf_1
Xbuf_RANGE b_RANGE a_RANGE DVDD VSS sg13g2_buf_1

* analog top, its logic supply read apart from the bench buffers
Vdac_dvdd DVDD DVDD_DAC 0
Xdac AVDD DVDD_DAC VSS IREF IOUTP IOUTN b_RANGE b_PD b_TRIM b_CMPCLK b_CMP b_P0 b_P1 b_P2 b_P3 b_P4
+ b_P5 b_P6 b_P7 b_P8 b_P9 b_P10 b_P11 b_P12 b_P13 b_P14 b_P15 b_P16 b_P17 b_P18 b_P19 b_P20 b_P21
+ b_P22 b_N0 b_N1 b_N2 b_N3 b_N4 b_N5 b_N6 b_N7 b_N8 b_N9 b_N10 b_N11 b_N12 b_N13 b_N14 b_N15 b_N16
+ b_N17 b_N18 b_N19 b_N20 b_N21 b_N22 b_D0 b_D1 b_D2 b_D3 b_D4 b_D5 b_D6 b_D7 b_D8 b_D9 b_D10 b_D11
+ b_D12 b_D13 b_D14 b_D15 b_D16 b_D17 b_D18 b_D19 b_D20 b_D21 b_D22 b_C0 b_C1 b_C2 b_C3 b_C4 b_C5
+ b_C6 b_C7 b_C8 b_C9 b_C10 b_C11 b_C12 b_C13 b_C14 b_C15 b_C16 b_C17 b_C18 b_C19 b_C20 b_C21 b_C22
+ b_C23 b_C24 b_C25 b_C26 b_C27 b_C28 b_C29 b_C30 b_C31 b_C32 b_C33 b_C34 b_C35 b_C36 b_C37 b_C38
+ b_C39 b_C40 b_C41 b_C42 b_C43 b_C44 b_C45 b_C46 b_C47 b_C48 b_C49 b_C50 b_C51 b_C52 b_C53 b_C54
+ b_C55 b_C56 b_C57 b_C58 b_C59 b_C60 b_C61 b_C62 b_C63 b_C64 b_C65 b_C66 b_C67 ts_dac
.ends ts_harness

* bench-driven controls through kit buffers, code then next from time at
.subckt ts_static AVDD DVDD VSS IREF IOUTP IOUTN params: code=1023 next=1023 at=1 range=0
V_P0 s_P0 VSS pwl(0 {dvdd*(floor(code/1)-2*floor(code/2))} {at} {dvdd*(floor(code/1)-2*floor(code/2))} {at+100p} {dvdd*(floor(next/1)-2*floor(next/2))})
V_N0 s_N0 VSS pwl(0 {dvdd*(1-(floor(code/1)-2*floor(code/2)))} {at} {dvdd*(1-(floor(code/1)-2*floor(code/2)))} {at+100p} {dvdd*(1-(floor(next/1)-2*floor(next/2)))})
V_D0 s_D0 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P1 s_P1 VSS pwl(0 {dvdd*(floor(code/2)-2*floor(code/4))} {at} {dvdd*(floor(code/2)-2*floor(code/4))} {at+100p} {dvdd*(floor(next/2)-2*floor(next/4))})
V_N1 s_N1 VSS pwl(0 {dvdd*(1-(floor(code/2)-2*floor(code/4)))} {at} {dvdd*(1-(floor(code/2)-2*floor(code/4)))} {at+100p} {dvdd*(1-(floor(next/2)-2*floor(next/4)))})
V_D1 s_D1 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P2 s_P2 VSS pwl(0 {dvdd*(floor(code/4)-2*floor(code/8))} {at} {dvdd*(floor(code/4)-2*floor(code/8))} {at+100p} {dvdd*(floor(next/4)-2*floor(next/8))})
V_N2 s_N2 VSS pwl(0 {dvdd*(1-(floor(code/4)-2*floor(code/8)))} {at} {dvdd*(1-(floor(code/4)-2*floor(code/8)))} {at+100p} {dvdd*(1-(floor(next/4)-2*floor(next/8)))})
V_D2 s_D2 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P3 s_P3 VSS pwl(0 {dvdd*(floor(code/8)-2*floor(code/16))} {at} {dvdd*(floor(code/8)-2*floor(code/16))} {at+100p} {dvdd*(floor(next/8)-2*floor(next/16))})
V_N3 s_N3 VSS pwl(0 {dvdd*(1-(floor(code/8)-2*floor(code/16)))} {at} {dvdd*(1-(floor(code/8)-2*floor(code/16)))} {at+100p} {dvdd*(1-(floor(next/8)-2*floor(next/16)))})
V_D3 s_D3 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P4 s_P4 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_N4 s_N4 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_D4 s_D4 VSS pwl(0 {dvdd} {at} {dvdd} {at+100p} {dvdd})
V_P5 s_P5 VSS pwl(0 {dvdd*(floor(code/16)-2*floor(code/32))} {at} {dvdd*(floor(code/16)-2*floor(code/32))} {at+100p} {dvdd*(floor(next/16)-2*floor(next/32))})
V_N5 s_N5 VSS pwl(0 {dvdd*(1-(floor(code/16)-2*floor(code/32)))} {at} {dvdd*(1-(floor(code/16)-2*floor(code/32)))} {at+100p} {dvdd*(1-(floor(next/16)-2*floor(next/32)))})
V_D5 s_D5 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P6 s_P6 VSS pwl(0 {dvdd*(floor(code/32)-2*floor(code/64))} {at} {dvdd*(floor(code/32)-2*floor(code/64))} {at+100p} {dvdd*(floor(next/32)-2*floor(next/64))})
V_N6 s_N6 VSS pwl(0 {dvdd*(1-(floor(code/32)-2*floor(code/64)))} {at} {dvdd*(1-(floor(code/32)-2*floor(code/64)))} {at+100p} {dvdd*(1-(floor(next/32)-2*floor(next/64)))})
V_D6 s_D6 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P7 s_P7 VSS pwl(0 {dvdd*(floor(code/64) >= 1 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 1 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 1 ? 1 : 0)})
V_N7 s_N7 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 1 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 1 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 1 ? 1 : 0))})
V_D7 s_D7 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P8 s_P8 VSS pwl(0 {dvdd*(floor(code/64) >= 2 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 2 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 2 ? 1 : 0)})
V_N8 s_N8 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 2 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 2 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 2 ? 1 : 0))})
V_D8 s_D8 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P9 s_P9 VSS pwl(0 {dvdd*(floor(code/64) >= 3 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 3 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 3 ? 1 : 0)})
V_N9 s_N9 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 3 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 3 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 3 ? 1 : 0))})
V_D9 s_D9 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P10 s_P10 VSS pwl(0 {dvdd*(floor(code/64) >= 4 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 4 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 4 ? 1 : 0)})
V_N10 s_N10 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 4 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 4 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 4 ? 1 : 0))})
V_D10 s_D10 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P11 s_P11 VSS pwl(0 {dvdd*(floor(code/64) >= 5 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 5 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 5 ? 1 : 0)})
V_N11 s_N11 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 5 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 5 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 5 ? 1 : 0))})
V_D11 s_D11 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P12 s_P12 VSS pwl(0 {dvdd*(floor(code/64) >= 6 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 6 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 6 ? 1 : 0)})
V_N12 s_N12 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 6 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 6 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 6 ? 1 : 0))})
V_D12 s_D12 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P13 s_P13 VSS pwl(0 {dvdd*(floor(code/64) >= 7 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 7 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 7 ? 1 : 0)})
V_N13 s_N13 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 7 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 7 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 7 ? 1 : 0))})
V_D13 s_D13 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P14 s_P14 VSS pwl(0 {dvdd*(floor(code/64) >= 8 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 8 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 8 ? 1 : 0)})
V_N14 s_N14 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 8 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 8 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 8 ? 1 : 0))})
V_D14 s_D14 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P15 s_P15 VSS pwl(0 {dvdd*(floor(code/64) >= 9 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 9 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 9 ? 1 : 0)})
V_N15 s_N15 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 9 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 9 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 9 ? 1 : 0))})
V_D15 s_D15 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P16 s_P16 VSS pwl(0 {dvdd*(floor(code/64) >= 10 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 10 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 10 ? 1 : 0)})
V_N16 s_N16 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 10 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 10 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 10 ? 1 : 0))})
V_D16 s_D16 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P17 s_P17 VSS pwl(0 {dvdd*(floor(code/64) >= 11 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 11 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 11 ? 1 : 0)})
V_N17 s_N17 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 11 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 11 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 11 ? 1 : 0))})
V_D17 s_D17 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P18 s_P18 VSS pwl(0 {dvdd*(floor(code/64) >= 12 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 12 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 12 ? 1 : 0)})
V_N18 s_N18 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 12 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 12 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 12 ? 1 : 0))})
V_D18 s_D18 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P19 s_P19 VSS pwl(0 {dvdd*(floor(code/64) >= 13 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 13 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 13 ? 1 : 0)})
V_N19 s_N19 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 13 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 13 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 13 ? 1 : 0))})
V_D19 s_D19 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P20 s_P20 VSS pwl(0 {dvdd*(floor(code/64) >= 14 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 14 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 14 ? 1 : 0)})
V_N20 s_N20 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 14 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 14 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 14 ? 1 : 0))})
V_D20 s_D20 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P21 s_P21 VSS pwl(0 {dvdd*(floor(code/64) >= 15 ? 1 : 0)} {at} {dvdd*(floor(code/64) >= 15 ? 1 : 0)} {at+100p} {dvdd*(floor(next/64) >= 15 ? 1 : 0)})
V_N21 s_N21 VSS pwl(0 {dvdd*(1-(floor(code/64) >= 15 ? 1 : 0))} {at} {dvdd*(1-(floor(code/64) >= 15 ? 1 : 0))} {at+100p} {dvdd*(1-(floor(next/64) >= 15 ? 1 : 0))})
V_D21 s_D21 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_P22 s_P22 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_N22 s_N22 VSS pwl(0 {0} {at} {0} {at+100p} {0})
V_D22 s_D22 VSS pwl(0 {dvdd} {at} {dvdd} {at+100p} {dvdd})
* static trim codes, one buffer a level
V_CLO s_CLO VSS 0
V_CHI s_CHI VSS {dvdd}
V_RANGE s_RANGE VSS {dvdd*range}
V_PD s_PD VSS 0
V_TRIM s_TRIM VSS 0
V_CMPCLK s_CMPCLK VSS 0
Xbuf_P0 b_P0 s_P0 DVDD VSS sg13g2_buf_1
Xbuf_P1 b_P1 s_P1 DVDD VSS sg13g2_buf_1
Xbuf_P2 b_P2 s_P2 DVDD VSS sg13g2_buf_1
Xbuf_P3 b_P3 s_P3 DVDD VSS sg13g2_buf_1
Xbuf_P4 b_P4 s_P4 DVDD VSS sg13g2_buf_1
Xbuf_P5 b_P5 s_P5 DVDD VSS sg13g2_buf_1
Xbuf_P6 b_P6 s_P6 DVDD VSS sg13g2_buf_1
Xbuf_P7 b_P7 s_P7 DVDD VSS sg13g2_buf_1
Xbuf_P8 b_P8 s_P8 DVDD VSS sg13g2_buf_1
Xbuf_P9 b_P9 s_P9 DVDD VSS sg13g2_buf_1
Xbuf_P10 b_P10 s_P10 DVDD VSS sg13g2_buf_1
Xbuf_P11 b_P11 s_P11 DVDD VSS sg13g2_buf_1
Xbuf_P12 b_P12 s_P12 DVDD VSS sg13g2_buf_1
Xbuf_P13 b_P13 s_P13 DVDD VSS sg13g2_buf_1
Xbuf_P14 b_P14 s_P14 DVDD VSS sg13g2_buf_1
Xbuf_P15 b_P15 s_P15 DVDD VSS sg13g2_buf_1
Xbuf_P16 b_P16 s_P16 DVDD VSS sg13g2_buf_1
Xbuf_P17 b_P17 s_P17 DVDD VSS sg13g2_buf_1
Xbuf_P18 b_P18 s_P18 DVDD VSS sg13g2_buf_1
Xbuf_P19 b_P19 s_P19 DVDD VSS sg13g2_buf_1
Xbuf_P20 b_P20 s_P20 DVDD VSS sg13g2_buf_1
Xbuf_P21 b_P21 s_P21 DVDD VSS sg13g2_buf_1
Xbuf_P22 b_P22 s_P22 DVDD VSS sg13g2_buf_1
Xbuf_N0 b_N0 s_N0 DVDD VSS sg13g2_buf_1
Xbuf_N1 b_N1 s_N1 DVDD VSS sg13g2_buf_1
Xbuf_N2 b_N2 s_N2 DVDD VSS sg13g2_buf_1
Xbuf_N3 b_N3 s_N3 DVDD VSS sg13g2_buf_1
Xbuf_N4 b_N4 s_N4 DVDD VSS sg13g2_buf_1
Xbuf_N5 b_N5 s_N5 DVDD VSS sg13g2_buf_1
Xbuf_N6 b_N6 s_N6 DVDD VSS sg13g2_buf_1
Xbuf_N7 b_N7 s_N7 DVDD VSS sg13g2_buf_1
Xbuf_N8 b_N8 s_N8 DVDD VSS sg13g2_buf_1
Xbuf_N9 b_N9 s_N9 DVDD VSS sg13g2_buf_1
Xbuf_N10 b_N10 s_N10 DVDD VSS sg13g2_buf_1
Xbuf_N11 b_N11 s_N11 DVDD VSS sg13g2_buf_1
Xbuf_N12 b_N12 s_N12 DVDD VSS sg13g2_buf_1
Xbuf_N13 b_N13 s_N13 DVDD VSS sg13g2_buf_1
Xbuf_N14 b_N14 s_N14 DVDD VSS sg13g2_buf_1
Xbuf_N15 b_N15 s_N15 DVDD VSS sg13g2_buf_1
Xbuf_N16 b_N16 s_N16 DVDD VSS sg13g2_buf_1
Xbuf_N17 b_N17 s_N17 DVDD VSS sg13g2_buf_1
Xbuf_N18 b_N18 s_N18 DVDD VSS sg13g2_buf_1
Xbuf_N19 b_N19 s_N19 DVDD VSS sg13g2_buf_1
Xbuf_N20 b_N20 s_N20 DVDD VSS sg13g2_buf_1
Xbuf_N21 b_N21 s_N21 DVDD VSS sg13g2_buf_1
Xbuf_N22 b_N22 s_N22 DVDD VSS sg13g2_buf_1
Xbuf_D0 b_D0 s_D0 DVDD VSS sg13g2_buf_1
Xbuf_D1 b_D1 s_D1 DVDD VSS sg13g2_buf_1
Xbuf_D2 b_D2 s_D2 DVDD VSS sg13g2_buf_1
Xbuf_D3 b_D3 s_D3 DVDD VSS sg13g2_buf_1
Xbuf_D4 b_D4 s_D4 DVDD VSS sg13g2_buf_1
Xbuf_D5 b_D5 s_D5 DVDD VSS sg13g2_buf_1
Xbuf_D6 b_D6 s_D6 DVDD VSS sg13g2_buf_1
Xbuf_D7 b_D7 s_D7 DVDD VSS sg13g2_buf_1
Xbuf_D8 b_D8 s_D8 DVDD VSS sg13g2_buf_1
Xbuf_D9 b_D9 s_D9 DVDD VSS sg13g2_buf_1
Xbuf_D10 b_D10 s_D10 DVDD VSS sg13g2_buf_1
Xbuf_D11 b_D11 s_D11 DVDD VSS sg13g2_buf_1
Xbuf_D12 b_D12 s_D12 DVDD VSS sg13g2_buf_1
Xbuf_D13 b_D13 s_D13 DVDD VSS sg13g2_buf_1
Xbuf_D14 b_D14 s_D14 DVDD VSS sg13g2_buf_1
Xbuf_D15 b_D15 s_D15 DVDD VSS sg13g2_buf_1
Xbuf_D16 b_D16 s_D16 DVDD VSS sg13g2_buf_1
Xbuf_D17 b_D17 s_D17 DVDD VSS sg13g2_buf_1
Xbuf_D18 b_D18 s_D18 DVDD VSS sg13g2_buf_1
Xbuf_D19 b_D19 s_D19 DVDD VSS sg13g2_buf_1
Xbuf_D20 b_D20 s_D20 DVDD VSS sg13g2_buf_1
Xbuf_D21 b_D21 s_D21 DVDD VSS sg13g2_buf_1
Xbuf_D22 b_D22 s_D22 DVDD VSS sg13g2_buf_1
Xbuf_CLO b_CLO s_CLO DVDD VSS sg13g2_buf_1
Xbuf_CHI b_CHI s_CHI DVDD VSS sg13g2_buf_1
Xbuf_CMPCLK b_CMPCLK s_CMPCLK DVDD VSS sg13g2_buf_1
Xbuf_TRIM b_TRIM s_TRIM DVDD VSS sg13g2_buf_1
Xbuf_PD b_PD s_PD DVDD VSS sg13g2_buf_1
Xbuf_RANGE b_RANGE s_RANGE DVDD VSS sg13g2_buf_1
Xdac AVDD DVDD VSS IREF IOUTP IOUTN b_RANGE b_PD b_TRIM b_CMPCLK b_CMP b_P0 b_P1 b_P2 b_P3 b_P4 b_P5
+ b_P6 b_P7 b_P8 b_P9 b_P10 b_P11 b_P12 b_P13 b_P14 b_P15 b_P16 b_P17 b_P18 b_P19 b_P20 b_P21 b_P22
+ b_N0 b_N1 b_N2 b_N3 b_N4 b_N5 b_N6 b_N7 b_N8 b_N9 b_N10 b_N11 b_N12 b_N13 b_N14 b_N15 b_N16 b_N17
+ b_N18 b_N19 b_N20 b_N21 b_N22 b_D0 b_D1 b_D2 b_D3 b_D4 b_D5 b_D6 b_D7 b_D8 b_D9 b_D10 b_D11 b_D12
+ b_D13 b_D14 b_D15 b_D16 b_D17 b_D18 b_D19 b_D20 b_D21 b_D22 b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO
+ b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO
+ b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO
+ b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO
+ b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI b_CLO b_CLO b_CLO b_CHI ts_dac
.ends ts_static

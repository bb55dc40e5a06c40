* lift-charge converter, top level
.subckt sar_adc VDDA VDDD VSS VREF INP INN CLK RST_N PD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DONE

* analog core
xth INP INN P N TRACK VDDA VSS track_hold
xdac P N VREF PRE PD_B
+ CON0 CON1 CON2 CON3 CON4 CON5 CON6 CON7 CON8
+ POL0 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 VDDA VSS cs_dac
xcmp P N CLKC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA VSS comparator

* wire loads between blocks
* P and N run across the DAC array (about 250 um of Metal2 each)
xwp P VSS cparasitic c=50f
xwn N VSS cparasitic c=50f
xwcmpp OUTP VSS cparasitic c=5f
xwcmpn OUTN VSS cparasitic c=5f
xwtrack TRACK VSS cparasitic c=10f
xwpre PRE VSS cparasitic c=20f
xwclkc CLKC VSS cparasitic c=10f
xwpd PD_B VSS cparasitic c=10f
xwcon0 CON0 VSS cparasitic c=10f
xwcon1 CON1 VSS cparasitic c=10f
xwcon2 CON2 VSS cparasitic c=10f
xwcon3 CON3 VSS cparasitic c=10f
xwcon4 CON4 VSS cparasitic c=10f
xwcon5 CON5 VSS cparasitic c=10f
xwcon6 CON6 VSS cparasitic c=10f
xwcon7 CON7 VSS cparasitic c=10f
xwcon8 CON8 VSS cparasitic c=10f
xwpol0 POL0 VSS cparasitic c=10f
xwpol1 POL1 VSS cparasitic c=10f
xwpol2 POL2 VSS cparasitic c=10f
xwpol3 POL3 VSS cparasitic c=10f
xwpol4 POL4 VSS cparasitic c=10f
xwpol5 POL5 VSS cparasitic c=10f
xwpol6 POL6 VSS cparasitic c=10f
xwpol7 POL7 VSS cparasitic c=10f
xwpol8 POL8 VSS cparasitic c=10f

* logic input cells
xiclk CLK_B CLK VDDD VSS sg13g2_buf_1
xirst RST_N_B RST_N VDDD VSS sg13g2_buf_1
xipd PD_B PD VDDD VSS sg13g2_buf_1
xicmp COMP_B OUTP VDDD VSS sg13g2_buf_1
* matches the load on OUTN to that on OUTP
xicmpn COMPN_B OUTN VDDD VSS sg13g2_buf_1

* conversion control, Verilator model of rtl/sar_logic.sv
abridge_in [CLK_B RST_N_B PD_B COMP_B] [clk_d rst_n_d pd_d comp_d] logic_in
acontrol [comp_d pd_d rst_n_d clk_d]
+ [done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  pol8_d pol7_d pol6_d pol5_d pol4_d pol3_d pol2_d pol1_d pol0_d
+  con8_d con7_d con6_d con5_d con4_d con3_d con2_d con1_d con0_d
+  clkc_d pre_d track_d] sar_logic_model
abridge_out
+ [track_d pre_d clkc_d con0_d con1_d con2_d con3_d con4_d con5_d con6_d con7_d con8_d
+  pol0_d pol1_d pol2_d pol3_d pol4_d pol5_d pol6_d pol7_d pol8_d
+  code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d done_d]
+ [TRACK_L PRE_L CLKC_L CON0_L CON1_L CON2_L CON3_L CON4_L CON5_L CON6_L CON7_L CON8_L
+  POL0_L POL1_L POL2_L POL3_L POL4_L POL5_L POL6_L POL7_L POL8_L
+  CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DONE] logic_out

* logic output cells into the analog blocks
* CODE and DONE leave the macro as logic outputs and need no analog cell.
xotrack TRACK TRACK_L VDDD VSS sg13g2_buf_2
xopre PRE PRE_L VDDD VSS sg13g2_buf_2
xoclkc CLKC CLKC_L VDDD VSS sg13g2_buf_2
xocon0 CON0 CON0_L VDDD VSS sg13g2_buf_1
xocon1 CON1 CON1_L VDDD VSS sg13g2_buf_1
xocon2 CON2 CON2_L VDDD VSS sg13g2_buf_1
xocon3 CON3 CON3_L VDDD VSS sg13g2_buf_1
xocon4 CON4 CON4_L VDDD VSS sg13g2_buf_1
xocon5 CON5 CON5_L VDDD VSS sg13g2_buf_1
xocon6 CON6 CON6_L VDDD VSS sg13g2_buf_1
xocon7 CON7 CON7_L VDDD VSS sg13g2_buf_1
xocon8 CON8 CON8_L VDDD VSS sg13g2_buf_1
xopol0 POL0 POL0_L VDDD VSS sg13g2_buf_1
xopol1 POL1 POL1_L VDDD VSS sg13g2_buf_1
xopol2 POL2 POL2_L VDDD VSS sg13g2_buf_1
xopol3 POL3 POL3_L VDDD VSS sg13g2_buf_1
xopol4 POL4 POL4_L VDDD VSS sg13g2_buf_1
xopol5 POL5 POL5_L VDDD VSS sg13g2_buf_1
xopol6 POL6 POL6_L VDDD VSS sg13g2_buf_1
xopol7 POL7 POL7_L VDDD VSS sg13g2_buf_1
xopol8 POL8 POL8_L VDDD VSS sg13g2_buf_1
.ends sar_adc

* Bridge delays stand for the logic's own clock-to-output and input
* thresholds; the kit cells around them carry the real edges.
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=80p t_fall=80p
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=250p

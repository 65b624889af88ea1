* ============================================================================
* xo_search_cosim.spice    search logic co-simulated through d_cosim
* ============================================================================

* The library path is relative to the project root, so a deck that runs in
* another folder changes to $ROOT in its .control before the analysis.

.subckt xo_search_cosim VDD VSS CLK RESET_N WAIT0 WAIT1 AMP_OK MANUAL
+ MCODE0 MCODE1 MCODE2 MCODE3 CODE0 CODE1 CODE2 CODE3 DET_EN SETTLED
+ supply={vdd}

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xclock        CLK     VSS VSS VDD VDD clock_in        sky130_fd_sc_hd__buf_1
xreset        RESET_N VSS VSS VDD VDD reset_in        sky130_fd_sc_hd__buf_1
xwait1        WAIT1   VSS VSS VDD VDD wait1_in        sky130_fd_sc_hd__buf_1
xwait0        WAIT0   VSS VSS VDD VDD wait0_in        sky130_fd_sc_hd__buf_1
xamplitude    AMP_OK  VSS VSS VDD VDD amplitude_in    sky130_fd_sc_hd__buf_1
xmanual       MANUAL  VSS VSS VDD VDD manual_in       sky130_fd_sc_hd__buf_1
xmanual3      MCODE3  VSS VSS VDD VDD manual3_in      sky130_fd_sc_hd__buf_1
xmanual2      MCODE2  VSS VSS VDD VDD manual2_in      sky130_fd_sc_hd__buf_1
xmanual1      MCODE1  VSS VSS VDD VDD manual1_in      sky130_fd_sc_hd__buf_1
xmanual0      MCODE0  VSS VSS VDD VDD manual0_in      sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------

* Bit order of the d_cosim vectors is the wrapper's, most significant first.
ainputs
+ [%vd(clock_in VSS) %vd(reset_in VSS) %vd(wait1_in VSS) %vd(wait0_in VSS)
+  %vd(amplitude_in VSS) %vd(manual_in VSS) %vd(manual3_in VSS)
+  %vd(manual2_in VSS) %vd(manual1_in VSS) %vd(manual0_in VSS)]
+ [clock_d reset_d wait1_d wait0_d amplitude_d manual_d
+  manual3_d manual2_d manual1_d manual0_d]
+ input_bridge

alogic
+ [clock_d reset_d wait1_d wait0_d amplitude_d manual_d
+  manual3_d manual2_d manual1_d manual0_d]
+ [code3_d code2_d code1_d code0_d enable_d settled_d]
+ search_logic

aoutputs
+ [code3_d code2_d code1_d code0_d enable_d settled_d]
+ [%vd(code3_out VSS) %vd(code2_out VSS) %vd(code1_out VSS)
+  %vd(code0_out VSS) %vd(enable_out VSS) %vd(settled_out VSS)]
+ output_bridge

* Bridge levels follow the supply parameter, which defaults to the corner's
* vdd. The kit buffers on both sides restore the rails, so supply ripple need
* not reach the bridges.
.model input_bridge  adc_bridge in_low={0.4*supply} in_high={0.6*supply}
.model output_bridge dac_bridge out_low=0 out_high={supply}
.model search_logic  d_cosim    simulation="build/verilator/xo_search_cosim.so"

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xcode3        code3_out   VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_1
xcode2        code2_out   VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_1
xcode1        code1_out   VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_1
xcode0        code0_out   VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_1
xenable       enable_out  VSS VSS VDD VDD DET_EN  sky130_fd_sc_hd__buf_1
xsettled      settled_out VSS VSS VDD VDD SETTLED sky130_fd_sc_hd__buf_1

.ends xo_search_cosim

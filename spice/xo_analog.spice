* ============================================================================
* xo_analog.spice          analog top of the 32 kHz oscillator
* ============================================================================

.subckt xo_analog VDD VSS EN CODE0 CODE1 CODE2 CODE3 DET_EN XI XO AMP_OK CLK AWAKE RESET_N
xbias VDD VSS EN PBIAS NBIAS DBIAS AWAKE                             xo_bias
xcore VDD VSS PBIAS NBIAS EN CODE0 CODE1 CODE2 CODE3 XI XO          xo_core
xdet  VDD VSS XI DET_EN DBIAS AMP_OK                                 xo_detector
xsq   VDD VSS XI XO EN CLK                                           xo_squarer

* The search is held in reset while EN or AWAKE is low.
xrst  EN AWAKE VSS VSS VDD VDD RESET_N                               sky130_fd_sc_hd__and2_1

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
cwp   PBIAS  VSS 10f
cwn   NBIAS  VSS 10f
cwd   DBIAS  VSS 10f
cwc   CLK    VSS 5f
.ends xo_analog

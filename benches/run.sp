* run: whole circuit with the search co-simulated, shortest wait
* ============================================================================
* run.sp                   start-up search on transistors
* ============================================================================
* Start: the crystal's motional current at its peak for the amplitude that
* code 15 holds, every capacitor uncharged, the circuit at its DC operating
* point with EN high. EN is pulsed low for 5 us so that the search starts from
* its asynchronous reset, as after a re-enable while the crystal rings. The
* wait is 32 cycles, the first reading comes 4.8 ms after the detector's
* enable, and the floor is held after three high readings, so SETTLED rises
* at 18.62 ms at ss (signoff sim of this deck at 50 ns steps). The stop at
* 19.9 ms keeps a clock window of 39 periods after it, about the 38 that the
* 17 ms stop gave before the blank was lengthened. Steps of at most 50 ns.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_dac.spice
.include ../build/netlist/xo_pierce.spice
.include ../build/netlist/xo_loadcap.spice
.include ../build/netlist/xo_detector.spice
.include ../build/netlist/xo_squarer.spice
.include ../spice/xo_core.spice
.include ../spice/xo_analog.spice
.include ../spice/xo_search_cosim.spice
.include crystal.spice

.param vdd=1.8
.param amplitude=0.45
.options reltol=1e-4 trtol=1

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {vdd}
rsup  vdd_s  vdd   2
ven   en_s   0     pwl(0 {vdd} 5u {vdd} 5.02u 0 10u 0 10.02u {vdd})
ren   en_s   en    10k

* ----------------------------------------------------------------------------
* Circuit, crystal and search
* ----------------------------------------------------------------------------
xdut  vdd 0 en code0 code1 code2 code3 det_en xi xo amp_ok clk awake reset_n xo_analog
xxtal xi xo 0 crystal ag={amplitude}
xlogic vdd 0 clk reset_n 0 0 amp_ok 0 0 0 0 0
+ code0 code1 code2 code3 det_en settled xo_search_cosim
xset  settled 0 0 vdd vdd settled_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* d_cosim opens its library by a path relative to the project root
shell ln -sfn $ROOT/build build
set wr_singlescale
save clk xi xo code0 code1 code2 code3 settled det_en amp_ok
tran 50n 19.9m 0 50n
wrdata run.data clk code0 code1 code2 code3 settled det_en amp_ok xi xo
.endc
.end

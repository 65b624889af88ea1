* run: whole circuit with the search co-simulated, shortest wait
* ============================================================================
* run.sp                   start-up search on transistors
* ============================================================================
* Start: the crystal's motional current at its peak for the amplitude that
* code 15 holds, every capacitor uncharged, the circuit at its DC operating
* point with EN high. EN is pulsed low for 5 us at 40 us, after AWAKE has
* risen, so that the search starts from its asynchronous reset, as after a
* re-enable while the crystal rings. A pulse while AWAKE is still low gives
* reset_n no falling edge in the co-simulation. The wait is 32 cycles, the
* first reading comes 4.8 ms after the detector's enable, and the floor is
* held after three high readings, so SETTLED rises at 18.65 ms at every
* corner. The stop at 19.9 ms keeps a clock window of 36 to 37 periods after
* it, near the 38 that the 17 ms stop gave before the blank was lengthened.
* The table below predates the later EN pulse, which moved SETTLED by 30 us.
*
* The frequency figure has the trapezoidal integrator's warp, about
* -(w h)^2/12, taken out. A reference crystal on ideal capacitors rings in
* the same transient with the same time steps, and its frequency is read by
* the same crossing method over the same window after SETTLED. Its exact
* ring frequency from the model's values is 32767.9974 Hz, 0.08 ppm below
* 32768 Hz, and its offset from that is the warp. The deck prints the raw
* figure (freq_raw_ppm), the warp (freq_warp_ppm) and the raw figure less
* the warp (freq_error_ppm).
*
* Steps are at most 200 ns, and reltol is 1e-3 until SETTLED rises and 1e-4
* from there on, since the clock edges of the window need the tighter
* tolerance and the search does not. The crystal's amplitude moves by about
* 20 mV in the search, so its decisions test the logic's mechanics. The
* table below compares this deck with the one before, which took 50 ns steps
* at reltol 1e-4 throughout, from one signoff sim of each at ss on one host.
*
*   figure at ss                 before      this deck
*   code walk                    15 to 3     15 to 3
*   settled_ms                   18.618      18.620
*   freq_raw_ppm                 -42.02      -146.04
*   freq_warp_ppm                -8.61       -117.03
*   freq_error_ppm               -33.40      -29.01
*   CPU time, user and system    686 s       265 s
*
* The corrected figure moves by 4.4 ppm, under a tenth of its 66.6 ppm
* margin, where the raw one moves by 104 ppm. With 200 ns steps at reltol
* 1e-4 throughout it read -30.49 ppm (the generated deck rerun). The window
* follows the last code change and the detector's switch-off, and over
* 10-period stretches of it the corrected figure spreads from -29 ppm to
* -37 ppm at 50 ns steps, so a few ppm between step settings is the
* window's own spread.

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
.options trtol=1

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {vdd}
rsup  vdd_s  vdd   2
ven   en_s   0     pwl(0 {vdd} 40u {vdd} 40.02u 0 45u 0 45.02u {vdd})
ren   en_s   en    10k

* ----------------------------------------------------------------------------
* Circuit, crystal and search
* ----------------------------------------------------------------------------
xdut  vdd 0 en code0 code1 code2 code3 det_en xi xo amp_ok clk awake reset_n xo_analog
xxtal xi xo 0 crystal ag={amplitude}
xlogic vdd 0 clk reset_n 0 0 amp_ok 0 0 0 0 0
+ code0 code1 code2 code3 det_en settled xo_search_cosim
xset  settled 0 0 vdd vdd settled_b sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Reference crystal on ideal load capacitors, beside the circuit
* ----------------------------------------------------------------------------
* A measurement reference, not part of the IP. Each 6 pF leg and the model's
* 1 pF pad load it with C0 + CL = 4.7 pF, the load for which the motional
* arm was derived. The 1 GOhm resistors give its pins an operating point,
* without which the circuit's own operating point moved.
xref  ref_i ref_o 0 crystal ag={amplitude}
cref1 ref_i 0     6p
cref2 ref_o 0     6p
rref1 ref_i 0     1g
rref2 ref_o 0     1g

* ngspice applies an option changed at a stop when the netlist's own .tran
* resumes, and ignores it under a tran command, so the analysis stays here.
.tran 200n 19.9m 0 200n

.control
set num_threads=1

* d_cosim opens its library by a path relative to the project root
shell ln -sfn $ROOT/build build
set wr_singlescale
save clk xi xo code0 code1 code2 code3 settled det_en amp_ok ref_i ref_o

* search at reltol 1e-3, clock window at 1e-4
option reltol=1e-3
stop when v(settled) > 0.8
run
option reltol=1e-4
delete all
resume
wrdata run.data clk code0 code1 code2 code3 settled det_en amp_ok xi xo ref_i ref_o
.endc
.end

* ripple: whole circuit with 30 mV of 1 MHz square ripple on its supply
* ============================================================================
* ripple.sp                period deviation under supply ripple
* ============================================================================
* Start: the crystal's motional current at its peak for a gate amplitude of
* 270 mV, every capacitor uncharged, the circuit at its DC operating point
* with EN high. The pin means fall with the swing through Rfb, which takes
* 4.5 ms at ss from the operating point, so the bench runs twice. A first
* run of 2.5 ms with 400 ns steps and no ripple finds the large-signal means
* of XI, XO and VG, the gate of the feedback resistor, and the second run
* starts from them (.ic) with 200 ns steps. Its window opens at 0.5 ms and
* holds 40 periods. The ripple is a 30 mV peak-to-peak square about {vdd}
* at 1 MHz with 2 ns edges, behind the 2 Ohm source resistance, from 0.4 ms
* of the second run. The frequency and duty printed here carry the residual
* transient and are judged by the clock bench.
*
* The frequency printed here has the trapezoidal integrator's warp taken out
* as in the clock bench. A reference crystal on ideal capacitors rings in the
* same transient, its frequency is read by the same crossing method over the
* same window, and its offset from its exact ring frequency of 32767.9974 Hz
* is the warp. The deck prints the raw figure (freq_raw_ppm), the warp
* (freq_warp_ppm) and the raw figure less the warp (freq_error_ppm).
*
* Two cuts took 44 % of the bench's CPU time off. The first took the second
* run from 50 ns steps to 200 ns. The second starts VG at its mean as well,
* opens the window at 0.5 ms instead of 1.5 ms, and starts the ripple 0.1 ms
* before the window instead of 0.5 ms. With the ripple from 0.3 ms the period
* deviation read 18.65 ns at ff for windows from 0.4 ms to 1.0 ms and
* 18.77 ns for windows from 1.2 ms and 1.45 ms (the generated deck rerun to
* 2.7 ms). Each corner of a ripple edge costs ngspice about a dozen steps
* whatever the step limit, so the 1.3 ms of ripple sets most of what
* remains. The table below gives the figures at ff, where both rows are
* tightest, and the CPU time (user and system), from one signoff sim before
* the cuts and after each, on one host.
*
*   figure at ff                          before    steps     window
*   period deviation (ns)                 17.792    18.159    18.411
*   period deviation at 200 mV (ns)       12.079    12.048    12.097
*   CPU, ff and ff at 200 mV (s)          344.0     286.4     194.3
*
* Neither row moves by a tenth of its margin to its 100 ns limit.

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
.include crystal.spice

.param vdd=1.8
.param code=4
.param amplitude=0.27
.param ripple_start=0.4m
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}
.options reltol=1e-4 trtol=1

* ----------------------------------------------------------------------------
* Rippled supply, enable and code pins through kit buffers
* ----------------------------------------------------------------------------
vsup  vdd_s  0     pulse({vdd-0.015} {vdd+0.015} {ripple_start} 2n 2n 498n 1u)
rsup  vdd_s  vdd   2
ven   en_s   0     {vdd}
ren   en_s   en    10k
vdet  det_s  0     0
rdet  det_s  det_a 10k
vc0   c0_s   0     {vdd*bit0}
vc1   c1_s   0     {vdd*bit1}
vc2   c2_s   0     {vdd*bit2}
vc3   c3_s   0     {vdd*bit3}
rc0   c0_s   c0_a  10k
rc1   c1_s   c1_a  10k
rc2   c2_s   c2_a  10k
rc3   c3_s   c3_a  10k
xb0   c0_a  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_1
xb1   c1_a  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_1
xb2   c2_a  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_1
xb3   c3_a  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_1
xbd   det_a 0 0 vdd vdd det    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Circuit, crystal and the logic's input buffers as loads
* ----------------------------------------------------------------------------
xdut  vdd 0 en code0 code1 code2 code3 det xi xo amp_ok clk awake reset_n xo_analog
xxtal xi xo 0 crystal ag={amplitude}
xclk  clk    0 0 vdd vdd clk_b   sky130_fd_sc_hd__buf_1
xamp  amp_ok 0 0 vdd vdd amp_b   sky130_fd_sc_hd__buf_1
xawk  awake  0 0 vdd vdd awake_b sky130_fd_sc_hd__buf_1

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

* ----------------------------------------------------------------------------
* Start of the second run at the large-signal means of the pins and of VG
* ----------------------------------------------------------------------------
* The first run also starts from these values, which lie near the means at
* every corner, so that its means settle within 1 mV of their final values
* by 2.5 ms. VG is the gate of the feedback resistor, whose mean is the
* slowest to settle.
.param xi_start=0.25
.param xo_start=0.23
.param vg_start=0.43
.ic v(xi)={xi_start} v(xo)={xo_start} v(xdut.xcore.xcore.vg)={vg_start}

.control
set num_threads=1

* first run: means only, so coarse steps and tolerance serve
alterparam ripple_start=1
reset
save xi xo xdut.xcore.xcore.vg
option reltol=1e-3
tran 400n 2.5m 0 400n
meas tran xi_mean avg v(xi) from=2.256m to=2.5m
meas tran xo_mean avg v(xo) from=2.256m to=2.5m
meas tran vg_mean avg v(xdut.xcore.xcore.vg) from=2.256m to=2.5m

* second run from those means
alterparam xi_start=$&xi_mean
alterparam xo_start=$&xo_mean
alterparam vg_start=$&vg_mean
alterparam ripple_start=0.4m
reset
destroy all
save clk_b xi xo ref_i ref_o
option reltol=1e-4
tran 200n 1.7m 0 200n
set wr_singlescale
wrdata ripple.data clk_b xi xo ref_i ref_o
.endc
.end

* clock: whole circuit with the code as a pin, frequency and duty cycle
* ============================================================================
* clock.sp                 clock frequency and duty, code as a pin
* ============================================================================
* Start: the crystal's motional current at its peak for a gate amplitude of
* 270 mV, every capacitor uncharged, the circuit at its DC operating point
* with EN high. The pin means fall with the swing through Rfb, which takes
* 4.5 ms at ss from the operating point, so the bench runs twice. A first
* run of 2.5 ms with 400 ns steps finds the large-signal pin means, and the
* second run starts from them (.ic on XI and XO) with 50 ns steps. Its window
* opens at 2 ms, when the residual pin transient has settled, and holds 40
* periods, which the second run writes alone. Mismatch samples, and runs
* with duty_only set, judge the duty cycle alone, so their second run takes
* 100 ns steps, the longest the transistor benches use, and its window of 16
* periods opens at 1.2 ms. Their frequency figure carries the residual pin
* transient. Their duty cycle reads within 0.08 points of the 50 ns figure
* (samples 1 and 2 at tt). The 16-period window from 1.2 ms reads within
* 0.09 points of a 40-period one from 1.5 ms (samples 1 and 3 at tt), which
* in turn reads within 0.03 points of one from 2 ms, and it takes 30 % off
* each sample's run.
* Mismatch samples, which run at tt alone, skip the first run and start
* from the pin means that it finds at tt (0.2217 V and 0.1999 V). A sample's
* own means lie within 3 mV of those, and samples 1 to 3 read their duty
* cycle within 0.01 points of the two-run figure with a quarter less time.
* A change of the core that moves the typical means must update them.
*
* The frequency figure has the trapezoidal integrator's warp, about
* -(w h)^2/12, taken out. A reference crystal on ideal capacitors rings in
* the same transient with the same time steps, and its frequency is read by
* the same crossing method over the same window. Its exact ring frequency
* from the model's values is 32767.9974 Hz, 0.08 ppm below 32768 Hz, and its
* offset from that is the warp. The deck prints the raw figure
* (freq_raw_ppm), the warp (freq_warp_ppm) and the raw figure less the warp
* (freq_error_ppm). At tt, 50 ns steps read -22.11, -8.41 and -13.70 ppm,
* and 100 ns steps -46.47, -32.68 and -13.79 ppm (signoff sim of this deck,
* and its generated deck rerun with 100 ns steps).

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
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}
.options reltol=1e-4 trtol=1

* ----------------------------------------------------------------------------
* Supply, enable and code pins through kit buffers
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {vdd}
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
* Start of the second run at the large-signal pin means
* ----------------------------------------------------------------------------
* The first run also starts from these values, which lie near the means at
* every corner, so that its means settle within 1 mV of their final values
* by 2.5 ms.
.param xi_start=0.25
.param xo_start=0.23
.ic v(xi)={xi_start} v(xo)={xo_start}

* ----------------------------------------------------------------------------
* Mismatch switch and duty-only runs for the control section
* ----------------------------------------------------------------------------
vmismatch mm    0     {MC_MM_SWITCH}
rmismatch mm    0     1meg
.param duty_only = 0
vduty     duty  0     {duty_only}
rduty     duty  0     1meg

.control
set num_threads=1

* first run: pin means only, so coarse steps and tolerance serve
let sample = @vmismatch[dc]
if sample lt 0.5
  save xi xo
  option reltol=1e-3
  tran 400n 2.5m 0 400n
  meas tran xi_mean avg v(xi) from=2.256m to=2.5m
  meas tran xo_mean avg v(xo) from=2.256m to=2.5m
  alterparam xi_start=$&xi_mean
  alterparam xo_start=$&xo_mean
else
  alterparam xi_start=0.2217
  alterparam xo_start=0.1999
end

* second run from those means
reset
destroy all
save clk_b xi xo ref_i ref_o
option reltol=1e-4
let coarse = @vmismatch[dc] + @vduty[dc]
set step = 50n
set from = 2m
set until = 3.2m
if coarse gt 0.5
  set step = 100n
  set from = 1.2m
  set until = 1.72m
end
tran $step $until $from $step
set wr_singlescale
wrdata clock.data clk_b xi xo ref_i ref_o
.endc
.end

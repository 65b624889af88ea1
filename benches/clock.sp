* clock: whole circuit with the code as a pin, frequency and duty cycle
* ============================================================================
* clock.sp                 clock frequency and duty, code as a pin
* ============================================================================
* Start: the crystal's motional current at its peak for a gate amplitude of
* 270 mV, every capacitor uncharged, the circuit at its DC operating point
* with EN high. The pin means fall with the swing through Rfb, which takes
* 4.5 ms at ss from the operating point, so the bench runs twice. A first
* run of 2.5 ms with 400 ns steps finds the large-signal means of XI, XO and
* VG, the gate of the feedback resistor, and the second run starts from them
* (.ic) with 200 ns steps. Its window opens at 0.8 ms and holds 40 periods,
* which the second run writes alone. Mismatch samples, and runs with
* duty_only set, judge the duty cycle alone, so their window holds 16
* periods and opens at 0.5 ms. Mismatch samples, which run at tt alone, skip
* the first run and start from the means that it finds at tt (0.2219 V,
* 0.1997 V and 0.4291 V). A change of the core that moves the typical means
* must update them.
*
* The frequency figure has the trapezoidal integrator's warp, about
* -(w h)^2/12, taken out. A reference crystal on ideal capacitors rings in
* the same transient with the same time steps, and its frequency is read by
* the same crossing method over the same window. Its exact ring frequency
* from the model's values is 32767.9974 Hz, 0.08 ppm below 32768 Hz, and its
* offset from that is the warp. The deck prints the raw figure
* (freq_raw_ppm), the warp (freq_warp_ppm) and the raw figure less the warp
* (freq_error_ppm). With the windows from 2 ms, these read -22.11, -8.41 and
* -13.70 ppm at tt with 50 ns steps, -46.47, -32.68 and -13.79 ppm with
* 100 ns steps, and -137.63, -124.37 and -13.26 ppm with 200 ns steps
* (signoff sim at 50 ns and 200 ns, and the generated deck rerun at 100 ns).
*
* Two cuts took about half of the bench's CPU time off. The first took the
* second run from 50 ns steps, and 100 ns in duty-only runs, to 200 ns,
* which the warp correction allows. The second starts VG at its mean as
* well, since its settling set the windows from 2 ms and 1.2 ms, and opens
* them at 0.8 ms and 0.5 ms. The table below gives each row's figure at its
* tightest corner and the CPU time (user and system), from one signoff sim
* before the cuts and after each, on one host. Sample 27 ran from its
* generated deck.
*
*   figure                            before    steps     windows
*   duty, ff (%)                      53.222    53.214    53.205
*   duty, sample 27 at tt (%)         54.557    54.607    54.595
*   duty at 200 mV, tt (%)            53.344    53.369    53.349
*   mean offset, ff (mV)              27.18     27.15     26.94
*   frequency error, tt (ppm)         -13.70    -13.26    -11.40
*   CPU, tt and tt at 200 mV (s)      173.6     124.7     91.5
*   CPU, ff and ff at 200 mV (s)      173.8     128.7     96.8
*   CPU, sample 27 (s)                38.6      33.2      20.6
*
* No figure moves by a tenth of its margin to its limit. The mean offset is
* read over whole periods of the window, and the same run before the cuts
* gave 23.49 mV at ff while a part period was counted in.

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

* first run: means only, so coarse steps and tolerance serve
let sample = @vmismatch[dc]
if sample lt 0.5
  save xi xo xdut.xcore.xcore.vg
  option reltol=1e-3
  tran 400n 2.5m 0 400n
  meas tran xi_mean avg v(xi) from=2.256m to=2.5m
  meas tran xo_mean avg v(xo) from=2.256m to=2.5m
  meas tran vg_mean avg v(xdut.xcore.xcore.vg) from=2.256m to=2.5m
  alterparam xi_start=$&xi_mean
  alterparam xo_start=$&xo_mean
  alterparam vg_start=$&vg_mean
else
  alterparam xi_start=0.2219
  alterparam xo_start=0.1997
  alterparam vg_start=0.4291
end

* second run from those means
reset
destroy all
save clk_b xi xo ref_i ref_o
option reltol=1e-4
let coarse = @vmismatch[dc] + @vduty[dc]
set from = 0.8m
set until = 2.0m
if coarse gt 0.5
  set from = 0.5m
  set until = 1.02m
end
tran 200n $until $from 200n
set wr_singlescale
wrdata clock.data clk_b xi xo ref_i ref_o
.endc
.end

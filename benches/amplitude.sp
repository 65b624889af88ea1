* amplitude: core driven at gate amplitudes of 100 mV to 500 mV at one code
* ============================================================================
* amplitude.sp             large-signal negative resistance and pin DC
* ============================================================================
* Design bench for the review finding on the amplitude each code holds. The
* motional arm is replaced by a cosine current at 32.768 kHz of the size that
* gives the asked gate amplitude with the design's C1 and C2. The crystal's
* shunt and the board strays stay. Start: the circuit at its DC operating
* point; the pin DC settles through Rfb, so the last 1 ms of 6 ms is written.
* Steps of at most 100 ns.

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

.param vdd=1.8
.param supply={vdd}
.param amplitude=0.27
.param drive={amplitude * 1.572617e-06}
.param code=15
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {supply}
rsup  vdd_s  vdd   2
ven   en_s   0     {supply}
ren   en_s   en    10k
vdet  det_s  0     0
rdet  det_s  det   10k

* code pins from the bench through the kit buffers that the logic drives with
vc0   c0_s   0     {supply*bit0}
vc1   c1_s   0     {supply*bit1}
vc2   c2_s   0     {supply*bit2}
vc3   c3_s   0     {supply*bit3}
rc0   c0_s   c0_a  10k
rc1   c1_s   c1_a  10k
rc2   c2_s   c2_a  10k
rc3   c3_s   c3_a  10k
xb0   c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1   c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2   c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3   c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1

xdut  vdd 0 en code0 code1 code2 code3 det xi xo amp_ok clk awake reset_n xo_analog
xclk  clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1
xamp  amp_ok 0 0 vdd vdd amp_b sky130_fd_sc_hd__buf_1
xawk  awake 0 0 vdd vdd awake_b sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Motional current, crystal shunt and board strays
* ----------------------------------------------------------------------------
* The drive starts at its peak just after the operating point, so its
* integral on the pin capacitors has no DC part to drain through Rfb.
bmot  xo  xi  i = {drive} * cos(6.283185307 * 32768 * time) * u(time - 1n)
c0    xi  xo  1p
cpins xi  xo  0.2p
cpadi xi  0   1p
cpado xo  0   1p

.control
set num_threads=1
set wr_singlescale
save xi xo
foreach a 0.1 0.2 0.3 0.4 0.5
  alterparam amplitude=$a
  reset
  tran 100n 6m 5m 100n
  wrdata amplitude_$a xi xo
end
.endc
.end

detector: amplitude threshold of xo_detector against a ramped XI swing
* ============================================================================
* detector.sp              detector threshold and output at both ends
* ============================================================================
* Start: the circuit at its DC operating point with DET_EN low, XI resting
* at {xi_dc}. DET_EN rises at 50 us with 2 ns edges, and the detector has
* settled 0.5 ms later. XI holds still until 2 ms, then its swing grows
* linearly from 0 to 500 mV peak over 8 ms and holds there for 0.5 ms. The
* ramp moves 1.9 mV per crystal cycle, which the valley follower tracks
* within one valley, and the mean of XI stays at {xi_dc}, so the mean
* reference is at rest. Steps of at most 1 us.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_detector.spice

.param vdd        = 1.8
.param xi_dc      = 0.2
.param ramp_start = 2m
.param ramp_time  = 8m
.param full_swing = 0.5

* ----------------------------------------------------------------------------
* Supply, enables and the logic's detector enable through a kit buffer
* ----------------------------------------------------------------------------
vsup  vdd_s  0      {vdd}
rsup  vdd_s  vdd    2
ven   en_s   0      {vdd}
ren   en_s   en     10k
vdet  det_s  0      pulse(0 {vdd} 50u 2n 2n 1 2)
rdet  det_s  det_a  10k
xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* XI drive: a 32.768 kHz swing ramped about the pin's DC level
* ----------------------------------------------------------------------------
benv  swing  0      v = {full_swing} * min(max((time - {ramp_start}) / {ramp_time}, 0), 1)
bxi   xi_s   0      v = {xi_dc} + v(swing) * sin(2 * pi * 32768 * time)
rxi   xi_s   xi     10k
cpad  xi     0      1p

* ----------------------------------------------------------------------------
* Reference, detector and the logic's input buffer as load
* ----------------------------------------------------------------------------
xref  vdd 0 en pbias nbias dbias awake xo_bias
xdut  vdd 0 xi det_en dbias amp_ok xo_detector
xamp  amp_ok 0 0 vdd vdd amp_b sky130_fd_sc_hd__buf_1
cpb   pbias  vdd  500f
cnb   nbias  0    50f

.control
set num_threads=1
save amp_b swing vdd
tran 1u 10.5m 0 1u
meas tran supply    find v(vdd) at=2m
let half = supply / 2
meas tran ok_zero   find v(amp_b) at=2m
meas tran ok_full   find v(amp_b) at=10.5m
meas tran trip      when v(amp_b)=half rise=1 from=2m
meas tran swing_mv  find v(swing) at=trip
let ok_at_zero   = ok_zero gt half
let ok_at_500mv  = ok_full gt half
let threshold_mv = 1e3 * swing_mv
echo "ok_at_zero = $&ok_at_zero"
echo "ok_at_500mv = $&ok_at_500mv"
echo "threshold_mv = $&threshold_mv"
.endc
.end

xo_detector: amplitude threshold of the drawn detector alone
* ============================================================================
* xo_detector.sp           detector threshold against a ramped swing
* ============================================================================
* The threshold ramp of the detector bench, with the same reference, input
* buffer and load, and without the mean, hold, enable and aggressor runs.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_detector.spice

.param vdd        = 1.8
.param xi_dc      = 0.2
.param ramp_start = 5m
.param ramp_time  = 8m
.param ramp_hold  = 0.5m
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
* XI drive: a 32.768 kHz swing ramped up to 500 mV and back down
* ----------------------------------------------------------------------------
* The comparator lags a ramp one way on the rise and the other on the fall,
* so the threshold is the mean of the two crossings.
.param ramp_top   = {ramp_start + ramp_time}
.param ramp_end   = {ramp_top + ramp_hold + ramp_time}
benv  swing  0      v = {full_swing} * min(max((time - {ramp_start}) / {ramp_time}, 0),
+                                          min(max(({ramp_end} - time) / {ramp_time}, 0), 1))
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

* ----------------------------------------------------------------------------
* Threshold against the ramped swing
* ----------------------------------------------------------------------------
save amp_b swing vdd
tran 1u 21.5m 0 1u
meas tran supply     find v(vdd) at=4.9m
let half = supply / 2
meas tran trip_up    when v(amp_b)=half rise=1 from=5m
meas tran swing_up   find v(swing) at=trip_up
meas tran trip_down  when v(amp_b)=half fall=1 from=13.5m
meas tran swing_down find v(swing) at=trip_down
let threshold_mv      = 500 * (swing_up + swing_down)
let threshold_up_mv   = 1e3 * swing_up
let threshold_down_mv = 1e3 * swing_down
echo "threshold_mv = $&threshold_mv"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
.endc
.end

detector: amplitude threshold, mean reference and output hold of xo_detector
* ============================================================================
* detector.sp              detector threshold, mean reference and hold
* ============================================================================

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
.param low_swing  = 0.2
.param mean_step  = 0.05
.param raise_at   = 5m
.param step_at    = 11m

* part of the run: 0 threshold ramp, 1 mean reference, 2 steady swing
.param part       = 0
.param level      = 0.3
.param en_low     = 0
.param ramp_peak  = {part == 0 ? full_swing : 0}
.param mean_high  = {part == 1 ? full_swing : 0}
.param mean_low   = {part == 1 ? low_swing : 0}
.param steady     = {part == 2 ? level : 0}
.param step_size  = {part == 1 ? mean_step : 0}

* part 3: a slow ramp across the threshold, for the aggressor's shift
.param fine_low   = 0.29
.param fine_high  = 0.31
.param fine_start = 3m
.param fine_time  = 10m
.param fine_base  = {part == 3 ? fine_low : 0}
.param fine_peak  = {part == 3 ? fine_high - fine_low : 0}

* Parasitic budgets of the drawn cell. The CLK aggressor couples at its
* budgets in every run and switches only in the aggressor runs.
.param aggressor  = 0
.param clk_pb     = 0.2f
.param clk_dbias  = 1f
.param extra_ta   = 0
.param xi_pb      = 0
.param ta_pb      = 0
.param xi_xm      = 0

* ----------------------------------------------------------------------------
* Supply, enables and the logic's detector enable through a kit buffer
* ----------------------------------------------------------------------------
vsup  vdd_s  0      {vdd}
rsup  vdd_s  vdd    2
ven   en_s   0      {vdd}
ren   en_s   en     10k
vdet  det_s  0      pulse({en_low} {vdd} 50u 2n 2n 1 2)
rdet  det_s  det_a  10k
xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* XI drive: a 32.768 kHz swing about the pin's DC level
* ----------------------------------------------------------------------------
* The threshold run ramps the swing up to 500 mV and back down at the same
* rate. The comparator lags a ramp by 5 mV to 20 mV, one way on the rise and
* the other on the fall, so the threshold is the mean of the two crossings,
* which lies within a few mV of the level that holds AMP_OK in a steady swing.
* The mean run holds 200 mV of swing, raises it to 500 mV at raise_at and
* steps the XI mean by 50 mV at step_at.
.param ramp_top   = {ramp_start + ramp_time}
.param ramp_end   = {ramp_top + ramp_hold + ramp_time}
.param fine_top   = {fine_start + fine_time}
.param fine_end   = {fine_top + ramp_hold + fine_time}
benv  swing  0      v = {ramp_peak} * min(max((time - {ramp_start}) / {ramp_time}, 0),
+                                         min(max(({ramp_end} - time) / {ramp_time}, 0), 1))
+                     + {mean_low} + ({mean_high} - {mean_low}) * (time > {raise_at}) + {steady}
+                     + {fine_base} + {fine_peak} * min(max((time - {fine_start}) / {fine_time}, 0),
+                                         min(max(({fine_end} - time) / {fine_time}, 0), 1))
bmean mean   0      v = {xi_dc} + {step_size} * (time > {step_at})
bxi   xi_s   0      v = v(mean) + v(swing) * sin(2 * pi * 32768 * time)
rxi   xi_s   xi     10k
cpad  xi     0      1p

* ----------------------------------------------------------------------------
* Reference, detector and the logic's input buffer as load
* ----------------------------------------------------------------------------
xref  vdd 0 en pbias nbias dbias awake xo_bias
videt vdd    vdd_d  0
xdut  vdd_d 0 xi det_en dbias amp_ok xo_detector
xamp  amp_ok 0 0 vdd vdd amp_b sky130_fd_sc_hd__buf_1
cpb   pbias  vdd  500f
cnb   nbias  0    50f

* ----------------------------------------------------------------------------
* CLK aggressor in step with the XI crossings, and parasitic couplings
* ----------------------------------------------------------------------------
* CLK rises as XI rises through its mean, as the squarer gives it, with the
* 2 ns edges of the clock buffer.
vclk  clk_s  0      pulse(0 {aggressor * vdd} 0 2n 2n {0.5 / 32768 - 2n} {1 / 32768})
rclk  clk_s  clk    100
cclkp clk    xdut.pb  {clk_pb}
cclkd clk    dbias    {clk_dbias}
cta   xdut.ta  0      {extra_ta}
cxpb  xi     xdut.pb  {xi_pb}
ctpb  xdut.ta  xdut.pb  {ta_pb}
cxxm  xi     xdut.xm  {xi_xm}

.control
set num_threads=1
set wr_singlescale

* ----------------------------------------------------------------------------
* Threshold against a ramped swing, detector current on and off
* ----------------------------------------------------------------------------
* DET_EN rises at 50 us and the readings start at 4.9 ms, just after the
* search's first reading at the shortest wait, so that the ramp meets a
* settled detector.
save amp_b swing vdd videt#branch
tran 1u 21.5m 0 1u
meas tran supply     find v(vdd) at=4.9m
let half = supply / 2
meas tran ok_zero    find v(amp_b) at=4.9m
meas tran ok_full    find v(amp_b) at=13.5m
meas tran trip_up    when v(amp_b)=half rise=1 from=5m
meas tran swing_up   find v(swing) at=trip_up
meas tran trip_down  when v(amp_b)=half fall=1 from=13.5m
meas tran swing_down find v(swing) at=trip_down
meas tran idle       avg i(videt) from=10u to=45u
meas tran idd_zero   avg i(videt) from=4.4m to=4.9m
meas tran idd_full   avg i(videt) from=13m to=13.5m
let swing_at          = (swing_up + swing_down) / 2
let ok_at_zero        = ok_zero gt half
let ok_at_500mv       = ok_full gt half
let ramp_mv           = 1e3 * swing_at
let threshold_up_mv   = 1e3 * swing_up
let threshold_down_mv = 1e3 * swing_down
let current_on_na     = 1e9 * max(idd_zero, idd_full)
let current_off_na    = 1e9 * idle
echo "ok_at_zero = $&ok_at_zero"
echo "ok_at_500mv = $&ok_at_500mv"
echo "threshold_ramp_mv = $&ramp_mv"
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "current_on_na = $&current_on_na"
echo "current_off_na = $&current_off_na"
set ramp = "$&swing_at"
set supply = "$&supply"

* ----------------------------------------------------------------------------
* Threshold from a slow ramp across the first figure
* ----------------------------------------------------------------------------
* The first ramp gains 2 mV of swing per cycle, and the comparator lags it by
* 20 mV to 35 mV on the drawn cell, more on the rise than on the fall, so
* the mean of its crossings lies up to 6 mV above the level that a steady
* swing sees. A second ramp at 2 mV/ms, from 10 mV under that figure to
* 10 mV over it and back, gives the threshold, from the operating point
* with the detector enabled.
let fine_from = $ramp - 0.01
let fine_to = $ramp + 0.01
alterparam part = 3
alterparam en_low = $supply
alterparam fine_low = $&fine_from
alterparam fine_high = $&fine_to
reset
option reltol=1e-4
save amp_b swing
tran 1u 23.5m 0 1u
let half = $supply / 2
meas tran fine_up   when v(amp_b)=half rise=1 from=3m
meas tran swing_fu  find v(swing) at=fine_up
meas tran fine_down when v(amp_b)=half fall=1 from=13.5m
meas tran swing_fd  find v(swing) at=fine_down
let threshold_mv = 500 * (swing_fu + swing_fd)
let threshold_v  = (swing_fu + swing_fd) / 2
echo "threshold_mv = $&threshold_mv"
set threshold = "$&threshold_v"
set quiet = "$&threshold_mv"

* ----------------------------------------------------------------------------
* Mean reference: error at 200 mV, error, ripple and step at 500 mV
* ----------------------------------------------------------------------------
* Every later run starts enabled from its operating point, with the swing at
* its level from the first cycle. Set reltol after each reset, which restores
* the default, since at 1e-3 the mean's balance of nA pulses drifts by mV.
alterparam part = 1
alterparam en_low = $supply
reset
option reltol=1e-4
save xi xdut.xm
tran 1u 16m 0 1u
wrdata detector_mean.data xi xdut.xm

* ----------------------------------------------------------------------------
* AMP_OK over the last 32 cycles at a steady swing either side of the threshold
* ----------------------------------------------------------------------------
alterparam part = 2
let above = $threshold + 0.005
alterparam level = $&above
reset
option reltol=1e-4
save amp_b
tran 1u 5m 0 1u
wrdata detector_above.data amp_b

let below = $threshold - 0.005
alterparam level = $&below
reset
option reltol=1e-4
save amp_b
tran 1u 5m 0 1u
wrdata detector_below.data amp_b

* ----------------------------------------------------------------------------
* AMP_OK after the enable, steady swing 10 mV under and over the threshold
* ----------------------------------------------------------------------------
* Each run starts from the operating point with DET_EN low, as after a long
* time off, and DET_EN rises at 50 us. The search's first reading comes
* 4.8 ms after the enable at the shortest wait, so 8 ms shows where AMP_OK
* comes to rest.
alterparam en_low = 0
let under = $threshold - 0.010
alterparam level = $&under
reset
option reltol=1e-4
save amp_b det_en
tran 1u 8m 0 1u
wrdata detector_enable_below.data amp_b det_en

let over = $threshold + 0.010
alterparam level = $&over
reset
option reltol=1e-4
save amp_b det_en
tran 1u 8m 0 1u
wrdata detector_enable_above.data amp_b det_en

* ----------------------------------------------------------------------------
* CLK aggressor: mean reference, and the slow threshold ramp with it
* ----------------------------------------------------------------------------
alterparam en_low = $supply
alterparam part = 1
alterparam aggressor = 1
reset
option reltol=1e-4
save xi xdut.xm
tran 1u 11m 0 1u
wrdata detector_mean_aggressor.data xi xdut.xm

let fine_from = $ramp - 0.01
let fine_to = $ramp + 0.01
alterparam part = 3
alterparam fine_low = $&fine_from
alterparam fine_high = $&fine_to
alterparam aggressor = 1
reset
option reltol=1e-4
save amp_b swing
tran 1u 23.5m 0 1u
let half = $supply / 2
meas tran fine_up_aggressor   when v(amp_b)=half rise=1 from=3m
meas tran swing_fu_aggressor  find v(swing) at=fine_up_aggressor
meas tran fine_down_aggressor when v(amp_b)=half fall=1 from=13.5m
meas tran swing_fd_aggressor  find v(swing) at=fine_down_aggressor
let noisy_mv = 500 * (swing_fu_aggressor + swing_fd_aggressor)
let shift_mv = noisy_mv - $quiet
echo "threshold_aggressor_mv = $&noisy_mv"
echo "aggressor_threshold_shift_mv = $&shift_mv"
.endc
.end

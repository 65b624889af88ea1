cosim_smoke: xo_search co-simulated through d_cosim, shortest wait
* ============================================================================
* cosim_smoke.sp           search logic descent through d_cosim
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/xo_search_cosim.spice

.param vdd    = 1.8
.param period = {1/32768}
.param edge   = 20n

* ----------------------------------------------------------------------------
* Supply and bench sources
* ----------------------------------------------------------------------------
vsupply    VDD              0 {vdd}
vclock     clock_source     0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vreset     reset_source     0 pwl(0 0 100u 0 {100u+edge} {vdd})
vamplitude amplitude_source 0 {vdd}

rclock     clock_source     CLK     10k
rreset     reset_source     RESET_N 10k
ramplitude amplitude_source AMP_OK  10k

* ----------------------------------------------------------------------------
* Search logic, manual off, 32-cycle wait
* ----------------------------------------------------------------------------
xlogic VDD 0 CLK RESET_N 0 0 AMP_OK 0 0 0 0 0
+ CODE0 CODE1 CODE2 CODE3 DET_EN SETTLED xo_search_cosim

* ----------------------------------------------------------------------------
* Next-stage gate loads
* ----------------------------------------------------------------------------
xload0   CODE0   0 0 VDD VDD load0       sky130_fd_sc_hd__inv_1
xload1   CODE1   0 0 VDD VDD load1       sky130_fd_sc_hd__inv_1
xload2   CODE2   0 0 VDD VDD load2       sky130_fd_sc_hd__inv_1
xload3   CODE3   0 0 VDD VDD load3       sky130_fd_sc_hd__inv_1
xenable  DET_EN  0 0 VDD VDD enable_load sky130_fd_sc_hd__inv_1
xsettled SETTLED 0 0 VDD VDD settle_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* The d_cosim library path is relative to the project root.
cd $ROOT
save VDD CODE0 CODE1 CODE2 CODE3 DET_EN SETTLED
tran 1u 4.3m 0 1u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Each figure starts at -1, which no check accepts, so a measure that finds
* nothing is counted as a failure.
let reset_code       = -1
let enable_cycle     = -1
let first_step_cycle = -1
let interval_cycles  = -1
let steps            = -1
let final_code       = -1
let enable_flag      = -1
let settled_flag     = -1
set code_steps       = -1

meas tran supply find v(VDD) at=10u
let half = supply / 2
set level = $&half

meas tran reset3        find v(CODE3)   at=50u
meas tran reset2        find v(CODE2)   at=50u
meas tran reset1        find v(CODE1)   at=50u
meas tran reset0        find v(CODE0)   at=50u
meas tran enable_time   when v(DET_EN)=$level rise=1
meas tran step1_time    when v(CODE0)=$level  fall=1
meas tran step3_time    when v(CODE0)=$level  fall=2
meas tran final3        find v(CODE3)   at=4.25m
meas tran final2        find v(CODE2)   at=4.25m
meas tran final1        find v(CODE1)   at=4.25m
meas tran final0        find v(CODE0)   at=4.25m
meas tran final_enable  find v(DET_EN)  at=4.25m
meas tran final_settled find v(SETTLED) at=4.25m

let reset_code       = (reset3 gt half)*8 + (reset2 gt half)*4 + (reset1 gt half)*2 + (reset0 gt half)
let final_code       = (final3 gt half)*8 + (final2 gt half)*4 + (final1 gt half)*2 + (final0 gt half)
let enable_cycle     = enable_time * 32768
let first_step_cycle = step1_time * 32768
let interval_cycles  = (step3_time - step1_time) / 2 * 32768
let enable_flag      = final_enable gt half
let settled_flag     = final_settled gt half

* Code steps after 50 us, counted on the 1 us grid of linearize. The bridge
* outputs start at zero and take the reset code a few ns later.
set bench_plot = $curplot
linearize CODE0 CODE1 CODE2 CODE3
let code = (v(CODE3) gt $level)*8 + (v(CODE2) gt $level)*4 + (v(CODE1) gt $level)*2 + (v(CODE0) gt $level)
let last = length(code) - 1
let previous = last - 1
let steps = mean(code[51,$&last] ne code[50,$&previous]) * (last - 50)
set code_steps = $&steps
setplot $bench_plot
let steps = $code_steps

* ----------------------------------------------------------------------------
* Expected descent
* ----------------------------------------------------------------------------

* Reset is released between clock edges 3 and 4, so the detector is enabled
* on edge 5, the blank interval ends on edge 37 and the first step is edge 69.
let failures = (reset_code ne 15) + (final_code ne 12) + (steps ne 3)
let failures = failures + (abs(enable_cycle - 5) gt 0.1) + (abs(first_step_cycle - 69) gt 0.1)
let failures = failures + (abs(interval_cycles - 32) gt 0.1)
let failures = failures + (enable_flag ne 1) + (settled_flag ne 0)

echo "reset_code = $&reset_code"
echo "enable_cycle = $&enable_cycle"
echo "first_step_cycle = $&first_step_cycle"
echo "interval_cycles = $&interval_cycles"
echo "code_steps = $&steps"
echo "final_code = $&final_code"
echo "detector_enable = $&enable_flag"
echo "settled = $&settled_flag"
echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end

* power: supply power of the whole analog circuit at a given code
* ============================================================================
* power.sp                 steady supply power, code as a parameter
* ============================================================================
* Start: the crystal's motional current at its peak for a gate amplitude of
* 270 mV, every capacitor uncharged, the circuit at its DC operating point
* with EN high and the detector off, as after SETTLED. The code is a
* parameter until the model gives the calibrated code, and 3 is the code
* that the typical search run settles at. The figure is printed as
* power_at_code_uw, so the power row, which asks for the calibrated code,
* stays unmeasured. The logic's buffers and the clock load take their own
* supply, so the supply current is the analog circuit's alone. The mean is
* taken over 1 ms from 5 ms, once the pin DC has settled.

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
.param code=3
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
vlog  vdd_l  0     {vdd}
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
xb0   c0_a  0 0 vdd_l vdd_l code0  sky130_fd_sc_hd__buf_1
xb1   c1_a  0 0 vdd_l vdd_l code1  sky130_fd_sc_hd__buf_1
xb2   c2_a  0 0 vdd_l vdd_l code2  sky130_fd_sc_hd__buf_1
xb3   c3_a  0 0 vdd_l vdd_l code3  sky130_fd_sc_hd__buf_1
xbd   det_a 0 0 vdd_l vdd_l det    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Circuit, crystal and the logic's input buffers as loads
* ----------------------------------------------------------------------------
xdut  vdd 0 en code0 code1 code2 code3 det xi xo amp_ok clk awake reset_n xo_analog
xxtal xi xo 0 crystal ag={amplitude}
xclk  clk    0 0 vdd_l vdd_l clk_b   sky130_fd_sc_hd__buf_1
xamp  amp_ok 0 0 vdd_l vdd_l amp_b   sky130_fd_sc_hd__buf_1
xawk  awake  0 0 vdd_l vdd_l awake_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(vsup) vdd_s
tran 100n 6m 0 100n
meas tran supply_current avg i(vsup) from=5m to=6m
meas tran supply_voltage avg v(vdd_s) from=5m to=6m
let power = -supply_current * supply_voltage * 1e6
echo "power_at_code_uw = $&power"
.endc
.end

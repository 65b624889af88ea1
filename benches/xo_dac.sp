* xo_dac: code-15 current of the DAC across the supply
* ============================================================================
* xo_dac.sp                 DAC supply sensitivity at code 15
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_dac.spice

.param vdd=1.8
.param supply={vdd}

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {supply}
rsup  vdd_s  vdd   2
ven   en_s   0     {supply}
ren   en_s   en    10k

* ----------------------------------------------------------------------------
* Code 15 through the kit buffers that the logic drives with
* ----------------------------------------------------------------------------
vc    c_s    0     {supply}
rc0   c_s    c0_a  10k
rc1   c_s    c1_a  10k
rc2   c_s    c2_a  10k
rc3   c_s    c3_a  10k
xb0   c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1   c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2   c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3   c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Reference, DAC and a replica of M0
* ----------------------------------------------------------------------------
xref  vdd 0 en pbias nbias dbias awake xo_bias
xdut  vdd 0 pbias en code0 code1 code2 code3 iout xo_dac
vdac  iout load 0
xm0r  load load 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1

op
let current = 1e9 * i(vdac)
echo "idac_na = $&current"

alterparam supply=1.62
reset
op
let current = i(vdac)
set idac_low = $&current

alterparam supply=1.98
reset
op
let current = i(vdac)
set idac_high = $&current

let change = 100 * ($idac_high - $idac_low) / $idac_low
echo "idac_change_pct = $&change"
.endc
.end

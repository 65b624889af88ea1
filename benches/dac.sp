dac: xo_dac current at every code of the search into a replica of M0
* ============================================================================
* dac.sp                   DAC current and smallest step, codes 3 to 15
* ============================================================================
* DC bench. xo_bias feeds PBIAS, the code pins come from kit buffers, and
* IOUT flows into a diode-connected replica of M0 at about the XO level.
* The step is given in units of the mean step from code 3 to code 15, so a
* value at or below zero is a DAC that the search cannot walk.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_dac.spice

.param vdd  = 1.8
.param code = 15
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

* ----------------------------------------------------------------------------
* Supply, enable and code pins through kit buffers
* ----------------------------------------------------------------------------
vsup  vdd_s  0      {vdd}
rsup  vdd_s  vdd    2
ven   en_s   0      {vdd}
ren   en_s   en     10k
vc0   c0_s   0      {vdd*bit0}
vc1   c1_s   0      {vdd*bit1}
vc2   c2_s   0      {vdd*bit2}
vc3   c3_s   0      {vdd*bit3}
rc0   c0_s   c0_a   10k
rc1   c1_s   c1_a   10k
rc2   c2_s   c2_a   10k
rc3   c3_s   c3_a   10k
xb0   c0_a   0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1   c1_a   0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2   c2_a   0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3   c3_a   0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Reference, DAC and replica of M0
* ----------------------------------------------------------------------------
xref  vdd 0 en pbias nbias dbias awake xo_bias
xdut  vdd 0 pbias en code0 code1 code2 code3 iout xo_dac
vout  iout  load  0
xm0   load  load  0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
let current = vector(13)
let index = 0
foreach c 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  op
  let current[index] = i(vout)
  let index = index + 1
end
let steps = current[1,12] - current[0,11]
let mean_step = (current[12] - current[0]) / 12
let step_min_lsb = vecmin(steps) / mean_step
let code5_na = 1e9 * current[2]
let code15_na = 1e9 * current[12]
echo "step_min_lsb = $&step_min_lsb"
echo "code5_na = $&code5_na"
echo "code15_na = $&code15_na"
.endc
.end

reference_start: xo_bias wake after supply ramp and after enable
* ============================================================================
* reference_start.sp       xo_bias wake time, injection and idle current
* ============================================================================
* Start condition: every node at 0 V, both supplies ramp from 0 V to {vdd}
* in 10 us from t = 0. Case A has EN tied to its supply through the ramp,
* case B holds EN low and raises it at 300 us with 20 ns edges.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/xo_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

* Gear integration: the trapezoidal rule left the injector's current step
* ringing from sample to sample in the supply probe for a millisecond.
.options method=gear

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
Vsrc_a  ramp_a  0  pwl(0 0 10u {vdd})
Rsrc_a  ramp_a  vdd_a  2
Vsrc_b  ramp_b  0  pwl(0 0 10u {vdd})
Rsrc_b  ramp_b  vdd_b  2

Ren_a   vdd_a  en_a  1k
Ven_b   en_src_b  0  pulse(0 {vdd} 300u 20n 20n 1 2)
Ren_b   en_src_b  en_b  1k
Cen_a   en_a  0  5f
Cen_b   en_b  0  5f

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
Xa  vdd_a  0  en_a  pbias_a  nbias_a  dbias_a  awake_a  xo_bias
Xb  vdd_b  0  en_b  pbias_b  nbias_b  dbias_b  awake_b  xo_bias

* ----------------------------------------------------------------------------
* Loads: PBIAS unit, DAC, core and detector gates, AWAKE buffer
* ----------------------------------------------------------------------------
* The unit drain sits 0.5 V below its source, as under the DAC cascode.
Xunit_a  unit_a  pbias_a  vdd_a  vdd_a  sky130_fd_pr__pfet_01v8  W=1 L=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Vunit_a  vdd_a  unit_a  0.5
Xunit_b  unit_b  pbias_b  vdd_b  vdd_b  sky130_fd_pr__pfet_01v8  W=1 L=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Vunit_b  vdd_b  unit_b  0.5

* Estimated gate loads: 15 DAC units and cascodes on PBIAS, feedback pair on
* NBIAS, detector tail on DBIAS.
Cpb_a  pbias_a  vdd_a  500f
Cnb_a  nbias_a  0      50f
Cdb_a  dbias_a  0      50f
Cpb_b  pbias_b  vdd_b  500f
Cnb_b  nbias_b  0      50f
Cdb_b  dbias_b  0      50f

* The buffers take their own supply so that idd holds xo_bias alone. The
* unit current circulates through its probe and stays out of idd too.
Vsrc_l  ramp_l  0  pwl(0 0 10u {vdd})
Rsrc_l  ramp_l  vdd_l  2
Xbuf_a  awake_a  0  0  vdd_l  vdd_l  awake_buf_a  sky130_fd_sc_hd__buf_1
Xbuf_b  awake_b  0  0  vdd_l  vdd_l  awake_buf_b  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Injector replicas
* ----------------------------------------------------------------------------
* The extracted cell renumbers its devices, so MS1 can't be probed by name.
* A copy of MS1 sees its drain and gate voltages through ideal followers, and
* its channel current is the injection.
Est_a   st1_a  0  xa.st1     0  1
Esb_a   sb_a   0  xa.senseb  0  1
Xrep_a  st1_a  sb_a  0  0  sky130_fd_pr__nfet_01v8  W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Est_b   st1_b  0  xb.st1     0  1
Esb_b   sb_b   0  xb.senseb  0  1
Xrep_b  st1_b  sb_b  0  0  sky130_fd_pr__nfet_01v8  W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

.control
set num_threads=1
save vdd_a vdd_b en_b awake_a awake_b i(vunit_a) i(vunit_b) i(vsrc_a) i(vsrc_b)
+ @m.xrep_a.msky130_fd_pr__nfet_01v8[id] @m.xrep_b.msky130_fd_pr__nfet_01v8[id]
tran 100n 1000u 0 100n

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------
let t_en    = 300u
let n       = length(time)
let k       = vector(n)
let i_a     = -i(vunit_a)
let i_b     = -i(vunit_b)
let fin_a   = i_a[n-1]
let fin_b   = i_b[n-1]
let v_a     = v(vdd_a)[n-1]
let v_b     = v(vdd_b)[n-1]

* ----------------------------------------------------------------------------
* Wake times
* ----------------------------------------------------------------------------
* The last sample outside 5 % of the final current, or with AWAKE below half
* the supply, marks the wake; the next sample is taken as awake.
let off_a   = (abs(i_a/fin_a-1) gt 0.05) + (v(awake_a) lt 0.5*v_a)
let off_b   = (abs(i_b/fin_b-1) gt 0.05) + (v(awake_b) lt 0.5*v_b)
let last_a  = vecmax((off_a gt 0)*k)
let last_b  = vecmax((off_b gt 0)*k)
let wake_ramp   = (time[last_a+1] - 10u)*1e6
let wake_enable = (time[last_b+1] - t_en)*1e6
let wake        = wake_ramp
if wake_enable > wake_ramp
  let wake = wake_enable
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let inject_a = abs(@m.xrep_a.msky130_fd_pr__nfet_01v8[id][n-1])*1e9
let inject_b = abs(@m.xrep_b.msky130_fd_pr__nfet_01v8[id][n-1])*1e9
let inject   = inject_a
if inject_b > inject_a
  let inject = inject_b
end
let idd_a    = -i(vsrc_a)[n-1]*1e9
let idd_b    = -i(vsrc_b)[n-1]*1e9

* ----------------------------------------------------------------------------
* Wake threshold and disabled current
* ----------------------------------------------------------------------------
let high_a   = v(awake_a) gt 0.5*v_a
let first_a  = vecmin(high_a*k + (1-high_a)*n)
let awake_fraction = i_a[first_a]/fin_a
let before     = time lt 290u
let idd_off_na = -i(vsrc_b)[vecmax(before*k)]*1e9

echo "wake_ramp_us = $&wake_ramp"
echo "wake_enable_us = $&wake_enable"
echo "wake_us = $&wake"
echo "inject_na = $&inject"
echo "inject_enable_na = $&inject_b"
echo "idd_na = $&idd_a"
echo "idd_enable_na = $&idd_b"
let iunit = fin_a*1e9
echo "iunit_na = $&iunit"
echo "awake_fraction = $&awake_fraction"
echo "idd_off_na = $&idd_off_na"
.endc

.end

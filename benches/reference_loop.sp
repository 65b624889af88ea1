reference_loop: xo_bias positive feedback loop gain
* ============================================================================
* reference_loop.sp        xo_bias loop gain by two-node injection
* ============================================================================
* Start condition: DC operating point with EN high, awake state.
*
* Two AC current injections, at PBIAS and at the inner net NCAS, give the
* 2 x 2 impedance matrix Z; every loop of the reference passes both nets, so
* T = Y12 Y21 / (Y11 Y22) = Z12 Z21 / (Z11 Z22), and det Y = Y11 Y22 (1 - T).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/xo_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supply, enable and device under test
* ----------------------------------------------------------------------------
Vsrc    vdd_src  0  {vdd}
Rsrc    vdd_src  vdd  2
Ren     vdd  en  1k
Xdut    vdd  0  en  pbias  nbias  dbias  awake  xo_bias

* ----------------------------------------------------------------------------
* Loads as in reference_start
* ----------------------------------------------------------------------------
Xunit   unit  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  W=1 L=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Vunit   vdd  unit  0.5
Cpb     pbias  vdd  500f
Cnb     nbias  0    50f
Cdb     dbias  0    50f
Xbuf    awake  0  0  vdd  vdd  awake_buf  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Loop injections
* ----------------------------------------------------------------------------
Iinj_p  0  pbias      dc 0  ac 1
Iinj_c  0  xdut.ncas  dc 0  ac 0

* ----------------------------------------------------------------------------
* Known case: two RC nodes with cross transconductances, T(0) = 0.5
* ----------------------------------------------------------------------------
R1      k1  0  1meg
C1      k1  0  1p
R2      k2  0  2meg
C2      k2  0  1p
Ga      0  k1  k2  0  1u
Gb      0  k2  k1  0  0.25u
Ik1     0  k1  dc 0  ac 1
Ik2     0  k2  dc 0  ac 0

.nodeset v(pbias)='vdd-0.9' v(nbias)=0.45 v(xdut.ncas)=0.9

.control
set num_threads=1
op
let iunit = -i(vunit)*1e9
echo "iunit_na = $&iunit"

* ----------------------------------------------------------------------------
* Injection at PBIAS, then at NCAS
* ----------------------------------------------------------------------------
ac dec 20 1 100meg
let z11 = v(pbias)
let z21 = v(xdut.ncas)
let k11 = v(k1)
let k21 = v(k2)
set first = $curplot
alter @iinj_p[acmag] = 0
alter @iinj_c[acmag] = 1
alter @ik1[acmag] = 0
alter @ik2[acmag] = 1
ac dec 20 1 100meg
let z12 = v(pbias)
let z22 = v(xdut.ncas)
let k12 = v(k1)
let k22 = v(k2)

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
let t_loop  = z12*{$first}.z21/({$first}.z11*z22)
let t_check = k12*{$first}.k21/({$first}.k11*k22)
let loop_gain  = vecmax(mag(t_loop))
let dc_gain    = real(t_loop[0])
let check_gain = real(t_check[0])
let check_peak = vecmax(mag(t_check))
echo "loop_gain = $&loop_gain"
echo "dc_gain = $&dc_gain"
echo "check_dc_gain = $&check_gain"
echo "check_loop_gain = $&check_peak"

* ----------------------------------------------------------------------------
* PBIAS unit current across the supply range
* ----------------------------------------------------------------------------
dc vsrc 1.62 1.98 0.01
let iu    = -i(vunit)
let shift = 100*(iu[36]/iu[0]-1)
echo "iunit_shift_pct = $&shift"
.endc

.end

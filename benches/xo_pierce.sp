xo_pierce: M0 transconductance at the code-15 DAC current
* ============================================================================
* xo_pierce.sp             Pierce core transconductance at code 15
* ============================================================================
* The measured current is the whole XO current, so it also holds the Rfb
* path (MR, MB and the coupling capacitors through VG). That path works
* against M0 and takes 0.7 % to 0.8 % off M0's own gm on the schematic at
* every corner, so the figure reads slightly low.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/xo_bias.spice
.include ../build/netlist/xo_dac.spice
.include ../build/netlist/xo_loadcap.spice
.include ../build/netlist/xo_pierce.spice

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supply, enable and code pins
* ----------------------------------------------------------------------------
vsup   vdd_s   0      {vdd}
rsup   vdd_s   vdd    2
ven    en_s    0      {vdd}
ren    en_s    en     10k
rc0    vdd     code0  10k
rc1    vdd     code1  10k
rc2    vdd     code2  10k
rc3    vdd     code3  10k

* ----------------------------------------------------------------------------
* Reference, DAC, core and load capacitors
* ----------------------------------------------------------------------------
xref   vdd  0  en  pbias  nbias  dbias  awake  xo_bias
xdac   vdd  0  pbias  en  code0  code1  code2  code3  iout  xo_dac
vdac   iout  xo  0
xdut   xi  xo  vdd  0  nbias  en  xo_pierce
xload  xi  xo  0  xo_loadcap

* ----------------------------------------------------------------------------
* Pin probes
* ----------------------------------------------------------------------------
* Both probes start open (1 TOhm) so that the operating point finds the
* core's own DC level. They are then closed onto that level for the .ac run.
vhold  xo_h   0      dc 0
rhold  xo     xo_h   1e12
vdrive xi_h   0      dc 0 ac 1m
rdrive xi     xi_h   1e12

.control
set num_threads=1

* Free DC level
op
let level_xo = v(xo)
let level_xi = v(xi)
let current  = 1e9 * i(vdac)
echo "dac_current_na = $&current"
let level_mv = 1e3 * level_xo
echo "pin_level_mv = $&level_mv"

* Pins held at that level
alter vhold dc = $&level_xo
alter vdrive dc = $&level_xi
alter rhold = 1e-3
alter rdrive = 1e-3
ac lin 1 32768 32768
let gm = 1e6 * mag(i(vhold)) / mag(v(xi))
echo "gm_us = $&gm"
.endc
.end

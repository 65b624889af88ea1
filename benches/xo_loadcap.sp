* xo_loadcap: C1, C2 and the XI to XO capacitance of the drawn load capacitors at 32.768 kHz
* ============================================================================
* xo_loadcap.sp            load capacitors, their ratio and coupling
* ============================================================================
* Two copies of the cell: one is driven on XI, the other on XO, each through
* 100 kOhm, with the quiet pin held through the same resistance. C is read
* from the source current and the voltage at the pin, so the pin-to-pin
* capacitance counts in both. A third copy has XO held by an ideal source,
* whose current gives the XI to XO capacitance alone.

.include ../build/netlist/xo_loadcap.spice

.param vdd=1.8
.param bias={vdd/2}
.param rsource=100k

* ----------------------------------------------------------------------------
* C1 measured on XI
* ----------------------------------------------------------------------------
vxi1  xi1_s  0     dc {bias} ac 1
rxi1  xi1_s  xi1   {rsource}
vxo1  xo1_s  0     dc {bias} ac 0
rxo1  xo1_s  xo1   {rsource}
x1    xi1 xo1 0 xo_loadcap

* ----------------------------------------------------------------------------
* C2 measured on XO
* ----------------------------------------------------------------------------
vxi2  xi2_s  0     dc {bias} ac 0
rxi2  xi2_s  xi2   {rsource}
vxo2  xo2_s  0     dc {bias} ac 1
rxo2  xo2_s  xo2   {rsource}
x2    xi2 xo2 0 xo_loadcap

* ----------------------------------------------------------------------------
* XI to XO capacitance
* ----------------------------------------------------------------------------
vxi3  xi3_s  0     dc {bias} ac 1
rxi3  xi3_s  xi3   {rsource}
vxo3  xo3    0     dc {bias} ac 0
x3    xi3 xo3 0 xo_loadcap

.control
set num_threads=1
ac lin 1 32768 32768
let omega  = 2 * pi * 32768
let c1     = imag(-i(vxi1) / v(xi1)) / omega
let c2     = imag(-i(vxo2) / v(xo2)) / omega
let c1_pf  = real(c1) * 1e12
let c2_pf  = real(c2) * 1e12
let ratio  = c2_pf / c1_pf
let cx     = imag(i(vxo3) / v(xi3)) / omega
let cx_ff  = real(cx) * 1e15
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio = $&ratio"
echo "cx_ff = $&cx_ff"
.endc
.end

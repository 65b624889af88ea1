* zin: pin impedance of the Pierce core at 32.768 kHz, codes 1 to 15
* ============================================================================
* zin.sp                   pin impedance and load capacitance
* ============================================================================
* Small-signal bench with the motional arm removed: C0, the pin-to-pin stray
* and the pad strays stay. The AC current is driven from XO into XI, so
* Z = V(XI) - V(XO) per ampere. The whole analog top is placed, so the squarer
* and the switched-off detector load the pins as in use.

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

.param vdd=1.8
.param supply={vdd}
.param code=15
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8)}

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
vsup  vdd_s  0     {supply}
rsup  vdd_s  vdd   2
ven   en_s   0     {supply}
ren   en_s   en    10k
vdet  det_s  0     0
rdet  det_s  det   10k

* code pins from the bench through the kit buffers that the logic drives with
vc0   c0_s   0     {supply*bit0}
vc1   c1_s   0     {supply*bit1}
vc2   c2_s   0     {supply*bit2}
vc3   c3_s   0     {supply*bit3}
rc0   c0_s   c0_a  10k
rc1   c1_s   c1_a  10k
rc2   c2_s   c2_a  10k
rc3   c3_s   c3_a  10k
xb0   c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1   c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2   c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3   c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1

xdut  vdd 0 en code0 code1 code2 code3 det xi xo amp_ok clk awake reset_n xo_analog
xclk  clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1
xamp  amp_ok 0 0 vdd vdd amp_b sky130_fd_sc_hd__buf_1
xawk  awake 0 0 vdd vdd awake_b sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Crystal shunt and board strays, motional arm removed
* ----------------------------------------------------------------------------
c0    xi  xo  1p
cpins xi  xo  0.2p
cpadi xi  0   1p
cpado xo  0   1p
iac   xo  xi  dc 0 ac 1

* ----------------------------------------------------------------------------
* DAC alone into a replica of M0, for its supply sensitivity
* ----------------------------------------------------------------------------
xref  vdd 0 en pb_r nb_r db_r awake_r xo_bias
xdac  vdd 0 pb_r en vdd vdd vdd vdd dac_out xo_dac
vdac  dac_out dac_load 0
xm0r  dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Sweep selection
* ----------------------------------------------------------------------------
* full_sweep = 0 runs codes 3 and 15 at the corner's supply alone, which is
* all that the mismatch rows read, in a tenth of the time.
.param full_sweep = 1
vsweep sweep  0     {full_sweep}
rsweep sweep  0     1meg

.control
set num_threads=1
let corner_supply = @vsup[dc]
let full = @vsweep[dc]
echo "code supply re im" > zin.data
if full > 0.5
  set supplies = ( $&corner_supply 1.62 1.98 )
  set codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
else
  set supplies = ( $&corner_supply )
  set codes = ( 3 15 )
end
foreach s $supplies
  foreach c $codes
    alterparam supply=$s
    alterparam code=$c
    reset
    ac lin 1 32768 32768
    let zr = real(v(xi) - v(xo))
    let zi = imag(v(xi) - v(xo))
    echo "$c $s $&zr $&zi" >> zin.data
  end
end

* DAC current at code 15 at both supply ends
if full > 0.5
  alterparam code=15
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
end
.endc
.end

xo_loadcap_unit: extracted capacitance of one load unit against the kit's value
* ============================================================================
* xo_loadcap_unit.sp       one load unit against the kit's value
* ============================================================================

.include ../build/netlist/xo_loadcap_unit.spice

.param vdd=1.8
.param rsource=100k

* ----------------------------------------------------------------------------
* Kit value
* ----------------------------------------------------------------------------
* Area and perimeter terms of sky130_fd_pr__cap_mim_m3_1 as the kit's own
* model file writes them, from the corner's coefficients and edge bias.
.param unit_w=30
.param unit_l=24.82
.param kit_w={unit_w + (m3_dw + tol_m3)*1e6}
.param kit_l={unit_l + (m3_dw + tol_m3)*1e6}
.param kit_area={camimc*kit_w*kit_l}
.param kit_perimeter={cpmimc*2*(kit_w + kit_l)}
.csparam kit_ff={(kit_area + kit_perimeter)*1e15}

* ----------------------------------------------------------------------------
* Unit driven on its top plate
* ----------------------------------------------------------------------------
vtop  top_s  0     dc {vdd/2} ac 1
rtop  top_s  top   {rsource}
x1    top 0 xo_loadcap_unit

.control
set num_threads=1
ac lin 1 32768 32768
let omega      = 2 * pi * 32768
let unit_c     = imag(-i(vtop) / v(top)) / omega
let unit_ff    = real(unit_c) * 1e15
let error_pct  = (unit_ff - kit_ff) / kit_ff * 100
echo "unit_ff = $&unit_ff"
echo "kit_ff = $&kit_ff"
echo "error_pct = $&error_pct"
.endc
.end

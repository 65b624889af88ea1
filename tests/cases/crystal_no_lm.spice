* ============================================================================
* crystal_no_lm.spice      bench crystal with its motional inductor missing
* ============================================================================

.subckt crystal XI XO VSS ag=0.27
.param im = {ag * 1.572617e-06}
rs    XI  m1  5.000000e+04
cm    m1  XO  1.943211e-15
istart m1 XO  pwl(0 {im} 1e-09 0)
c0    XI  XO  1.000000e-12
cpins XI  XO  2.000000e-13
cpadi XI  VSS 1.000000e-12
cpado XO  VSS 1.000000e-12
.ends crystal

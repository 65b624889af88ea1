* ============================================================================
* xo_core.spice            Pierce core with its DAC and load capacitors
* ============================================================================

.subckt xo_core VDD VSS PBIAS NBIAS EN CODE0 CODE1 CODE2 CODE3 XI XO
xdac  VDD VSS PBIAS EN CODE0 CODE1 CODE2 CODE3 XO  xo_dac
xcore XI XO VDD VSS NBIAS EN                       xo_pierce
xcap  XI XO VSS                                    xo_loadcap
.ends xo_core

* ============================================================================
* xo_core.spice            Pierce core with its DAC and load capacitors
* ============================================================================

.subckt xo_core VDD VSS PBIAS NBIAS EN CODE0 CODE1 CODE2 CODE3 XI XO
xdac  VDD VSS PBIAS EN CODE0 CODE1 CODE2 CODE3 XO  xo_dac
xcore XI XO VDD VSS NBIAS EN                       xo_pierce
xcap  XI XO VSS                                    xo_loadcap

* ----------------------------------------------------------------------------
* Estimated wire loads between the drawn cells and to the pads
* ----------------------------------------------------------------------------
* XI and XO run about 150 um on met3 to the pads, and the DAC output about
* 60 um on met2 to the core.
cwi   XI  VSS 15f
cwo   XO  VSS 23f
.ends xo_core

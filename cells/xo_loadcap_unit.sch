v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_loadcap_unit     one unit of the load capacitor array} -40 -300 0 0 0.5 0.5 {}
T {C0 one 30 x 24.82 um MIM unit, the array's own size, drawn with the array's top-plate strap so that its extraction can be held to the kit's value.} -40 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l0a lab=TOP}
C {lab_pin.sym} 0 -70 0 0 {name=l0b lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p0 lab=TOP}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=VSS}

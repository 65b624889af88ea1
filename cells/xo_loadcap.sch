v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_loadcap          load capacitors of the Pierce core} -40 -360 0 0 0.5 0.5 {}
T {C1 three 30 x 24.82 um MIM units, 4.52 pF at the kit's area and perimeter value. L = 24.82 um makes C1 4.55 pF with about 0.03 pF of drawn tracks, so that XI sees 5.55 pF with 1.0 pF of pad stray.} -40 -300 0 0 0.3 0.3 {}
T {C2 six units, 9.04 pF, 9.13 pF as drawn, twice C1 so XO swings half of XI. CL = 3.7 pF with the strays.} -40 -270 0 0 0.3 0.3 {}
T {Top plates on XI and XO, bottom plates (met3, more substrate capacitance) on VSS.} -40 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1_0 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l00a lab=XI}
C {lab_pin.sym} 0 -70 0 0 {name=l00b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l01a lab=XI}
C {lab_pin.sym} 120 -70 0 0 {name=l01b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=l02a lab=XI}
C {lab_pin.sym} 240 -70 0 0 {name=l02b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2_0 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l10a lab=XO}
C {lab_pin.sym} 0 150 0 0 {name=l10b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 120 0 0 {name=C2_1 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l11a lab=XO}
C {lab_pin.sym} 120 150 0 0 {name=l11b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 120 0 0 {name=C2_2 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 90 0 0 {name=l12a lab=XO}
C {lab_pin.sym} 240 150 0 0 {name=l12b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 120 0 0 {name=C2_3 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 90 0 0 {name=l13a lab=XO}
C {lab_pin.sym} 360 150 0 0 {name=l13b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 120 0 0 {name=C2_4 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=l14a lab=XO}
C {lab_pin.sym} 480 150 0 0 {name=l14b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 120 0 0 {name=C2_5 model=cap_mim_m3_1 W=30 L=24.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l15a lab=XO}
C {lab_pin.sym} 600 150 0 0 {name=l15b lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p0 lab=XI}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=XO}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pierce          single-NMOS Pierce core with MOS feedback resistor} 0 -760 0 0 0.5 0.5 {}
T {M0 20/1 in four fingers stays in weak inversion up to 128 nA, so gm = I/(n UT) reaches 3.5 uS at code 15.} 0 -160 0 0 0.25 0.25 {}
T {Gate area 20 um2 adds 0.16 pF to XI, counted in C1.} 0 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -60 0 0 {name=M0 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -90 0 0 {name=l0d lab=XO}
C {lab_pin.sym} 40 -60 0 0 {name=l0g lab=XI}
C {lab_pin.sym} 80 -30 0 0 {name=l0s lab=VSS}
C {lab_pin.sym} 80 -60 0 0 {name=l0b lab=VSS}
T {MR 0.42/2.5 is the feedback resistor. Measured at DC with XI = XO it is 87 MOhm at tt, 127 MOhm at ss and 61 MOhm at ff, so Rfb C1 is 0.3 ms to 0.7 ms. The pin means settle more slowly after a full swing is switched on, since their fall with amplitude drains through Rfb.} 400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -60 0 0 {name=MR W=0.42 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -90 0 0 {name=lrd lab=XO}
C {lab_pin.sym} 440 -60 0 0 {name=lrg lab=VG}
C {lab_pin.sym} 480 -30 0 0 {name=lrs lab=XI}
C {lab_pin.sym} 480 -60 0 0 {name=lrb lab=VSS}
T {MB 4/1 is the diode that holds MR's gate one weak-inversion Vgs above XO. Its Ib returns into XO, where it adds 2 % to the core current.} 400 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -320 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -350 0 0 {name=lbd lab=VG}
C {lab_pin.sym} 440 -320 0 0 {name=lbg lab=VG}
C {lab_pin.sym} 480 -290 0 0 {name=lbs lab=XO}
C {lab_pin.sym} 480 -320 0 0 {name=lbb lab=VSS}
T {CC1 and CC2 of 0.55 pF each hold VG at the midpoint of XI and XO, a quarter of the XI swing, so MR conducts equally at both valleys and does not rectify.} 800 -420 0 0 0.25 0.25 {}
T {2 w C = 0.23 uS against 58 nS for MB's diode.} 800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -300 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=lc1a lab=XI}
C {lab_pin.sym} 860 -270 0 0 {name=lc1b lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -300 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=lc2a lab=XO}
C {lab_pin.sym} 980 -270 0 0 {name=lc2b lab=VG}
T {Feedback bias current Ib. MN1 0.5/8 on NBIAS gives a sixteenth of the 1/4 unit, 2.1 nA; MP1 and MP2 mirror it 1:1 into VG.} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -420 0 0 {name=MN1 W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -450 0 0 {name=ln1d lab=PD}
C {lab_pin.sym} 40 -420 0 0 {name=ln1g lab=NBIAS}
C {lab_pin.sym} 80 -390 0 0 {name=ln1s lab=VSS}
C {lab_pin.sym} 80 -420 0 0 {name=ln1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -600 0 0 {name=MP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -630 0 0 {name=lp1s lab=VDD}
C {lab_pin.sym} 40 -600 0 0 {name=lp1g lab=PD}
C {lab_pin.sym} 80 -570 0 0 {name=lp1d lab=PD}
C {lab_pin.sym} 80 -600 0 0 {name=lp1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -630 0 0 {name=lp2s lab=VDD}
C {lab_pin.sym} 240 -600 0 0 {name=lp2g lab=PD}
C {lab_pin.sym} 280 -570 0 0 {name=lp2d lab=VG}
C {lab_pin.sym} 280 -600 0 0 {name=lp2b lab=VDD}
T {Disable. MOFF 1/1 pulls VG to VSS while EN is low so MR is off. MIP and MIN form the small EN inverter, 1/4 devices so that its crowbar current is brief.} 0 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -320 0 0 {name=MOFF W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=lofd lab=VG}
C {lab_pin.sym} 240 -320 0 0 {name=lofg lab=ENB}
C {lab_pin.sym} 280 -290 0 0 {name=lofs lab=VSS}
C {lab_pin.sym} 280 -320 0 0 {name=lofb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -260 0 0 {name=MIP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -290 0 0 {name=lips lab=VDD}
C {lab_pin.sym} 40 -260 0 0 {name=lipg lab=EN}
C {lab_pin.sym} 80 -230 0 0 {name=lipd lab=ENB}
C {lab_pin.sym} 80 -260 0 0 {name=lipb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -260 0 0 {name=MIN W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -290 0 0 {name=lind lab=ENB}
C {lab_pin.sym} 140 -260 0 0 {name=ling lab=EN}
C {lab_pin.sym} 180 -230 0 0 {name=lins lab=VSS}
C {lab_pin.sym} 180 -260 0 0 {name=linb lab=VSS}
C {iopin.sym} 1300 -700 0 0 {name=p0 lab=XI}
C {iopin.sym} 1300 -670 0 0 {name=p1 lab=XO}
C {iopin.sym} 1300 -640 0 0 {name=p2 lab=VDD}
C {iopin.sym} 1300 -610 0 0 {name=p3 lab=VSS}
C {ipin.sym} 1300 -580 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} 1300 -550 0 0 {name=p5 lab=EN}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_dac          4-bit binary-weighted PMOS current DAC} 0 -960 0 0 0.5 0.5 {}
T {Each unit is a self-cascode pair on PBIAS. The 1/2.3 source device gives 1.5 times the current of a 1/4 reference diode unit and sits in triode under the 2/1 drain device (S ratio 4.6),} 0 -900 0 0 0.25 0.25 {}
T {which raises the output resistance with no extra bias line, so the code 15 current moves little from 1.62 V to 1.98 V.} 0 -880 0 0 0.25 0.25 {}
T {Units are repeated 1, 2, 4 and 8 times, never multiplied, so each carries its own mismatch draw. Unit about 12.9 nA at tt, 194 nA at code 15.} 0 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MA0[0:0] W=1 L=2.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=lMA000t lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=lMA000g lab=PBIAS}
C {lab_pin.sym} 20 -670 0 0 {name=lMA000b2 lab=A0}
C {lab_pin.sym} 20 -700 0 0 {name=lMA000k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MB0[0:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=lMB000t lab=A0}
C {lab_pin.sym} -20 -560 0 0 {name=lMB000g lab=PBIAS}
C {lab_pin.sym} 20 -530 0 0 {name=lMB000b2 lab=D0}
C {lab_pin.sym} 20 -560 0 0 {name=lMB000k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MS0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=lMS0t lab=D0}
C {lab_pin.sym} -20 -420 0 0 {name=lMS0g lab=G0}
C {lab_pin.sym} 20 -390 0 0 {name=lMS0b2 lab=IOUT}
C {lab_pin.sym} 20 -420 0 0 {name=lMS0k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPC0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=lMPC0t lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=lMPC0g lab=CODE0}
C {lab_pin.sym} 20 -230 0 0 {name=lMPC0b2 lab=G0}
C {lab_pin.sym} 20 -260 0 0 {name=lMPC0k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=MPE0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -290 0 0 {name=lMPE0t lab=VDD}
C {lab_pin.sym} 80 -260 0 0 {name=lMPE0g lab=EN}
C {lab_pin.sym} 120 -230 0 0 {name=lMPE0b2 lab=G0}
C {lab_pin.sym} 120 -260 0 0 {name=lMPE0k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNC0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=lMNC0t lab=G0}
C {lab_pin.sym} -20 -140 0 0 {name=lMNC0g lab=CODE0}
C {lab_pin.sym} 20 -110 0 0 {name=lMNC0b2 lab=X0}
C {lab_pin.sym} 20 -140 0 0 {name=lMNC0k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNE0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=lMNE0t lab=X0}
C {lab_pin.sym} -20 -40 0 0 {name=lMNE0g lab=EN}
C {lab_pin.sym} 20 -10 0 0 {name=lMNE0b2 lab=VSS}
C {lab_pin.sym} 20 -40 0 0 {name=lMNE0k lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MA1[1:0] W=1 L=2.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=lMA110t lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=lMA110g lab=PBIAS}
C {lab_pin.sym} 320 -670 0 0 {name=lMA110b2 lab=A1}
C {lab_pin.sym} 320 -700 0 0 {name=lMA110k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MB1[1:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -590 0 0 {name=lMB110t lab=A1}
C {lab_pin.sym} 280 -560 0 0 {name=lMB110g lab=PBIAS}
C {lab_pin.sym} 320 -530 0 0 {name=lMB110b2 lab=D1}
C {lab_pin.sym} 320 -560 0 0 {name=lMB110k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=lMS1t lab=D1}
C {lab_pin.sym} 280 -420 0 0 {name=lMS1g lab=G1}
C {lab_pin.sym} 320 -390 0 0 {name=lMS1b2 lab=IOUT}
C {lab_pin.sym} 320 -420 0 0 {name=lMS1k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MPC1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 0 {name=lMPC1t lab=VDD}
C {lab_pin.sym} 280 -260 0 0 {name=lMPC1g lab=CODE1}
C {lab_pin.sym} 320 -230 0 0 {name=lMPC1b2 lab=G1}
C {lab_pin.sym} 320 -260 0 0 {name=lMPC1k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MPE1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=lMPE1t lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=lMPE1g lab=EN}
C {lab_pin.sym} 420 -230 0 0 {name=lMPE1b2 lab=G1}
C {lab_pin.sym} 420 -260 0 0 {name=lMPE1k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MNC1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=lMNC1t lab=G1}
C {lab_pin.sym} 280 -140 0 0 {name=lMNC1g lab=CODE1}
C {lab_pin.sym} 320 -110 0 0 {name=lMNC1b2 lab=X1}
C {lab_pin.sym} 320 -140 0 0 {name=lMNC1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MNE1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=lMNE1t lab=X1}
C {lab_pin.sym} 280 -40 0 0 {name=lMNE1g lab=EN}
C {lab_pin.sym} 320 -10 0 0 {name=lMNE1b2 lab=VSS}
C {lab_pin.sym} 320 -40 0 0 {name=lMNE1k lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MA2[3:0] W=1 L=2.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=lMA230t lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=lMA230g lab=PBIAS}
C {lab_pin.sym} 620 -670 0 0 {name=lMA230b2 lab=A2}
C {lab_pin.sym} 620 -700 0 0 {name=lMA230k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MB2[3:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 0 {name=lMB230t lab=A2}
C {lab_pin.sym} 580 -560 0 0 {name=lMB230g lab=PBIAS}
C {lab_pin.sym} 620 -530 0 0 {name=lMB230b2 lab=D2}
C {lab_pin.sym} 620 -560 0 0 {name=lMB230k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 0 {name=lMS2t lab=D2}
C {lab_pin.sym} 580 -420 0 0 {name=lMS2g lab=G2}
C {lab_pin.sym} 620 -390 0 0 {name=lMS2b2 lab=IOUT}
C {lab_pin.sym} 620 -420 0 0 {name=lMS2k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=MPC2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=lMPC2t lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=lMPC2g lab=CODE2}
C {lab_pin.sym} 620 -230 0 0 {name=lMPC2b2 lab=G2}
C {lab_pin.sym} 620 -260 0 0 {name=lMPC2k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=MPE2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -290 0 0 {name=lMPE2t lab=VDD}
C {lab_pin.sym} 680 -260 0 0 {name=lMPE2g lab=EN}
C {lab_pin.sym} 720 -230 0 0 {name=lMPE2b2 lab=G2}
C {lab_pin.sym} 720 -260 0 0 {name=lMPE2k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MNC2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=lMNC2t lab=G2}
C {lab_pin.sym} 580 -140 0 0 {name=lMNC2g lab=CODE2}
C {lab_pin.sym} 620 -110 0 0 {name=lMNC2b2 lab=X2}
C {lab_pin.sym} 620 -140 0 0 {name=lMNC2k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MNE2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=lMNE2t lab=X2}
C {lab_pin.sym} 580 -40 0 0 {name=lMNE2g lab=EN}
C {lab_pin.sym} 620 -10 0 0 {name=lMNE2b2 lab=VSS}
C {lab_pin.sym} 620 -40 0 0 {name=lMNE2k lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MA3[7:0] W=1 L=2.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=lMA370t lab=VDD}
C {lab_pin.sym} 880 -700 0 0 {name=lMA370g lab=PBIAS}
C {lab_pin.sym} 920 -670 0 0 {name=lMA370b2 lab=A3}
C {lab_pin.sym} 920 -700 0 0 {name=lMA370k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MB3[7:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -590 0 0 {name=lMB370t lab=A3}
C {lab_pin.sym} 880 -560 0 0 {name=lMB370g lab=PBIAS}
C {lab_pin.sym} 920 -530 0 0 {name=lMB370b2 lab=D3}
C {lab_pin.sym} 920 -560 0 0 {name=lMB370k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 0 {name=lMS3t lab=D3}
C {lab_pin.sym} 880 -420 0 0 {name=lMS3g lab=G3}
C {lab_pin.sym} 920 -390 0 0 {name=lMS3b2 lab=IOUT}
C {lab_pin.sym} 920 -420 0 0 {name=lMS3k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MPC3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 0 {name=lMPC3t lab=VDD}
C {lab_pin.sym} 880 -260 0 0 {name=lMPC3g lab=CODE3}
C {lab_pin.sym} 920 -230 0 0 {name=lMPC3b2 lab=G3}
C {lab_pin.sym} 920 -260 0 0 {name=lMPC3k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=MPE3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 0 {name=lMPE3t lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=lMPE3g lab=EN}
C {lab_pin.sym} 1020 -230 0 0 {name=lMPE3b2 lab=G3}
C {lab_pin.sym} 1020 -260 0 0 {name=lMPE3k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MNC3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=lMNC3t lab=G3}
C {lab_pin.sym} 880 -140 0 0 {name=lMNC3g lab=CODE3}
C {lab_pin.sym} 920 -110 0 0 {name=lMNC3b2 lab=X3}
C {lab_pin.sym} 920 -140 0 0 {name=lMNC3k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MNE3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=lMNE3t lab=X3}
C {lab_pin.sym} 880 -40 0 0 {name=lMNE3g lab=EN}
C {lab_pin.sym} 920 -10 0 0 {name=lMNE3b2 lab=VSS}
C {lab_pin.sym} 920 -40 0 0 {name=lMNE3k lab=VSS}
T {MA0 to MA3 L 2.3, for at least 525 kOhm at code 15 in the worst of 30 samples at ff devices, high passives, 1.98 V and 70 C} 1200 -700 0 0 0.25 0.25 {}
T {MB0 to MB3 2/1, wide and short so that MA stays in triode} 1200 -560 0 0 0.25 0.25 {}
T {MS0 to MS3 1/1 switch each weight into IOUT. With the gate at VSS they are deep in triode and drop under 1 mV at 68 nA.} 1200 -420 0 0 0.25 0.25 {}
T {Gate drive is NAND(CODEk, EN) from 0.42/1 devices, so EN low opens every switch. CODE is static, so the gates draw no steady current.} 1200 -260 0 0 0.25 0.25 {}
C {iopin.sym} 1600 -700 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 1600 -670 0 0 {name=pVSS lab=VSS}
C {ipin.sym} 1600 -640 0 0 {name=pPBIAS lab=PBIAS}
C {ipin.sym} 1600 -610 0 0 {name=pEN lab=EN}
C {ipin.sym} 1600 -580 0 0 {name=pCODE0 lab=CODE0}
C {ipin.sym} 1600 -550 0 0 {name=pCODE1 lab=CODE1}
C {ipin.sym} 1600 -520 0 0 {name=pCODE2 lab=CODE2}
C {ipin.sym} 1600 -490 0 0 {name=pCODE3 lab=CODE3}
C {iopin.sym} 1600 -460 0 0 {name=pIOUT lab=IOUT}

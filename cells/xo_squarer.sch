v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_squarer          self-biased PMOS-input squaring amplifier} 0 -520 0 0 0.5 0.5 {}
T {The PMOS pair compares XI with XO, and CLK is high while XI is above XO.} 0 -450 0 0 0.3 0.3 {}
T {A beta multiplier biases every branch, and a MIM kick starts it.} 0 -420 0 0 0.3 0.3 {}
T {EN low turns every branch off and holds CLK low.} 0 -390 0 0 0.3 0.3 {}
T {Bias reference, beta multiplier} 0 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Diode of the PMOS bias, one unit. Long L for output resistance.} 70 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 210 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=PBIAS}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=VDD}
T {One unit, feeds the NMOS diode.} 70 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 390 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 20 360 0 0 {name=l12 lab=VSS}
T {NMOS unit diode.} 70 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 20 570 0 0 {name=l14 lab=DEGEN}
C {lab_pin.sym} -20 540 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} 20 540 0 0 {name=l16 lab=VSS}
T {4 units, so nUT ln 4 falls across R0 to R79.} 70 510 0 0 0.25 0.25 {}
T {Enable and start-up} 600 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MEN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l48 lab=DISABLE}
C {lab_pin.sym} 580 0 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l50 lab=VDD}
T {Enable inverter, L = 0.5 um cuts leakage at ff and 70 C.} 670 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MEN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l51 lab=DISABLE}
C {lab_pin.sym} 620 210 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 580 180 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 620 180 0 0 {name=l54 lab=VSS}
T {Enable inverter, L = 0.5 um cuts leakage at ff and 70 C.} 670 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=MOFF1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 620 390 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 580 360 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 620 360 0 0 {name=l58 lab=VDD}
T {Holds PBIAS at VDD while disabled.} 670 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MOFF2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 620 570 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 580 540 0 0 {name=l61 lab=DISABLE}
C {lab_pin.sym} 620 540 0 0 {name=l62 lab=VSS}
T {Holds NBIAS at VSS while disabled.} 670 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=CKICK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=l63 lab=KICK}
C {lab_pin.sym} 600 750 0 0 {name=l64 lab=VDD}
T {About 200 fF. Lifts KICK with the supply ramp.} 670 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MKP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 620 930 0 0 {name=l66 lab=KICK}
C {lab_pin.sym} 580 900 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=VDD}
T {Presets KICK high while disabled.} 670 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=MKD W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=l69 lab=KICK}
C {lab_pin.sym} 620 1110 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 580 1080 0 0 {name=l71 lab=NBIAS}
C {lab_pin.sym} 620 1080 0 0 {name=l72 lab=VSS}
T {Clears KICK once NBIAS is up, so the start-up draws nothing after.} 670 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1260 0 0 {name=MKI W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l73 lab=PBIAS}
C {lab_pin.sym} 620 1290 0 0 {name=l74 lab=KICK_ON}
C {lab_pin.sym} 580 1260 0 0 {name=l75 lab=KICK}
C {lab_pin.sym} 620 1260 0 0 {name=l76 lab=VSS}
T {Start-up pull on PBIAS, long L limits the kick.} 670 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MKE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l77 lab=KICK_ON}
C {lab_pin.sym} 620 1470 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 580 1440 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 620 1440 0 0 {name=l80 lab=VSS}
T {Breaks the start-up path while disabled.} 670 1410 0 0 0.25 0.25 {}
T {Input pair with symmetric load} 1200 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MT W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l82 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l83 lab=PBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=VDD}
T {Tail, 2 units. Gate referred to VDD, long L for supply rejection.} 1270 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 180 0 0 {name=MA1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l85 lab=TAIL}
C {lab_pin.sym} 1220 210 0 0 {name=l86 lab=LEFT}
C {lab_pin.sym} 1180 180 0 0 {name=l87 lab=XO}
C {lab_pin.sym} 1220 180 0 0 {name=l88 lab=TAIL}
T {Input pair, 2 units each. Bulk on the source removes body effect and VDD coupling.} 1270 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MB1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l89 lab=TAIL}
C {lab_pin.sym} 1220 390 0 0 {name=l90 lab=RIGHT}
C {lab_pin.sym} 1180 360 0 0 {name=l91 lab=XI}
C {lab_pin.sym} 1220 360 0 0 {name=l92 lab=TAIL}
T {Matched with MA, gate area sets the input capacitance.} 1270 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=ML W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l93 lab=LEFT}
C {lab_pin.sym} 1220 570 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1180 540 0 0 {name=l95 lab=LEFT}
C {lab_pin.sym} 1220 540 0 0 {name=l96 lab=VSS}
T {Diode load, one unit.} 1270 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MR W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l97 lab=RIGHT}
C {lab_pin.sym} 1220 750 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l99 lab=RIGHT}
C {lab_pin.sym} 1220 720 0 0 {name=l100 lab=VSS}
T {Diode load, matched with ML.} 1270 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MLM W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=MIRROR}
C {lab_pin.sym} 1220 930 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l103 lab=LEFT}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=VSS}
T {Copies the left current to the PMOS mirror.} 1270 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1080 0 0 {name=MMD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 1110 0 0 {name=l106 lab=MIRROR}
C {lab_pin.sym} 1180 1080 0 0 {name=l107 lab=MIRROR}
C {lab_pin.sym} 1220 1080 0 0 {name=l108 lab=VDD}
T {PMOS mirror diode, gate referred to VDD.} 1270 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1260 0 0 {name=MMO W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1220 1290 0 0 {name=l110 lab=COMPARE}
C {lab_pin.sym} 1180 1260 0 0 {name=l111 lab=MIRROR}
C {lab_pin.sym} 1220 1260 0 0 {name=l112 lab=VDD}
T {Sources the left current into COMPARE.} 1270 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MRO W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l113 lab=COMPARE}
C {lab_pin.sym} 1220 1470 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1180 1440 0 0 {name=l115 lab=RIGHT}
C {lab_pin.sym} 1220 1440 0 0 {name=l116 lab=VSS}
T {Sinks the right current from COMPARE.} 1270 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=MCOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l117 lab=COMPARE}
C {lab_pin.sym} 1220 1650 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1180 1620 0 0 {name=l119 lab=DISABLE}
C {lab_pin.sym} 1220 1620 0 0 {name=l120 lab=VSS}
T {Holds COMPARE low while disabled.} 1270 1590 0 0 0.25 0.25 {}
T {Current-starved threshold and output buffer} 1800 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSP W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l122 lab=STARVE_P}
C {lab_pin.sym} 1780 0 0 0 {name=l123 lab=PBIAS}
C {lab_pin.sym} 1820 0 0 0 {name=l124 lab=VDD}
T {Pull-up limit, 4 units.} 1870 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=MIP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 150 0 0 {name=l125 lab=STARVE_P}
C {lab_pin.sym} 1820 210 0 0 {name=l126 lab=SHARP}
C {lab_pin.sym} 1780 180 0 0 {name=l127 lab=COMPARE}
C {lab_pin.sym} 1820 180 0 0 {name=l128 lab=VDD}
T {Small gate keeps COMPARE fast.} 1870 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l129 lab=SHARP}
C {lab_pin.sym} 1820 390 0 0 {name=l130 lab=STARVE_N}
C {lab_pin.sym} 1780 360 0 0 {name=l131 lab=COMPARE}
C {lab_pin.sym} 1820 360 0 0 {name=l132 lab=VSS}
T {Switches where it sinks the pull-up limit, a threshold tied to VSS.} 1870 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=MSN W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l133 lab=STARVE_N}
C {lab_pin.sym} 1820 570 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1780 540 0 0 {name=l135 lab=NBIAS}
C {lab_pin.sym} 1820 540 0 0 {name=l136 lab=VSS}
T {Pull-down limit, 8 units, twice the pull-up limit.} 1870 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MSOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1820 750 0 0 {name=l138 lab=SHARP}
C {lab_pin.sym} 1780 720 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 1820 720 0 0 {name=l140 lab=VDD}
T {Holds SHARP high while disabled.} 1870 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MB1P W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1820 930 0 0 {name=l142 lab=EDGE}
C {lab_pin.sym} 1780 900 0 0 {name=l143 lab=SHARP}
C {lab_pin.sym} 1820 900 0 0 {name=l144 lab=VDD}
T {Long L limits the crowbar current on the slow SHARP edge.} 1870 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1080 0 0 {name=MB1N W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1050 0 0 {name=l145 lab=EDGE}
C {lab_pin.sym} 1820 1110 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1780 1080 0 0 {name=l147 lab=SHARP}
C {lab_pin.sym} 1820 1080 0 0 {name=l148 lab=VSS}
T {Long L limits the crowbar current on the slow SHARP edge.} 1870 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1260 0 0 {name=MB2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 1290 0 0 {name=l150 lab=BUFFER}
C {lab_pin.sym} 1780 1260 0 0 {name=l151 lab=EDGE}
C {lab_pin.sym} 1820 1260 0 0 {name=l152 lab=VDD}
T {Short inverter on a fast edge, L = 0.5 um for leakage.} 1870 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MB2N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l153 lab=BUFFER}
C {lab_pin.sym} 1820 1470 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1780 1440 0 0 {name=l155 lab=EDGE}
C {lab_pin.sym} 1820 1440 0 0 {name=l156 lab=VSS}
T {Short inverter on a fast edge, L = 0.5 um for leakage.} 1870 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1620 0 0 {name=MB3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1590 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1820 1650 0 0 {name=l158 lab=CLK}
C {lab_pin.sym} 1780 1620 0 0 {name=l159 lab=BUFFER}
C {lab_pin.sym} 1820 1620 0 0 {name=l160 lab=VDD}
T {Drives one standard cell input.} 1870 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MB3N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l161 lab=CLK}
C {lab_pin.sym} 1820 1830 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1780 1800 0 0 {name=l163 lab=BUFFER}
C {lab_pin.sym} 1820 1800 0 0 {name=l164 lab=VSS}
T {Drives one standard cell input.} 1870 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MA2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l201 lab=TAIL}
C {lab_pin.sym} 1220 1830 0 0 {name=l202 lab=LEFT}
C {lab_pin.sym} 1180 1800 0 0 {name=l203 lab=XO}
C {lab_pin.sym} 1220 1800 0 0 {name=l204 lab=TAIL}
T {Second unit of MA, cross-coupled with MB.} 1270 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1980 0 0 {name=MB2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l205 lab=TAIL}
C {lab_pin.sym} 1220 2010 0 0 {name=l206 lab=RIGHT}
C {lab_pin.sym} 1180 1980 0 0 {name=l207 lab=XI}
C {lab_pin.sym} 1220 1980 0 0 {name=l208 lab=TAIL}
T {Second unit of MB, cross-coupled with MA.} 1270 1950 0 0 0.25 0.25 {}
T {Self-bias resistor, 80 equal segments in series, about 4.9 MOhm in all, sets about 7.5 nA.} 0 2460 0 0 0.3 0.3 {}
T {Drawn as one row of equal segments with a dummy at each end.} 0 2500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=R0 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2610 0 0 {name=l209 lab=DEGEN}
C {lab_pin.sym} 0 2670 0 0 {name=l210 lab=DEGEN_1}
C {lab_pin.sym} -20 2640 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2640 0 0 {name=R1 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2610 0 0 {name=l212 lab=DEGEN_1}
C {lab_pin.sym} 300 2670 0 0 {name=l213 lab=DEGEN_2}
C {lab_pin.sym} 280 2640 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2640 0 0 {name=R2 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2610 0 0 {name=l215 lab=DEGEN_2}
C {lab_pin.sym} 600 2670 0 0 {name=l216 lab=DEGEN_3}
C {lab_pin.sym} 580 2640 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2640 0 0 {name=R3 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2610 0 0 {name=l218 lab=DEGEN_3}
C {lab_pin.sym} 900 2670 0 0 {name=l219 lab=DEGEN_4}
C {lab_pin.sym} 880 2640 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2640 0 0 {name=R4 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2610 0 0 {name=l221 lab=DEGEN_4}
C {lab_pin.sym} 1200 2670 0 0 {name=l222 lab=DEGEN_5}
C {lab_pin.sym} 1180 2640 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2640 0 0 {name=R5 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2610 0 0 {name=l224 lab=DEGEN_5}
C {lab_pin.sym} 1500 2670 0 0 {name=l225 lab=DEGEN_6}
C {lab_pin.sym} 1480 2640 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 2640 0 0 {name=R6 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2610 0 0 {name=l227 lab=DEGEN_6}
C {lab_pin.sym} 1800 2670 0 0 {name=l228 lab=DEGEN_7}
C {lab_pin.sym} 1780 2640 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2640 0 0 {name=R7 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2610 0 0 {name=l230 lab=DEGEN_7}
C {lab_pin.sym} 2100 2670 0 0 {name=l231 lab=DEGEN_8}
C {lab_pin.sym} 2080 2640 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2820 0 0 {name=R8 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2790 0 0 {name=l233 lab=DEGEN_8}
C {lab_pin.sym} 0 2850 0 0 {name=l234 lab=DEGEN_9}
C {lab_pin.sym} -20 2820 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2820 0 0 {name=R9 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2790 0 0 {name=l236 lab=DEGEN_9}
C {lab_pin.sym} 300 2850 0 0 {name=l237 lab=DEGEN_10}
C {lab_pin.sym} 280 2820 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2820 0 0 {name=R10 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2790 0 0 {name=l239 lab=DEGEN_10}
C {lab_pin.sym} 600 2850 0 0 {name=l240 lab=DEGEN_11}
C {lab_pin.sym} 580 2820 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2820 0 0 {name=R11 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2790 0 0 {name=l242 lab=DEGEN_11}
C {lab_pin.sym} 900 2850 0 0 {name=l243 lab=DEGEN_12}
C {lab_pin.sym} 880 2820 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2820 0 0 {name=R12 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2790 0 0 {name=l245 lab=DEGEN_12}
C {lab_pin.sym} 1200 2850 0 0 {name=l246 lab=DEGEN_13}
C {lab_pin.sym} 1180 2820 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2820 0 0 {name=R13 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2790 0 0 {name=l248 lab=DEGEN_13}
C {lab_pin.sym} 1500 2850 0 0 {name=l249 lab=DEGEN_14}
C {lab_pin.sym} 1480 2820 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 2820 0 0 {name=R14 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2790 0 0 {name=l251 lab=DEGEN_14}
C {lab_pin.sym} 1800 2850 0 0 {name=l252 lab=DEGEN_15}
C {lab_pin.sym} 1780 2820 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2820 0 0 {name=R15 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2790 0 0 {name=l254 lab=DEGEN_15}
C {lab_pin.sym} 2100 2850 0 0 {name=l255 lab=DEGEN_16}
C {lab_pin.sym} 2080 2820 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R16 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l257 lab=DEGEN_16}
C {lab_pin.sym} 0 3030 0 0 {name=l258 lab=DEGEN_17}
C {lab_pin.sym} -20 3000 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3000 0 0 {name=R17 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2970 0 0 {name=l260 lab=DEGEN_17}
C {lab_pin.sym} 300 3030 0 0 {name=l261 lab=DEGEN_18}
C {lab_pin.sym} 280 3000 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3000 0 0 {name=R18 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2970 0 0 {name=l263 lab=DEGEN_18}
C {lab_pin.sym} 600 3030 0 0 {name=l264 lab=DEGEN_19}
C {lab_pin.sym} 580 3000 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3000 0 0 {name=R19 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2970 0 0 {name=l266 lab=DEGEN_19}
C {lab_pin.sym} 900 3030 0 0 {name=l267 lab=DEGEN_20}
C {lab_pin.sym} 880 3000 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=R20 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l269 lab=DEGEN_20}
C {lab_pin.sym} 1200 3030 0 0 {name=l270 lab=DEGEN_21}
C {lab_pin.sym} 1180 3000 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3000 0 0 {name=R21 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l272 lab=DEGEN_21}
C {lab_pin.sym} 1500 3030 0 0 {name=l273 lab=DEGEN_22}
C {lab_pin.sym} 1480 3000 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3000 0 0 {name=R22 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2970 0 0 {name=l275 lab=DEGEN_22}
C {lab_pin.sym} 1800 3030 0 0 {name=l276 lab=DEGEN_23}
C {lab_pin.sym} 1780 3000 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3000 0 0 {name=R23 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2970 0 0 {name=l278 lab=DEGEN_23}
C {lab_pin.sym} 2100 3030 0 0 {name=l279 lab=DEGEN_24}
C {lab_pin.sym} 2080 3000 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3180 0 0 {name=R24 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3150 0 0 {name=l281 lab=DEGEN_24}
C {lab_pin.sym} 0 3210 0 0 {name=l282 lab=DEGEN_25}
C {lab_pin.sym} -20 3180 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3180 0 0 {name=R25 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3150 0 0 {name=l284 lab=DEGEN_25}
C {lab_pin.sym} 300 3210 0 0 {name=l285 lab=DEGEN_26}
C {lab_pin.sym} 280 3180 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3180 0 0 {name=R26 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3150 0 0 {name=l287 lab=DEGEN_26}
C {lab_pin.sym} 600 3210 0 0 {name=l288 lab=DEGEN_27}
C {lab_pin.sym} 580 3180 0 0 {name=l289 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3180 0 0 {name=R27 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3150 0 0 {name=l290 lab=DEGEN_27}
C {lab_pin.sym} 900 3210 0 0 {name=l291 lab=DEGEN_28}
C {lab_pin.sym} 880 3180 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3180 0 0 {name=R28 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3150 0 0 {name=l293 lab=DEGEN_28}
C {lab_pin.sym} 1200 3210 0 0 {name=l294 lab=DEGEN_29}
C {lab_pin.sym} 1180 3180 0 0 {name=l295 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3180 0 0 {name=R29 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3150 0 0 {name=l296 lab=DEGEN_29}
C {lab_pin.sym} 1500 3210 0 0 {name=l297 lab=DEGEN_30}
C {lab_pin.sym} 1480 3180 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3180 0 0 {name=R30 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3150 0 0 {name=l299 lab=DEGEN_30}
C {lab_pin.sym} 1800 3210 0 0 {name=l300 lab=DEGEN_31}
C {lab_pin.sym} 1780 3180 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3180 0 0 {name=R31 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3150 0 0 {name=l302 lab=DEGEN_31}
C {lab_pin.sym} 2100 3210 0 0 {name=l303 lab=DEGEN_32}
C {lab_pin.sym} 2080 3180 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3360 0 0 {name=R32 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3330 0 0 {name=l305 lab=DEGEN_32}
C {lab_pin.sym} 0 3390 0 0 {name=l306 lab=DEGEN_33}
C {lab_pin.sym} -20 3360 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3360 0 0 {name=R33 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3330 0 0 {name=l308 lab=DEGEN_33}
C {lab_pin.sym} 300 3390 0 0 {name=l309 lab=DEGEN_34}
C {lab_pin.sym} 280 3360 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3360 0 0 {name=R34 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3330 0 0 {name=l311 lab=DEGEN_34}
C {lab_pin.sym} 600 3390 0 0 {name=l312 lab=DEGEN_35}
C {lab_pin.sym} 580 3360 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3360 0 0 {name=R35 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3330 0 0 {name=l314 lab=DEGEN_35}
C {lab_pin.sym} 900 3390 0 0 {name=l315 lab=DEGEN_36}
C {lab_pin.sym} 880 3360 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3360 0 0 {name=R36 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3330 0 0 {name=l317 lab=DEGEN_36}
C {lab_pin.sym} 1200 3390 0 0 {name=l318 lab=DEGEN_37}
C {lab_pin.sym} 1180 3360 0 0 {name=l319 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3360 0 0 {name=R37 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3330 0 0 {name=l320 lab=DEGEN_37}
C {lab_pin.sym} 1500 3390 0 0 {name=l321 lab=DEGEN_38}
C {lab_pin.sym} 1480 3360 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3360 0 0 {name=R38 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3330 0 0 {name=l323 lab=DEGEN_38}
C {lab_pin.sym} 1800 3390 0 0 {name=l324 lab=DEGEN_39}
C {lab_pin.sym} 1780 3360 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3360 0 0 {name=R39 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3330 0 0 {name=l326 lab=DEGEN_39}
C {lab_pin.sym} 2100 3390 0 0 {name=l327 lab=DEGEN_40}
C {lab_pin.sym} 2080 3360 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3540 0 0 {name=R40 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3510 0 0 {name=l329 lab=DEGEN_40}
C {lab_pin.sym} 0 3570 0 0 {name=l330 lab=DEGEN_41}
C {lab_pin.sym} -20 3540 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3540 0 0 {name=R41 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3510 0 0 {name=l332 lab=DEGEN_41}
C {lab_pin.sym} 300 3570 0 0 {name=l333 lab=DEGEN_42}
C {lab_pin.sym} 280 3540 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3540 0 0 {name=R42 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3510 0 0 {name=l335 lab=DEGEN_42}
C {lab_pin.sym} 600 3570 0 0 {name=l336 lab=DEGEN_43}
C {lab_pin.sym} 580 3540 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3540 0 0 {name=R43 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3510 0 0 {name=l338 lab=DEGEN_43}
C {lab_pin.sym} 900 3570 0 0 {name=l339 lab=DEGEN_44}
C {lab_pin.sym} 880 3540 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3540 0 0 {name=R44 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3510 0 0 {name=l341 lab=DEGEN_44}
C {lab_pin.sym} 1200 3570 0 0 {name=l342 lab=DEGEN_45}
C {lab_pin.sym} 1180 3540 0 0 {name=l343 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3540 0 0 {name=R45 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3510 0 0 {name=l344 lab=DEGEN_45}
C {lab_pin.sym} 1500 3570 0 0 {name=l345 lab=DEGEN_46}
C {lab_pin.sym} 1480 3540 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3540 0 0 {name=R46 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3510 0 0 {name=l347 lab=DEGEN_46}
C {lab_pin.sym} 1800 3570 0 0 {name=l348 lab=DEGEN_47}
C {lab_pin.sym} 1780 3540 0 0 {name=l349 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3540 0 0 {name=R47 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3510 0 0 {name=l350 lab=DEGEN_47}
C {lab_pin.sym} 2100 3570 0 0 {name=l351 lab=DEGEN_48}
C {lab_pin.sym} 2080 3540 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3720 0 0 {name=R48 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3690 0 0 {name=l353 lab=DEGEN_48}
C {lab_pin.sym} 0 3750 0 0 {name=l354 lab=DEGEN_49}
C {lab_pin.sym} -20 3720 0 0 {name=l355 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3720 0 0 {name=R49 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3690 0 0 {name=l356 lab=DEGEN_49}
C {lab_pin.sym} 300 3750 0 0 {name=l357 lab=DEGEN_50}
C {lab_pin.sym} 280 3720 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3720 0 0 {name=R50 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3690 0 0 {name=l359 lab=DEGEN_50}
C {lab_pin.sym} 600 3750 0 0 {name=l360 lab=DEGEN_51}
C {lab_pin.sym} 580 3720 0 0 {name=l361 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3720 0 0 {name=R51 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3690 0 0 {name=l362 lab=DEGEN_51}
C {lab_pin.sym} 900 3750 0 0 {name=l363 lab=DEGEN_52}
C {lab_pin.sym} 880 3720 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3720 0 0 {name=R52 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3690 0 0 {name=l365 lab=DEGEN_52}
C {lab_pin.sym} 1200 3750 0 0 {name=l366 lab=DEGEN_53}
C {lab_pin.sym} 1180 3720 0 0 {name=l367 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3720 0 0 {name=R53 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3690 0 0 {name=l368 lab=DEGEN_53}
C {lab_pin.sym} 1500 3750 0 0 {name=l369 lab=DEGEN_54}
C {lab_pin.sym} 1480 3720 0 0 {name=l370 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3720 0 0 {name=R54 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3690 0 0 {name=l371 lab=DEGEN_54}
C {lab_pin.sym} 1800 3750 0 0 {name=l372 lab=DEGEN_55}
C {lab_pin.sym} 1780 3720 0 0 {name=l373 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3720 0 0 {name=R55 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3690 0 0 {name=l374 lab=DEGEN_55}
C {lab_pin.sym} 2100 3750 0 0 {name=l375 lab=DEGEN_56}
C {lab_pin.sym} 2080 3720 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=R56 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 0 {name=l377 lab=DEGEN_56}
C {lab_pin.sym} 0 3930 0 0 {name=l378 lab=DEGEN_57}
C {lab_pin.sym} -20 3900 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3900 0 0 {name=R57 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3870 0 0 {name=l380 lab=DEGEN_57}
C {lab_pin.sym} 300 3930 0 0 {name=l381 lab=DEGEN_58}
C {lab_pin.sym} 280 3900 0 0 {name=l382 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3900 0 0 {name=R58 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3870 0 0 {name=l383 lab=DEGEN_58}
C {lab_pin.sym} 600 3930 0 0 {name=l384 lab=DEGEN_59}
C {lab_pin.sym} 580 3900 0 0 {name=l385 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3900 0 0 {name=R59 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3870 0 0 {name=l386 lab=DEGEN_59}
C {lab_pin.sym} 900 3930 0 0 {name=l387 lab=DEGEN_60}
C {lab_pin.sym} 880 3900 0 0 {name=l388 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3900 0 0 {name=R60 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l389 lab=DEGEN_60}
C {lab_pin.sym} 1200 3930 0 0 {name=l390 lab=DEGEN_61}
C {lab_pin.sym} 1180 3900 0 0 {name=l391 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3900 0 0 {name=R61 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3870 0 0 {name=l392 lab=DEGEN_61}
C {lab_pin.sym} 1500 3930 0 0 {name=l393 lab=DEGEN_62}
C {lab_pin.sym} 1480 3900 0 0 {name=l394 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 3900 0 0 {name=R62 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3870 0 0 {name=l395 lab=DEGEN_62}
C {lab_pin.sym} 1800 3930 0 0 {name=l396 lab=DEGEN_63}
C {lab_pin.sym} 1780 3900 0 0 {name=l397 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3900 0 0 {name=R63 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3870 0 0 {name=l398 lab=DEGEN_63}
C {lab_pin.sym} 2100 3930 0 0 {name=l399 lab=DEGEN_64}
C {lab_pin.sym} 2080 3900 0 0 {name=l400 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4080 0 0 {name=R64 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4050 0 0 {name=l401 lab=DEGEN_64}
C {lab_pin.sym} 0 4110 0 0 {name=l402 lab=DEGEN_65}
C {lab_pin.sym} -20 4080 0 0 {name=l403 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 4080 0 0 {name=R65 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4050 0 0 {name=l404 lab=DEGEN_65}
C {lab_pin.sym} 300 4110 0 0 {name=l405 lab=DEGEN_66}
C {lab_pin.sym} 280 4080 0 0 {name=l406 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 4080 0 0 {name=R66 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4050 0 0 {name=l407 lab=DEGEN_66}
C {lab_pin.sym} 600 4110 0 0 {name=l408 lab=DEGEN_67}
C {lab_pin.sym} 580 4080 0 0 {name=l409 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 4080 0 0 {name=R67 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4050 0 0 {name=l410 lab=DEGEN_67}
C {lab_pin.sym} 900 4110 0 0 {name=l411 lab=DEGEN_68}
C {lab_pin.sym} 880 4080 0 0 {name=l412 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 4080 0 0 {name=R68 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4050 0 0 {name=l413 lab=DEGEN_68}
C {lab_pin.sym} 1200 4110 0 0 {name=l414 lab=DEGEN_69}
C {lab_pin.sym} 1180 4080 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4080 0 0 {name=R69 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4050 0 0 {name=l416 lab=DEGEN_69}
C {lab_pin.sym} 1500 4110 0 0 {name=l417 lab=DEGEN_70}
C {lab_pin.sym} 1480 4080 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 4080 0 0 {name=R70 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4050 0 0 {name=l419 lab=DEGEN_70}
C {lab_pin.sym} 1800 4110 0 0 {name=l420 lab=DEGEN_71}
C {lab_pin.sym} 1780 4080 0 0 {name=l421 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 4080 0 0 {name=R71 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4050 0 0 {name=l422 lab=DEGEN_71}
C {lab_pin.sym} 2100 4110 0 0 {name=l423 lab=DEGEN_72}
C {lab_pin.sym} 2080 4080 0 0 {name=l424 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4260 0 0 {name=R72 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4230 0 0 {name=l425 lab=DEGEN_72}
C {lab_pin.sym} 0 4290 0 0 {name=l426 lab=DEGEN_73}
C {lab_pin.sym} -20 4260 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 4260 0 0 {name=R73 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4230 0 0 {name=l428 lab=DEGEN_73}
C {lab_pin.sym} 300 4290 0 0 {name=l429 lab=DEGEN_74}
C {lab_pin.sym} 280 4260 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 4260 0 0 {name=R74 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4230 0 0 {name=l431 lab=DEGEN_74}
C {lab_pin.sym} 600 4290 0 0 {name=l432 lab=DEGEN_75}
C {lab_pin.sym} 580 4260 0 0 {name=l433 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 4260 0 0 {name=R75 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4230 0 0 {name=l434 lab=DEGEN_75}
C {lab_pin.sym} 900 4290 0 0 {name=l435 lab=DEGEN_76}
C {lab_pin.sym} 880 4260 0 0 {name=l436 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 4260 0 0 {name=R76 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4230 0 0 {name=l437 lab=DEGEN_76}
C {lab_pin.sym} 1200 4290 0 0 {name=l438 lab=DEGEN_77}
C {lab_pin.sym} 1180 4260 0 0 {name=l439 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4260 0 0 {name=R77 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4230 0 0 {name=l440 lab=DEGEN_77}
C {lab_pin.sym} 1500 4290 0 0 {name=l441 lab=DEGEN_78}
C {lab_pin.sym} 1480 4260 0 0 {name=l442 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 4260 0 0 {name=R78 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4230 0 0 {name=l443 lab=DEGEN_78}
C {lab_pin.sym} 1800 4290 0 0 {name=l444 lab=DEGEN_79}
C {lab_pin.sym} 1780 4260 0 0 {name=l445 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 4260 0 0 {name=R79 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4230 0 0 {name=l446 lab=DEGEN_79}
C {lab_pin.sym} 2100 4290 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 2080 4260 0 0 {name=l448 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=XI}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=XO}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=EN}
C {opin.sym} -300 0 0 0 {name=p5 lab=CLK}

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
T {4 units, so nUT ln 4 falls across R0 to R9.} 70 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R0 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 0 {name=l17 lab=DEGEN}
C {lab_pin.sym} 0 750 0 0 {name=l18 lab=DEGEN_1}
C {lab_pin.sym} -20 720 0 0 {name=l19 lab=VSS}
T {10 segments in series, 4.5 MOhm in all, sets about 7.5 nA.} 70 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l20 lab=DEGEN_1}
C {lab_pin.sym} 0 930 0 0 {name=l21 lab=DEGEN_2}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1050 0 0 {name=l23 lab=DEGEN_2}
C {lab_pin.sym} 0 1110 0 0 {name=l24 lab=DEGEN_3}
C {lab_pin.sym} -20 1080 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1230 0 0 {name=l26 lab=DEGEN_3}
C {lab_pin.sym} 0 1290 0 0 {name=l27 lab=DEGEN_4}
C {lab_pin.sym} -20 1260 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l29 lab=DEGEN_4}
C {lab_pin.sym} 0 1470 0 0 {name=l30 lab=DEGEN_5}
C {lab_pin.sym} -20 1440 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1620 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1590 0 0 {name=l32 lab=DEGEN_5}
C {lab_pin.sym} 0 1650 0 0 {name=l33 lab=DEGEN_6}
C {lab_pin.sym} -20 1620 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l35 lab=DEGEN_6}
C {lab_pin.sym} 0 1830 0 0 {name=l36 lab=DEGEN_7}
C {lab_pin.sym} -20 1800 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1980 0 0 {name=R7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1950 0 0 {name=l38 lab=DEGEN_7}
C {lab_pin.sym} 0 2010 0 0 {name=l39 lab=DEGEN_8}
C {lab_pin.sym} -20 1980 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2160 0 0 {name=R8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2130 0 0 {name=l41 lab=DEGEN_8}
C {lab_pin.sym} 0 2190 0 0 {name=l42 lab=DEGEN_9}
C {lab_pin.sym} -20 2160 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=R9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2310 0 0 {name=l44 lab=DEGEN_9}
C {lab_pin.sym} 0 2370 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -20 2340 0 0 {name=l46 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 180 0 0 {name=MA W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l85 lab=TAIL}
C {lab_pin.sym} 1220 210 0 0 {name=l86 lab=LEFT}
C {lab_pin.sym} 1180 180 0 0 {name=l87 lab=XO}
C {lab_pin.sym} 1220 180 0 0 {name=l88 lab=TAIL}
T {Input pair. Bulk on the source removes body effect and VDD coupling.} 1270 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
T {Estimated wire loads. The bias lines run about 40 um across the cell on met1.} 2400 -140 0 0 0.3 0.3 {}
C {capa.sym} 2400 0 0 0 {name=CW0 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 -30 0 0 {name=l165 lab=PBIAS}
C {lab_pin.sym} 2400 30 0 0 {name=l166 lab=VSS}
C {capa.sym} 2400 180 0 0 {name=CW1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 150 0 0 {name=l167 lab=NBIAS}
C {lab_pin.sym} 2400 210 0 0 {name=l168 lab=VSS}
C {capa.sym} 2400 360 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 330 0 0 {name=l169 lab=COMPARE}
C {lab_pin.sym} 2400 390 0 0 {name=l170 lab=VSS}
C {capa.sym} 2400 540 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 510 0 0 {name=l171 lab=TAIL}
C {lab_pin.sym} 2400 570 0 0 {name=l172 lab=VSS}
C {capa.sym} 2400 720 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 690 0 0 {name=l173 lab=CLK}
C {lab_pin.sym} 2400 750 0 0 {name=l174 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=XI}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=XO}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=EN}
C {opin.sym} -300 0 0 0 {name=p5 lab=CLK}

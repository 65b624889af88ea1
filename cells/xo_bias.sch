v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_bias             beta-multiplier current reference} -40 -1000 0 0 0.5 0.5 {}
T {Beta multiplier in weak inversion, 8.5 nA and 17 nA branches at tt, set by UT ln 8 across the res_high_po string.} -40 -930 0 0 0.3 0.3 {}
T {PBIAS and NBIAS are the core diodes, built of W 1 L 4 units, since pfet current does not scale with W.} -40 -900 0 0 0.3 0.3 {}
T {Cascodes on M2 and M3 hold every core drain against the supply, for the 1 % PBIAS unit limit.} -40 -870 0 0 0.3 0.3 {}
C {iopin.sym} -300 -700 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -660 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -580 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -300 -540 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -300 -500 0 0 {name=p5 lab=DBIAS}
C {opin.sym} -300 -460 0 0 {name=p6 lab=AWAKE}
T {Core} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -650 0 0 {name=M4A W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -620 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 480 -650 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 520 -680 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -650 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M4A and M4B, PBIAS diode of two W 1 L 4 units, 17 nA} 560 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -650 0 0 {name=M4B W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -620 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 680 -650 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 720 -680 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -650 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {second unit of the PBIAS diode} 760 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=M3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -620 0 0 {name=l9 sig_type=std_logic lab=PMID}
C {lab_pin.sym} -20 -650 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -680 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -650 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {M3 one unit, 8.5 nA into the NBIAS diode} 60 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3C W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l13 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -20 -500 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -530 0 0 {name=l15 sig_type=std_logic lab=PMID}
C {lab_pin.sym} 20 -500 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {M3C LVT self-cascode, its lower threshold leaves M3 0.4 V of drain} 60 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -350 0 0 {name=M1C W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l17 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -20 -350 0 0 {name=l18 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 20 -320 0 0 {name=l19 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 -350 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M1C LVT diode, cascode gate for M2C} 60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 -170 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M1 NBIAS diode, one W 1 L 4 unit at 8.5 nA} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -500 0 0 {name=M2C[1:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 480 -500 0 0 {name=l26 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 520 -470 0 0 {name=l27 sig_type=std_logic lab=NMID}
C {lab_pin.sym} 520 -500 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M2C LVT cascode of two W 1 L 4 units either side of M1C, holds M2 drain near NBIAS} 560 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=M2[15:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -380 0 0 {name=l29 sig_type=std_logic lab=NMID}
C {lab_pin.sym} 480 -350 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 520 -320 0 0 {name=l31 sig_type=std_logic lab=NRES}
C {lab_pin.sym} 520 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M2 16 W 1 L 4 units, twice the current of M1 at 16 times its width, about 75 mV on R} 560 -360 0 0 0.25 0.25 {}
T {R 160 segments of W 0.35 L 22.42, 3587 um in all for 8.5 nA with M2 of W 1 units, tap at the eightieth for the wake detector} 900 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 -650 0 0 {name=RA[79:0] W=0.35 L=22.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -680 0 0 {name=l33 sig_type=std_logic lab=NRES,RU[78:0]}
C {lab_pin.sym} 900 -620 0 0 {name=l34 sig_type=std_logic lab=RU[78:0],TAP}
C {lab_pin.sym} 880 -650 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -650 0 0 {name=RB[79:0] W=0.35 L=22.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -680 0 0 {name=l36 sig_type=std_logic lab=TAP,RL[78:0]}
C {lab_pin.sym} 1100 -620 0 0 {name=l37 sig_type=std_logic lab=RL[78:0],VSS}
C {lab_pin.sym} 1080 -650 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Start-up} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l63 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -20 100 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l65 sig_type=std_logic lab=ST1}
C {lab_pin.sym} 20 100 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {MS0 enable, keeps the injector off while disabled} 60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l67 sig_type=std_logic lab=ST1}
C {lab_pin.sym} -20 250 0 0 {name=l68 sig_type=std_logic lab=SENSEB}
C {lab_pin.sym} 20 280 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {MS1 injector, pulls PBIAS to VSS only while the wake detector reads asleep} 60 240 0 0 0.25 0.25 {}
T {DBIAS diode} 500 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MD0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l71 sig_type=std_logic lab=DBIAS}
C {lab_pin.sym} 480 100 0 0 {name=l72 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 520 70 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 100 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {one PBIAS unit, 8.5 nA} 560 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MD1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l75 sig_type=std_logic lab=DBIAS}
C {lab_pin.sym} 480 250 0 0 {name=l76 sig_type=std_logic lab=DBIAS}
C {lab_pin.sym} 520 280 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {DBIAS diode, one W 1 L 4 unit} 560 240 0 0 0.25 0.25 {}
T {Wake detector} 1000 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MA0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l79 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 980 100 0 0 {name=l80 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 70 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 100 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {pull-up, four PBIAS units in series, about 2.1 nA} 1060 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MA1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l83 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 980 250 0 0 {name=l84 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 220 0 0 {name=l85 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1020 250 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {series unit of the pull-up} 1060 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MA2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l87 sig_type=std_logic lab=AP3}
C {lab_pin.sym} 980 400 0 0 {name=l88 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 370 0 0 {name=l89 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 1020 400 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {series unit of the pull-up} 1060 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=MA3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 580 0 0 {name=l91 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 550 0 0 {name=l92 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1020 520 0 0 {name=l93 sig_type=std_logic lab=AP3}
C {lab_pin.sym} 1020 550 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {series unit of the pull-up} 1060 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MA4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l95 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 700 0 0 {name=l96 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1020 730 0 0 {name=l97 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 1020 700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {pull-down 4.3 nA times exp(-VTAP/UT), loses to the pull-up above about 0.6 of nominal} 1060 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=MA5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l99 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 980 850 0 0 {name=l100 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1020 880 0 0 {name=l101 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1020 850 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {second unit, source on the resistor tap} 1060 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MA6 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l103 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 1000 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 1030 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {holds SENSE low while disabled} 1060 990 0 0 0.25 0.25 {}
T {AWAKE output} 1600 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MI0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l107 sig_type=std_logic lab=SENSEB}
C {lab_pin.sym} 1580 100 0 0 {name=l108 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1620 70 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 100 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {first inverter, long channel for low crossing current} 1660 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MI1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l111 sig_type=std_logic lab=SENSEB}
C {lab_pin.sym} 1580 250 0 0 {name=l112 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1620 280 0 0 {name=l113 sig_type=std_logic lab=IS1}
C {lab_pin.sym} 1620 250 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {first inverter pull-down} 1660 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MI2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l115 sig_type=std_logic lab=IS1}
C {lab_pin.sym} 1580 400 0 0 {name=l116 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 430 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {starves the slow edge of SENSE to 8.5 nA} 1660 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MI3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l119 sig_type=std_logic lab=IS2}
C {lab_pin.sym} 1580 600 0 0 {name=l120 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 570 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {starves the rising AWAKE edge to 8.5 nA} 1660 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=MI4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 0 {name=l123 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 1580 750 0 0 {name=l124 sig_type=std_logic lab=SENSEB}
C {lab_pin.sym} 1620 720 0 0 {name=l125 sig_type=std_logic lab=IS2}
C {lab_pin.sym} 1620 750 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {second inverter pull-up} 1660 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MI5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l127 sig_type=std_logic lab=AWAKE}
C {lab_pin.sym} 1580 900 0 0 {name=l128 sig_type=std_logic lab=SENSEB}
C {lab_pin.sym} 1620 930 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {pulls AWAKE low while asleep or disabled} 1660 890 0 0 0.25 0.25 {}
T {Enable} 2200 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=ME0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l131 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2180 100 0 0 {name=l132 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 70 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 100 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {EN inverter, minimum size logic} 2260 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l135 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2180 250 0 0 {name=l136 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 280 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 250 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {EN inverter} 2260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 450 0 0 {name=MO0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 480 0 0 {name=l139 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2180 450 0 0 {name=l140 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 420 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 450 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {disabled, PBIAS to VDD} 2260 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MO1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l143 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2180 600 0 0 {name=l144 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 630 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {disabled, NBIAS to VSS} 2260 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 750 0 0 {name=MO2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 720 0 0 {name=l147 sig_type=std_logic lab=DBIAS}
C {lab_pin.sym} 2180 750 0 0 {name=l148 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 780 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 750 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {disabled, DBIAS to VSS} 2260 740 0 0 0.25 0.25 {}

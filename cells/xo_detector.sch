v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_detector          amplitude detector, valley against mean} 0 -1160 0 0 0.5 0.5 {}
T {Local PMOS bias. MNB 0.5/8 on DBIAS sinks 3.3 nA at tt through MNBS into the 1/4 diode MPD. MPU holds PB at VDD while EN is low, so every source is off.} 0 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -860 0 0 {name=MNB W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -890 0 0 {name=lMNBt lab=BS}
C {lab_pin.sym} -20 -860 0 0 {name=lMNBg lab=DBIAS}
C {lab_pin.sym} 20 -830 0 0 {name=lMNBb2 lab=VSS}
C {lab_pin.sym} 20 -860 0 0 {name=lMNBk lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -960 0 0 {name=MNBS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -990 0 0 {name=lMNBSt lab=PB}
C {lab_pin.sym} -20 -960 0 0 {name=lMNBSg lab=EN}
C {lab_pin.sym} 20 -930 0 0 {name=lMNBSb2 lab=BS}
C {lab_pin.sym} 20 -960 0 0 {name=lMNBSk lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1040 0 0 {name=MPD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 0 {name=lMPDt lab=VDD}
C {lab_pin.sym} -20 -1040 0 0 {name=lMPDg lab=PB}
C {lab_pin.sym} 20 -1010 0 0 {name=lMPDb2 lab=PB}
C {lab_pin.sym} 20 -1040 0 0 {name=lMPDk lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -1040 0 0 {name=MPU W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -1070 0 0 {name=lMPUt lab=VDD}
C {lab_pin.sym} 130 -1040 0 0 {name=lMPUg lab=EN}
C {lab_pin.sym} 170 -1010 0 0 {name=lMPUb2 lab=PB}
C {lab_pin.sym} 170 -1040 0 0 {name=lMPUk lab=VDD}
T {Valley follower. MV 0.84/8 with its body on its source carries about 2.8 nA from four 1/16 sources, so its current density is 9.5 times that of MM. Its 6.7 um2 of gate hold its threshold offset near 2 mV sigma, the largest single term of the threshold's spread at 0.42/4.} 400 -1100 0 0 0.25 0.25 {}
T {CV 3 pF holds VV. The follower only pulls down near the valley, so VV droops 21 mV per cycle between valleys. Four 19 x 19 units, since the kit draws at most 30 x 30.} 400 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1000 0 0 {name=MPV[3:0] W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -1030 0 0 {name=lMPV30t lab=VDD}
C {lab_pin.sym} 440 -1000 0 0 {name=lMPV30g lab=PB}
C {lab_pin.sym} 480 -970 0 0 {name=lMPV30b2 lab=VV}
C {lab_pin.sym} 480 -1000 0 0 {name=lMPV30k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -860 0 0 {name=MV W=0.84 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -890 0 0 {name=lMVt lab=VV}
C {lab_pin.sym} 440 -860 0 0 {name=lMVg lab=XI}
C {lab_pin.sym} 480 -830 0 0 {name=lMVb2 lab=VSS}
C {lab_pin.sym} 480 -860 0 0 {name=lMVk lab=VV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -860 0 0 {name=CV[3:0] model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -890 0 0 {name=lcva lab=VV}
C {lab_pin.sym} 600 -830 0 0 {name=lcvb lab=VSS}
T {Mean follower. MM 2/8 from one 1/16 source, at MV's length so that their thresholds track, and small so that its gate adds little load to XM. The density ratio of 9.5 and the comparator's built-in offset put the trip near an XI amplitude of 320 mV at tt.} 800 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1000 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -1030 0 0 {name=lcma lab=XM}
C {lab_pin.sym} 1140 -970 0 0 {name=lcmb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -860 0 0 {name=MPM W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -890 0 0 {name=lMPMt lab=VDD}
C {lab_pin.sym} 840 -860 0 0 {name=lMPMg lab=PB}
C {lab_pin.sym} 880 -830 0 0 {name=lMPMb2 lab=VM}
C {lab_pin.sym} 880 -860 0 0 {name=lMPMk lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 -760 0 0 {name=MM W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -790 0 0 {name=lMMt lab=VM}
C {lab_pin.sym} 840 -760 0 0 {name=lMMg lab=XM}
C {lab_pin.sym} 880 -730 0 0 {name=lMMb2 lab=VSS}
C {lab_pin.sym} 880 -760 0 0 {name=lMMk lab=VM}
T {Five-transistor comparator with NMOS inputs, which sit near 1 V. The mirror diode is eleven 1/4 units against one and MN2 is four 4/2 units against one, so OUT rises once Vm - Vv exceeds nUT ln(44).} 0 -660 0 0 0.25 0.25 {}
T {Tail 0.5/16 on DBIAS, 1.5 nA at tt, through the EN switch MNS. The comparator only follows VV's droop, so the mean path's tail takes the current saved here.} 0 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP1[10:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=lMP150t lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=lMP150g lab=MD}
C {lab_pin.sym} 20 -530 0 0 {name=lMP150b2 lab=MD}
C {lab_pin.sym} 20 -560 0 0 {name=lMP150k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=lMP2t lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=lMP2g lab=MD}
C {lab_pin.sym} 220 -530 0 0 {name=lMP2b2 lab=OUT}
C {lab_pin.sym} 220 -560 0 0 {name=lMP2k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=lMN1t lab=MD}
C {lab_pin.sym} -20 -440 0 0 {name=lMN1g lab=VM}
C {lab_pin.sym} 20 -410 0 0 {name=lMN1b2 lab=TAIL}
C {lab_pin.sym} 20 -440 0 0 {name=lMN1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MN2[3:0] W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=lMN2t lab=OUT}
C {lab_pin.sym} 180 -440 0 0 {name=lMN2g lab=VV}
C {lab_pin.sym} 220 -410 0 0 {name=lMN2b2 lab=TAIL}
C {lab_pin.sym} 220 -440 0 0 {name=lMN2k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=MNS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=lMNSt lab=TAIL}
C {lab_pin.sym} 80 -320 0 0 {name=lMNSg lab=EN}
C {lab_pin.sym} 120 -290 0 0 {name=lMNSb2 lab=TS}
C {lab_pin.sym} 120 -320 0 0 {name=lMNSk lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=MNT W=0.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=lMNTt lab=TS}
C {lab_pin.sym} 80 -220 0 0 {name=lMNTg lab=DBIAS}
C {lab_pin.sym} 120 -190 0 0 {name=lMNTb2 lab=VSS}
C {lab_pin.sym} 120 -220 0 0 {name=lMNTk lab=VSS}
T {Second stage: MIP 0.42/4 as a common-source PMOS on OUT, limited by the two-unit source MSP against the sink MSN 0.5/16 (1.9 nA at tt).} 500 -680 0 0 0.25 0.25 {}
T {It trips with OUT about 0.5 V below VDD, far from both OUT levels (the tail voltage, about 0.5 V, and VDD), so mismatch cannot decide it.} 500 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -560 0 0 {name=MSP[1:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -590 0 0 {name=lMSPt lab=VDD}
C {lab_pin.sym} 540 -560 0 0 {name=lMSPg lab=PB}
C {lab_pin.sym} 580 -530 0 0 {name=lMSPb2 lab=SP}
C {lab_pin.sym} 580 -560 0 0 {name=lMSPk lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -460 0 0 {name=MIP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -490 0 0 {name=lMIPt lab=SP}
C {lab_pin.sym} 540 -460 0 0 {name=lMIPg lab=OUT}
C {lab_pin.sym} 580 -430 0 0 {name=lMIPb2 lab=O1}
C {lab_pin.sym} 580 -460 0 0 {name=lMIPk lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=MSN W=0.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -290 0 0 {name=lMSNt lab=O1}
C {lab_pin.sym} 540 -260 0 0 {name=lMSNg lab=DBIAS}
C {lab_pin.sym} 580 -230 0 0 {name=lMSNb2 lab=VSS}
C {lab_pin.sym} 580 -260 0 0 {name=lMSNk lab=VSS}
T {AMP_OK = OUT and EN, as NOR(O1, ENB) of 0.42/1 devices. It is low whenever the detector is off or unbiased. After EN rises it may read high until the mean reference has settled, 2.0 ms to 3.1 ms at the corners, and the detector's valid-time row holds this within 3.8 ms.} 900 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -560 0 0 {name=MAP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -590 0 0 {name=lMAP1t lab=VDD}
C {lab_pin.sym} 940 -560 0 0 {name=lMAP1g lab=O1}
C {lab_pin.sym} 980 -530 0 0 {name=lMAP1b2 lab=Y1}
C {lab_pin.sym} 980 -560 0 0 {name=lMAP1k lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -460 0 0 {name=MAP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -490 0 0 {name=lMAP2t lab=Y1}
C {lab_pin.sym} 940 -460 0 0 {name=lMAP2g lab=ENB}
C {lab_pin.sym} 980 -430 0 0 {name=lMAP2b2 lab=AMP_OK}
C {lab_pin.sym} 980 -460 0 0 {name=lMAP2k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=MAN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -370 0 0 {name=lMAN1t lab=AMP_OK}
C {lab_pin.sym} 940 -340 0 0 {name=lMAN1g lab=O1}
C {lab_pin.sym} 980 -310 0 0 {name=lMAN1b2 lab=VSS}
C {lab_pin.sym} 980 -340 0 0 {name=lMAN1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -340 0 0 {name=MAN2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 0 {name=lMAN2t lab=AMP_OK}
C {lab_pin.sym} 1080 -340 0 0 {name=lMAN2g lab=ENB}
C {lab_pin.sym} 1120 -310 0 0 {name=lMAN2b2 lab=VSS}
C {lab_pin.sym} 1120 -340 0 0 {name=lMAN2k lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=MEP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 0 {name=lMEPt lab=VDD}
C {lab_pin.sym} 1280 -560 0 0 {name=lMEPg lab=EN}
C {lab_pin.sym} 1320 -530 0 0 {name=lMEPb2 lab=ENB}
C {lab_pin.sym} 1320 -560 0 0 {name=lMEPk lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=MEN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=lMENt lab=ENB}
C {lab_pin.sym} 1280 -440 0 0 {name=lMENg lab=EN}
C {lab_pin.sym} 1320 -410 0 0 {name=lMENb2 lab=VSS}
C {lab_pin.sym} 1320 -440 0 0 {name=lMENk lab=VSS}
T {Mean of XI} 2000 -1160 0 0 0.4 0.4 {}
T {Two transconductor followers in series, both on PB. The first one's current is an odd function of XI - XA, so the swing does not rectify, and the second one filters its ripple.} 2000 -1130 0 0 0.25 0.25 {}
T {A difference between the first one's saturated pull-up and pull-down currents becomes a mean error of pi/4 of the swing amplitude times that difference, so its mirror is large and its pair small.} 2000 -1110 0 0 0.25 0.25 {}
T {MTA six 1/8 units, about 8.5 nA at tt, so that the tail node's charge as it follows the XI valley is a small part of each cycle's current (design review P1)} 2000 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -960 0 0 {name=MTA[5:0] W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -990 0 0 {name=lMTAt lab=VDD}
C {lab_pin.sym} 1980 -960 0 0 {name=lMTAg lab=PB}
C {lab_pin.sym} 2020 -930 0 0 {name=lMTAb2 lab=TA}
C {lab_pin.sym} 2020 -960 0 0 {name=lMTAk lab=VDD}
T {MIA and MFA 1/4, small so that the tail node, which follows the XI valley, slews little charge} 2000 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -860 0 0 {name=MIA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -890 0 0 {name=lMIAt lab=TA}
C {lab_pin.sym} 2180 -860 0 0 {name=lMIAg lab=XI}
C {lab_pin.sym} 2220 -830 0 0 {name=lMIAb2 lab=DA}
C {lab_pin.sym} 2220 -860 0 0 {name=lMIAk lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -860 0 0 {name=MFA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -890 0 0 {name=lMFAt lab=TA}
C {lab_pin.sym} 2380 -860 0 0 {name=lMFAg lab=XA}
C {lab_pin.sym} 2420 -830 0 0 {name=lMFAb2 lab=XA}
C {lab_pin.sym} 2420 -860 0 0 {name=lMFAk lab=VDD}
T {MDA and MOA are four 4/20 in series each, 320 um2 for a ratio sigma under 1 %. The long stacks hold the ratio as XA moves with the XI mean.} 2000 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -720 0 0 {name=MDA1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -750 0 0 {name=lMDA1t lab=DA}
C {lab_pin.sym} 2180 -720 0 0 {name=lMDA1g lab=DA}
C {lab_pin.sym} 2220 -690 0 0 {name=lMDA1b2 lab=DA1}
C {lab_pin.sym} 2220 -720 0 0 {name=lMDA1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -620 0 0 {name=MDA2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -650 0 0 {name=lMDA2t lab=DA1}
C {lab_pin.sym} 2180 -620 0 0 {name=lMDA2g lab=DA}
C {lab_pin.sym} 2220 -590 0 0 {name=lMDA2b2 lab=DA2}
C {lab_pin.sym} 2220 -620 0 0 {name=lMDA2k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -520 0 0 {name=MDA3 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -550 0 0 {name=lMDA3t lab=DA2}
C {lab_pin.sym} 2180 -520 0 0 {name=lMDA3g lab=DA}
C {lab_pin.sym} 2220 -490 0 0 {name=lMDA3b2 lab=DA3}
C {lab_pin.sym} 2220 -520 0 0 {name=lMDA3k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -420 0 0 {name=MDA4 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 0 {name=lMDA4t lab=DA3}
C {lab_pin.sym} 2180 -420 0 0 {name=lMDA4g lab=DA}
C {lab_pin.sym} 2220 -390 0 0 {name=lMDA4b2 lab=VSS}
C {lab_pin.sym} 2220 -420 0 0 {name=lMDA4k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -720 0 0 {name=MOA1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -750 0 0 {name=lMOA1t lab=XA}
C {lab_pin.sym} 2380 -720 0 0 {name=lMOA1g lab=DA}
C {lab_pin.sym} 2420 -690 0 0 {name=lMOA1b2 lab=OA1}
C {lab_pin.sym} 2420 -720 0 0 {name=lMOA1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -620 0 0 {name=MOA2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -650 0 0 {name=lMOA2t lab=OA1}
C {lab_pin.sym} 2380 -620 0 0 {name=lMOA2g lab=DA}
C {lab_pin.sym} 2420 -590 0 0 {name=lMOA2b2 lab=OA2}
C {lab_pin.sym} 2420 -620 0 0 {name=lMOA2k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -520 0 0 {name=MOA3 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -550 0 0 {name=lMOA3t lab=OA2}
C {lab_pin.sym} 2380 -520 0 0 {name=lMOA3g lab=DA}
C {lab_pin.sym} 2420 -490 0 0 {name=lMOA3b2 lab=OA3}
C {lab_pin.sym} 2420 -520 0 0 {name=lMOA3k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -420 0 0 {name=MOA4 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -450 0 0 {name=lMOA4t lab=OA3}
C {lab_pin.sym} 2380 -420 0 0 {name=lMOA4g lab=DA}
C {lab_pin.sym} 2420 -390 0 0 {name=lMOA4b2 lab=VSS}
C {lab_pin.sym} 2420 -420 0 0 {name=lMOA4k lab=VSS}
T {CA four 20 x 20 units, about 3.3 pF, which holds XM's ripple under half its limit at ff with the sixfold tail} 2000 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -960 0 0 {name=CA[3:0] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -990 0 0 {name=lCAa lab=XA}
C {lab_pin.sym} 2600 -930 0 0 {name=lCAb lab=VSS}
T {MTB 1/16, about 0.5 nA, a pole near 1.2 kHz with CM that cuts XA's ripple more than 25 times} 2900 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -960 0 0 {name=MTB W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -990 0 0 {name=lMTBt lab=VDD}
C {lab_pin.sym} 2880 -960 0 0 {name=lMTBg lab=PB}
C {lab_pin.sym} 2920 -930 0 0 {name=lMTBb2 lab=TB}
C {lab_pin.sym} 2920 -960 0 0 {name=lMTBk lab=VDD}
T {MIB and MFB 2/8, offset about 2 mV sigma} 2900 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -860 0 0 {name=MIB W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -890 0 0 {name=lMIBt lab=TB}
C {lab_pin.sym} 3080 -860 0 0 {name=lMIBg lab=XA}
C {lab_pin.sym} 3120 -830 0 0 {name=lMIBb2 lab=DB}
C {lab_pin.sym} 3120 -860 0 0 {name=lMIBk lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -860 0 0 {name=MFB W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -890 0 0 {name=lMFBt lab=TB}
C {lab_pin.sym} 3280 -860 0 0 {name=lMFBg lab=XM}
C {lab_pin.sym} 3320 -830 0 0 {name=lMFBb2 lab=XM}
C {lab_pin.sym} 3320 -860 0 0 {name=lMFBk lab=VDD}
T {MDB and MOB two 4/16 in series each} 2900 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -720 0 0 {name=MDB1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -750 0 0 {name=lMDB1t lab=DB}
C {lab_pin.sym} 3080 -720 0 0 {name=lMDB1g lab=DB}
C {lab_pin.sym} 3120 -690 0 0 {name=lMDB1b2 lab=DB1}
C {lab_pin.sym} 3120 -720 0 0 {name=lMDB1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -620 0 0 {name=MDB2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -650 0 0 {name=lMDB2t lab=DB1}
C {lab_pin.sym} 3080 -620 0 0 {name=lMDB2g lab=DB}
C {lab_pin.sym} 3120 -590 0 0 {name=lMDB2b2 lab=VSS}
C {lab_pin.sym} 3120 -620 0 0 {name=lMDB2k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -720 0 0 {name=MOB1 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -750 0 0 {name=lMOB1t lab=XM}
C {lab_pin.sym} 3280 -720 0 0 {name=lMOB1g lab=DB}
C {lab_pin.sym} 3320 -690 0 0 {name=lMOB1b2 lab=OB1}
C {lab_pin.sym} 3320 -720 0 0 {name=lMOB1k lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -620 0 0 {name=MOB2 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -650 0 0 {name=lMOB2t lab=OB1}
C {lab_pin.sym} 3280 -620 0 0 {name=lMOB2g lab=DB}
C {lab_pin.sym} 3320 -590 0 0 {name=lMOB2b2 lab=VSS}
C {lab_pin.sym} 3320 -620 0 0 {name=lMOB2k lab=VSS}
C {iopin.sym} 1700 -1100 0 0 {name=pVDD lab=VDD}
C {iopin.sym} 1700 -1070 0 0 {name=pVSS lab=VSS}
C {ipin.sym} 1700 -1040 0 0 {name=pXI lab=XI}
C {ipin.sym} 1700 -1010 0 0 {name=pEN lab=EN}
C {ipin.sym} 1700 -980 0 0 {name=pDBIAS lab=DBIAS}
C {opin.sym} 1700 -950 0 0 {name=pAMP_OK lab=AMP_OK}
T {Bypasses. PB to VDD and DBIAS to VSS, so that XI, TA or a clock coupling a fraction of a femtofarad moves the tail currents by well under 1 % (design review P2 and P3).} 1100 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -960 0 0 {name=CPB[3:0] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -990 0 0 {name=lCPBa lab=PB}
C {lab_pin.sym} 1200 -930 0 0 {name=lCPBb lab=VDD}
T {CPB four 20 x 20 units, about 3.3 pF, a corner near 7 kHz with MPD} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -960 0 0 {name=CDB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -990 0 0 {name=lCDBa lab=DBIAS}
C {lab_pin.sym} 1400 -930 0 0 {name=lCDBb lab=VSS}
T {CDB 20 x 20 about 0.8 pF} 1100 -1060 0 0 0.25 0.25 {}

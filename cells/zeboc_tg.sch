v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p0 lab=IN}
C {devices/opin.sym} -600 -280 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=TRK}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=TRKB}
C {devices/iopin.sym} -600 -220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.25 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 lab=OUT}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=PW}
T {Signal NMOS, 10/0.25, 4 fingers, drain (OUT) shared in the middle to keep the top-plate junction small. Gate G bootstrapped to IN + 0.85 VDD while tracking, so its Vgs and channel charge do not follow the input (design review R3). Own p-well PW in a deep n-well (PW on IN in track, on VSS in hold): no body effect. L 0.25 and W 10 kept from the plain gate, whose tt sampler SFDR they set (injection grows with area)} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l4 lab=IN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l6 lab=TRKB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l7 lab=NW}
T {Signal PMOS, 16/0.15, 4 fingers, drain (OUT) in the middle. Own n-well NW on IN in track, on VDD in hold. It helps the NMOS in the upper range and turns off first at hold entry (TRKB rises before G falls), so the bootstrapped NMOS sets the sampling instant} 1660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MWH L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=NW}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=TRK}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=VDD}
T {Hold: NW to VDD. 4 um: holds NW within tens of mV of VDD against MP's gate (TRKB) edge at hold entry (0.84 um let NW reach 2.06 V at ff_hot, R4)} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MWTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l12 lab=IN}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l13 lab=NW}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l14 lab=TRKB}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l15 lab=NW}
T {Track: NW to IN, upper range. Small: it only charges NW (tens of fF)} 1660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MWTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16 lab=NW}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=IN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=TRK}
C {devices/lab_pin.sym} 20 400 0 1 {name=l19 lab=VSS}
T {Track: NW to IN, lower range. lvt minimum width} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MPWL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l20 lab=PW}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l22 lab=TD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l23 lab=VSS}
T {Hold: PW to VSS (in the substrate). Gate TD (delayed): PW leaves IN only after G has fallen, so the end of G's fall, coupled through MN's gate, cannot push PW below VSS (with TRKB here PW dipped to -0.07 V at ff_hot, R4). 0.84 um} 1660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MPWTN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l24 lab=PW}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=IN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 20 600 0 1 {name=l27 lab=PW}
T {Track: PW to IN. Gate on G, not TRK: PW stays on IN until G has fallen at hold entry (with TRK, PW reached VSS while G was still high: 2.3 V gate to body on MN at ff_hot, R4). lvt, in PW} 60 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPWTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l28 lab=IN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l29 lab=PW}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l30 lab=TRKB}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l31 lab=VDD}
T {Track: PW to IN, upper range (n-well on VDD). Small: it only charges PW} 1660 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32 lab=CB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=TD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l35 lab=VSS}
T {Bootstrap: C bottom plate CB to VSS in hold. Gate TD (TRK inverted and delayed, MDN/MDP/MDC) holds CB at VSS while G charges from the capacitor at track start: released with TRKB, CB was pushed to -0.2 V by that charge. 2 um holds it within tens of mV} 60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l37 lab=CT}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l39 lab=CT}
T {Bootstrap: C top plate CT to VDD in hold (gate G low); off in track (gate G = CT). Well on CT, which rises to IN + VDD. 1 um recharges 0.21 pF in a few ns of the 781 ns hold} 1660 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MB3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l40 lab=CT}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l41 lab=G}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=NP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l43 lab=CT}
T {Bootstrap: CT to G in track (gate NP = IN, Vgs = -VDD). Well on CT. 0.84 um: G rises in about 1 ns; 2 um drew G's charge so fast that MB1 could not hold CB (R4)} 60 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l44 lab=CB}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l45 lab=IN}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l47 lab=PW}
T {Bootstrap: CB to IN in track (gate G): lifts CT to IN + VDD. In PW, so gate to body stays at VDD. 2 um: CB follows IN within the track phase} 1660 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l48 lab=NP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l49 lab=CB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l51 lab=PW}
T {Bootstrap: NP to CB (= IN) in track, so MB3 sees Vgs = -VDD, never more (R4). In PW. Minimum} 60 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l52 lab=NP}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l53 lab=CB}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l54 lab=TRK}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l55 lab=VSS}
T {Bootstrap start: TRK pulls NP to CB (still at VSS) so MB3 turns on and G starts to rise. 1 um holds NP near VSS while CT, falling as G charges, couples into it through MB3 (0.42 um let NP dip 0.15 V, R4)} 1660 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MB7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l57 lab=NP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l58 lab=TRK}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l59 lab=VDD}
T {Bootstrap: NP to VDD in hold, MB3 off. NP never exceeds VDD (IN in track). Minimum} 60 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l60 lab=MID}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l62 lab=TRKB}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l63 lab=VSS}
T {G to VSS in hold, through the cascode MG2. 1 um: G falls in about 0.3 ns at hold entry} 1660 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MG2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l64 lab=G}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l65 lab=MID}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l67 lab=MID}
T {Cascode (gate VDD) between G (up to IN + VDD, 3.3 V at ff_hot) and MG1: MG1 sees at most VDD (R4). Own p-well on MID. 2 um, twice MG1: MID follows G down at hold entry (at 1 um MID fell first, 2.1 V across MG2)} 60 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MGP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l69 lab=MID}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l70 lab=TRKB}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l71 lab=VDD}
T {Track: MID to VDD, so MG2 has VDD on its source and sees at most IN across it (floating MID left MG2 2.1 V at track start)} 1660 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l72 lab=TD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l74 lab=TRK}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l75 lab=VSS}
T {TD = TRK inverted and delayed about 1 ns (L 0.5 into MDC) for MB1 and MPWL} 60 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l77 lab=TD}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l78 lab=TRK}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l79 lab=VDD}
T {as MDN} 1660 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MDC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l82 lab=TD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l83 lab=VSS}
T {MOS capacitor on TD (about 70 fF): sets the delay with MDN/MDP and takes up their gate-drain kick at the edges of TRK (an unloaded L = 1 inverter overshot its rails by 0.44 V, R4)} 60 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l84 lab=CT}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l85 lab=CB}
T {Bootstrap capacitor, cap_mim_m3_1 10 x 10 um (0.21 pF tt), top plate CT. Charged to VDD in hold; in track it sits between IN and G, so G = IN + VDD * C/(C + C_G), about IN + 0.85 VDD with the 35 to 40 fF on G. Its plates float up to IN + VDD; the capacitor itself sees VDD} 60 2180 0 0 0.15 0.15 {}
T {Top-plate sampling switch: nfet_01v8_lvt in parallel with pfet_01v8, on while TRK = 1 (TRKB its complement). The NMOS gate is bootstrapped (design review R3): a capacitor charged to VDD while holding lifts G to IN + 0.85 VDD while tracking. No device sees much more than VDD across any two terminals (R4): the boosted node reaches VSS only through the cascode MG2, and every device whose gate is G sits in PW, which follows IN. Both bodies of the signal devices are switched: on IN while tracking, on the rails while holding. MN, MB4, MB5 and MPWTN sit in PW, MG2 in its own p-well, each inside a deep n-well on VDD; MP, MWTP share NW; MB2, MB3 share an n-well on CT.} -600 -560 0 0 0.2 0.2 {}
T {Sequence. Hold entry: TRK falls; TRKB rises (MP off), MG1 pulls G down through MG2 (MN off: the sampling instant), MB7 pulls NP up, TD rises about 1 ns later and MB1 takes CB, MPWL takes PW, to VSS; MB2 recharges C to VDD. Track entry: TRK rises, MB6 pulls NP to CB (held at VSS by MB1 until TD falls), MB3 joins G to CT, MB4 lifts CB to IN and so CT and G to IN + VDD; MB5 keeps NP on CB. In power-down TRK is low (switch off, C charged).} -600 -490 0 0 0.2 0.2 {}

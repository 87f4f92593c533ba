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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN L=0.25 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l0 lab=OUT}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=TRK}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=PW}
T {Signal NMOS, 10/0.25, 4 fingers, drain (OUT) shared in the middle to keep the top-plate junction small. Own p-well in deep n-well (PW on IN in track, on VSS in hold): no body effect, so it conducts up to 1.0 V at ss_cold, 1.62 V. L 0.25: at ss_cold a longer L has a lower Vt (0.35 halves Ron at 1.0 V against 0.15), but at tt the held error from its channel charge grows faster than its area; 0.25 gave the best tt and ss sampler SFDR together (track bench). W: tt SFDR falls about 6 dB per doubling of switch width (injection), ss SFDR rises about 6 dB (Ron)} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=TRKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=NW}
T {Signal PMOS, 16/0.15, 4 fingers, drain (OUT) in the middle. Own n-well NW on IN in track (no body effect), on VDD in hold. L 0.15: pfet_01v8 Vt rises with L (0.97 V at 0.15, 1.09 V at 0.35, ss_cold), so minimum L. W 16: carries the upper half and the ss dead band at 1.0 V; 1.6x the NMOS width for about equal Ron at 1.1 V and 0.9 V at ss_hot} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MWH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l9 lab=NW}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=TRK}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l11 lab=VDD}
T {Hold: NW to VDD (own n-well on VDD). Off p+ junctions then stay reverse biased while IN and the held top plate move apart, and the input no longer couples to OUT through the well. Minimum: NW holds only the junctions of MP (about 20 fF)} 660 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MWTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l12 lab=IN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l13 lab=NW}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=TRKB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l15 lab=NW}
T {Track: NW to IN, upper range. Small: it only charges NW (tens of fF), tau below 10 ns at 1.0 V, ss_cold} 660 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MWTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=NW}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=IN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=TRK}
C {devices/lab_pin.sym} 620 0 0 1 {name=l19 lab=VSS}
T {Track: NW to IN, lower range. lvt minimum width} 660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MPWL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l20 lab=PW}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=TRKB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l23 lab=VSS}
T {Hold: PW to VSS (in the substrate, body VSS). Minimum: PW holds only the junctions of MN} 660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MPWTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l24 lab=PW}
C {devices/lab_pin.sym} 620 430 0 1 {name=l25 lab=IN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 lab=TRK}
C {devices/lab_pin.sym} 620 400 0 1 {name=l27 lab=PW}
T {Track: PW to IN, lower range (in PW). lvt minimum width} 660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPWTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l28 lab=IN}
C {devices/lab_pin.sym} 620 630 0 1 {name=l29 lab=PW}
C {devices/lab_pin.sym} 580 600 0 0 {name=l30 lab=TRKB}
C {devices/lab_pin.sym} 620 600 0 1 {name=l31 lab=VDD}
T {Track: PW to IN, upper range (n-well on VDD). Small: it only charges PW} 660 580 0 0 0.15 0.15 {}
T {Top-plate sampling switch: nfet_01v8_lvt in parallel with pfet_01v8, on while TRK = 1 (TRKB its complement). No bootstrapping. Both bodies are switched: on IN while tracking (no body effect where the 1.62 V, ss dead band is), on the rails while holding (no forward-biased junction, no input coupling into the held plate). MN sits in its own p-well inside a deep n-well on VDD; MP and the tie MWTP share n-well NW; MWH and MPWTP sit in an n-well on VDD.} -600 -520 0 0 0.2 0.2 {}
T {Ron of one switch, DC sweep of IN at 0.5 to 1.3 V with OUT 1 mV above it (build-only deck): ss_cold 174 to 2051 ohm (dRon 1.88 kohm, peak at 1.0 V), ss_hot 262 to 585 (323), tt 162 to 387 (226), ff_hot 153 to 222 (69). dRon <= 90 ohm at ss_cold would take about 20x these widths, and at tt the held error from channel charge grows with width (track bench): the specified devices without bootstrapping do not reach it. Track: (2051 + 50) ohm x 4.1 pF = 8.6 ns at ss_cold, 25 time constants in 219 ns.} -600 -460 0 0 0.2 0.2 {}

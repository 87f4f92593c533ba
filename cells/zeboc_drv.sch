v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p0 lab=IN}
C {devices/opin.sym} -400 -180 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VREFP}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VREFN}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l0 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
T {pre-driver pull-up: 2x the NMOS for equal edges; drives one output stage gate (~3 fF). L 0.3, not 0.15: 156 unit pre-drivers leaked 3.3 uA in power-down at ff_hot; 0.43 uA at L 0.3, settling unchanged} 60 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l4 lab=G}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
T {pre-driver pull-down: minimum width; L 0.3 for leakage, as the pull-up} 60 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP2 L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l8 lab=VREFP}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l11 lab=VREFP}
T {output pull-up to VREFP: lvt, n-well on VREFP (F8); Vsg = 1.0 V only. L 0.35 is the lvt minimum. One unit drives 16 Cu (42 fF): its edge settles to Vref/1920 in 4.3 ns at tt, 7.5 ns at ss_cold (drv_edge)} 660 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 620 130 0 1 {name=l13 lab=VREFN}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 620 100 0 1 {name=l15 lab=VSS}
T {output pull-down to VREFN: full VDD gate drive, minimum width is enough} 660 80 0 0 0.15 0.15 {}
T {Unit bottom-plate driver for 16 Cu. IN = 1 puts OUT on VREFP. The core scales it with m = units/16 (at least 1) so every group settles with the same time constant.} -400 -320 0 0 0.2 0.2 {}

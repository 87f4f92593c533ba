v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -600 -380 0 0 {name=p1 lab=INN}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -320 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -600 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -280 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l0 lab=TL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 430 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l3 lab=VSS}
T {tail switch, minimum width: it starves the pair so that it integrates near weak inversion (gm/Id 16 at tt, 20 at ss_cold, 14 at ff_hot), which lowers the noise and stretches the integration window to 1.4 to 2.7 ns; resolve 4.2 ns at ss_cold (a 2 um tail integrated in ~0.3 ns, for an estimated 0.30 to 0.36 mV of noise)} 70 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 300 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l4 lab=DP}
C {devices/lab_pin.sym} -320 300 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} -280 330 0 1 {name=l6 lab=TL}
C {devices/lab_pin.sym} -280 300 0 1 {name=l7 lab=VSS}
T {input pair, lvt for CM 0.9 V at 1.62 V ss_cold. W 16 (4 x 4 um): gm/Id 14 to 20 at 30 to 60 uA, near weak inversion. L 0.5: area 8 um2 gives ~2.4 mV of the offset sigma, and the lvt Vt is lower at 0.5 than at 0.15 (reverse short channel); gate ~70 fF} -230 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l8 lab=DN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 320 330 0 1 {name=l10 lab=TL}
C {devices/lab_pin.sym} 320 300 0 1 {name=l11 lab=VSS}
T {input pair, as M1} 370 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l12 lab=LP}
C {devices/lab_pin.sym} -320 100 0 0 {name=l13 lab=LN}
C {devices/lab_pin.sym} -280 130 0 1 {name=l14 lab=DP}
C {devices/lab_pin.sym} -280 100 0 1 {name=l15 lab=VSS}
T {cross-coupled NMOS: turns on once DP falls by Vtn (~0.75 V with body effect) and starts the regeneration. W 2 L 0.3 (0.6 um2): at 1/0.15 its mismatch, divided by the integration gain (~8), was ~2.4 mV of the offset sigma; now ~1.2 mV, for ~0.2 ns} -230 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l16 lab=LN}
C {devices/lab_pin.sym} 280 100 0 0 {name=l17 lab=LP}
C {devices/lab_pin.sym} 320 130 0 1 {name=l18 lab=DN}
C {devices/lab_pin.sym} 320 100 0 1 {name=l19 lab=VSS}
T {cross-coupled NMOS, as M3} 370 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l21 lab=LN}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l22 lab=LP}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l23 lab=VDD}
T {cross-coupled PMOS: restores the winning latch node to VDD. It turns on only after LP/LN fall by |Vtp|, so its mismatch adds nothing measurable to the offset (a 4x larger PMOS left sigma unchanged in 30 draws); 1 um keeps LP/LN small} -230 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l25 lab=LP}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l26 lab=LN}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l27 lab=VDD}
T {cross-coupled PMOS, as M5} 370 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l29 lab=CLK}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l30 lab=LP}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l31 lab=VDD}
T {latch node precharge: minimum, LP is ~10 fF and the reset phase is 31 ns} -530 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l34 lab=LN}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l35 lab=VDD}
T {latch node precharge, as MR1} 670 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} -620 100 0 0 {name=l37 lab=CLK}
C {devices/lab_pin.sym} -580 130 0 1 {name=l38 lab=DP}
C {devices/lab_pin.sym} -580 100 0 1 {name=l39 lab=VDD}
T {integration node precharge: 2x minimum for ~110 fF, back to VDD within ~2 ns of the 31 ns reset at ss_cold} -530 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 620 130 0 1 {name=l42 lab=DN}
C {devices/lab_pin.sym} 620 100 0 1 {name=l43 lab=VDD}
T {integration node precharge, as MR3} 670 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=MC1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 270 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -620 300 0 0 {name=l45 lab=DP}
C {devices/lab_pin.sym} -580 330 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -580 300 0 1 {name=l47 lab=VSS}
T {integration capacitor, MOS gate in inversion while DP > 1 V (~80 fF of the ~100 fF on DP). It sets the integration time and so the noise, ~ sqrt(4kT gamma / (gm T_int)): 0.11 to 0.19 mV over the corners against 0.3} -530 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MC2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l49 lab=DN}
C {devices/lab_pin.sym} 620 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l51 lab=VSS}
T {integration capacitor, as MC1} 670 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} -620 800 0 0 {name=l53 lab=LP}
C {devices/lab_pin.sym} -580 830 0 1 {name=l54 lab=SP}
C {devices/lab_pin.sym} -580 800 0 1 {name=l55 lab=VDD}
T {inverters on LP and LN: the latch nodes see the same load whatever the held state (a NAND on LP directly gave a state-dependent load and a memory offset above 0.78 mV); PMOS 2x so that the inverter trips early on the falling latch node} -530 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1000 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 970 0 1 {name=l56 lab=SP}
C {devices/lab_pin.sym} -620 1000 0 0 {name=l57 lab=LP}
C {devices/lab_pin.sym} -580 1030 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -580 1000 0 1 {name=l59 lab=VSS}
T {inverter pull-down, minimum} -530 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l61 lab=LN}
C {devices/lab_pin.sym} 620 830 0 1 {name=l62 lab=RN}
C {devices/lab_pin.sym} 620 800 0 1 {name=l63 lab=VDD}
T {inverter on LN, as MI1} 670 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l64 lab=RN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l65 lab=LN}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l67 lab=VSS}
T {inverter pull-down, minimum} 670 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} -320 800 0 0 {name=l69 lab=RN}
C {devices/lab_pin.sym} -280 830 0 1 {name=l70 lab=QA}
C {devices/lab_pin.sym} -280 800 0 1 {name=l71 lab=VDD}
T {NOR SR latch, Q = NOR(RN, QB): Q = 1 when INP won. Series PMOS 2x minimum; SP and RN are both low through the reset phase, so Q and QB hold the decision} -230 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=MA2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 870 0 1 {name=l72 lab=QA}
C {devices/lab_pin.sym} -320 900 0 0 {name=l73 lab=QB}
C {devices/lab_pin.sym} -280 930 0 1 {name=l74 lab=Q}
C {devices/lab_pin.sym} -280 900 0 1 {name=l75 lab=VDD}
T {NOR series PMOS, as MA1} -230 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1050 0 0 {name=MA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1020 0 1 {name=l76 lab=Q}
C {devices/lab_pin.sym} -320 1050 0 0 {name=l77 lab=RN}
C {devices/lab_pin.sym} -280 1080 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -280 1050 0 1 {name=l79 lab=VSS}
T {NOR pull-down, minimum} -230 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1150 0 0 {name=MA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1120 0 1 {name=l80 lab=Q}
C {devices/lab_pin.sym} -320 1150 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} -280 1180 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -280 1150 0 1 {name=l83 lab=VSS}
T {NOR pull-down, minimum} -230 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l85 lab=SP}
C {devices/lab_pin.sym} 320 830 0 1 {name=l86 lab=QBA}
C {devices/lab_pin.sym} 320 800 0 1 {name=l87 lab=VDD}
T {NOR SR latch, QB = NOR(SP, Q); mirror of MA1 to MA4} 370 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l88 lab=QBA}
C {devices/lab_pin.sym} 280 900 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 320 930 0 1 {name=l90 lab=QB}
C {devices/lab_pin.sym} 320 900 0 1 {name=l91 lab=VDD}
T {NOR series PMOS, as MB1} 370 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l92 lab=QB}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l93 lab=SP}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l95 lab=VSS}
T {NOR pull-down, minimum} 370 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l96 lab=QB}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l99 lab=VSS}
T {NOR pull-down, minimum} 370 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1300 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1270 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} -320 1300 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} -280 1330 0 1 {name=l102 lab=OUTP}
C {devices/lab_pin.sym} -280 1300 0 1 {name=l103 lab=VDD}
T {output buffer OUTP = not QB: isolates the latch from the ~5 fF logic input and wire; PMOS 2x for equal edges, ~0.1 ns into 5 fF} -230 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1400 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1370 0 1 {name=l104 lab=OUTP}
C {devices/lab_pin.sym} -320 1400 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} -280 1430 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -280 1400 0 1 {name=l107 lab=VSS}
T {output buffer pull-down, minimum} -230 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MO3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l110 lab=OUTN}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l111 lab=VDD}
T {output buffer OUTN = not Q, as MO1} 370 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l112 lab=OUTN}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l113 lab=Q}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l115 lab=VSS}
T {output buffer pull-down, minimum} 370 1380 0 0 0.15 0.15 {}
T {StrongARM latch comparator. CLK low: MR1 to MR4 precharge DP, DN, LP, LN to VDD, the tail is off, no static current. CLK high: the pair integrates INP - INN on DP/DN (MC1, MC2), M3 to M6 regenerate; INP > INN pulls LP low, so SP rises, QB falls, Q and OUTP rise. The NOR latch holds OUTP/OUTN through the reset phase.} -600 -560 0 0 0.2 0.2 {}

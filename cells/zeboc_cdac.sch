v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=TOPP}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=TOPN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=BP11}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=BP10}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=BP9}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=BP8}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=BP7}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=BP6}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=BP5}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=BP4}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=BP3}
C {devices/ipin.sym} -400 -180 0 0 {name=p11 lab=BP2}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=BP1}
C {devices/ipin.sym} -400 -140 0 0 {name=p13 lab=BP0}
C {devices/ipin.sym} -400 -120 0 0 {name=p14 lab=BN11}
C {devices/ipin.sym} -400 -100 0 0 {name=p15 lab=BN10}
C {devices/ipin.sym} -400 -80 0 0 {name=p16 lab=BN9}
C {devices/ipin.sym} -400 -60 0 0 {name=p17 lab=BN8}
C {devices/ipin.sym} -400 -40 0 0 {name=p18 lab=BN7}
C {devices/ipin.sym} -400 -20 0 0 {name=p19 lab=BN6}
C {devices/ipin.sym} -400 0 0 0 {name=p20 lab=BN5}
C {devices/ipin.sym} -400 20 0 0 {name=p21 lab=BN4}
C {devices/ipin.sym} -400 40 0 0 {name=p22 lab=BN3}
C {devices/ipin.sym} -400 60 0 0 {name=p23 lab=BN2}
C {devices/ipin.sym} -400 80 0 0 {name=p24 lab=BN1}
C {devices/ipin.sym} -400 100 0 0 {name=p25 lab=BN0}
C {devices/ipin.sym} -400 120 0 0 {name=p26 lab=BPA}
C {devices/ipin.sym} -400 140 0 0 {name=p27 lab=BPB}
C {devices/ipin.sym} -400 160 0 0 {name=p28 lab=BNA}
C {devices/ipin.sym} -400 180 0 0 {name=p29 lab=BNB}
C {devices/iopin.sym} -400 200 0 0 {name=p30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP11 model=cap_mim_m3_1 W=1 L=1 MF=480 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l100 lab=TOPP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l101 lab=BP11}
T {480 units: group x11, weight 480 (1.0 um unit, 2.65 fF tt)} 20 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CP10 model=cap_mim_m3_1 W=1 L=1 MF=256 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l102 lab=TOPP}
C {devices/lab_pin.sym} 160 30 0 0 {name=l103 lab=BP10}
T {256 units: group x10, weight 256 (1.0 um unit, 2.65 fF tt)} 180 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CP9 model=cap_mim_m3_1 W=1 L=1 MF=136 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l104 lab=TOPP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l105 lab=BP9}
T {136 units: group x9, weight 136 (1.0 um unit, 2.65 fF tt)} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP8 model=cap_mim_m3_1 W=1 L=1 MF=72 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l106 lab=TOPP}
C {devices/lab_pin.sym} 480 30 0 0 {name=l107 lab=BP8}
T {72 units: group x8, weight 72 (1.0 um unit, 2.65 fF tt)} 500 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CP7 model=cap_mim_m3_1 W=1 L=1 MF=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l108 lab=TOPP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l109 lab=BP7}
T {40 units: group x7, weight 40 (1.0 um unit, 2.65 fF tt)} 660 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP6 model=cap_mim_m3_1 W=1 L=1 MF=22 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l110 lab=TOPP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l111 lab=BP6}
T {22 units: group x6, weight 22 (1.0 um unit, 2.65 fF tt)} 820 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CP5 model=cap_mim_m3_1 W=1 L=1 MF=12 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l112 lab=TOPP}
C {devices/lab_pin.sym} 960 30 0 0 {name=l113 lab=BP5}
T {12 units: group x5, weight 12 (1.0 um unit, 2.65 fF tt)} 980 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CP4 model=cap_mim_m3_1 W=1 L=1 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l114 lab=TOPP}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l115 lab=BP4}
T {6 units: group x4, weight 6 (1.0 um unit, 2.65 fF tt)} 1140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CP3 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l116 lab=TOPP}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l117 lab=BP3}
T {4 units: group x3, weight 4 (1.0 um unit, 2.65 fF tt)} 1300 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CP2 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l118 lab=TOPP}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l119 lab=BP2}
T {2 units: group x2, weight 2 (1.0 um unit, 2.65 fF tt)} 1460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CP1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l120 lab=TOPP}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l121 lab=BP1}
T {1 units: group x1, weight 1 (1.0 um unit, 2.65 fF tt)} 1620 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=CP0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l122 lab=TOPP}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l123 lab=BP0}
T {1 units: group x0, weight 1 (1.0 um unit, 2.65 fF tt)} 1780 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CPA model=cap_mim_m3_1 W=1 L=1 MF=63 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l124 lab=TOPP}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l125 lab=BPA}
T {offset half A: 63 units on this side, 64 on N: injection (63 + 64 + 64 + 64)/2 = 127.5 LSB, about 1/16 FS} 1940 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CPB model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l126 lab=TOPP}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l127 lab=BPB}
T {offset half B: 64 units, mirror of A} 2100 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=CPV model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l156 lab=TOPP}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l157 lab=VSS}
T {64th unit of A, bottom plate on VSS: a half-integer injection lets the trim determine the weight-1 word; TOPP keeps its 1160 Cu} 2260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CN11 model=cap_mim_m3_1 W=1 L=1 MF=480 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l128 lab=TOPN}
C {devices/lab_pin.sym} 0 330 0 0 {name=l129 lab=BN11}
T {480 units: group x11, weight 480 (1.0 um unit, 2.65 fF tt)} 20 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 300 0 0 {name=CN10 model=cap_mim_m3_1 W=1 L=1 MF=256 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 160 270 0 0 {name=l130 lab=TOPN}
C {devices/lab_pin.sym} 160 330 0 0 {name=l131 lab=BN10}
T {256 units: group x10, weight 256 (1.0 um unit, 2.65 fF tt)} 180 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=CN9 model=cap_mim_m3_1 W=1 L=1 MF=136 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 320 270 0 0 {name=l132 lab=TOPN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l133 lab=BN9}
T {136 units: group x9, weight 136 (1.0 um unit, 2.65 fF tt)} 340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=CN8 model=cap_mim_m3_1 W=1 L=1 MF=72 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 480 270 0 0 {name=l134 lab=TOPN}
C {devices/lab_pin.sym} 480 330 0 0 {name=l135 lab=BN8}
T {72 units: group x8, weight 72 (1.0 um unit, 2.65 fF tt)} 500 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 300 0 0 {name=CN7 model=cap_mim_m3_1 W=1 L=1 MF=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 640 270 0 0 {name=l136 lab=TOPN}
C {devices/lab_pin.sym} 640 330 0 0 {name=l137 lab=BN7}
T {40 units: group x7, weight 40 (1.0 um unit, 2.65 fF tt)} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CN6 model=cap_mim_m3_1 W=1 L=1 MF=22 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 800 270 0 0 {name=l138 lab=TOPN}
C {devices/lab_pin.sym} 800 330 0 0 {name=l139 lab=BN6}
T {22 units: group x6, weight 22 (1.0 um unit, 2.65 fF tt)} 820 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=CN5 model=cap_mim_m3_1 W=1 L=1 MF=12 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 960 270 0 0 {name=l140 lab=TOPN}
C {devices/lab_pin.sym} 960 330 0 0 {name=l141 lab=BN5}
T {12 units: group x5, weight 12 (1.0 um unit, 2.65 fF tt)} 980 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 300 0 0 {name=CN4 model=cap_mim_m3_1 W=1 L=1 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l142 lab=TOPN}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l143 lab=BN4}
T {6 units: group x4, weight 6 (1.0 um unit, 2.65 fF tt)} 1140 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 300 0 0 {name=CN3 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l144 lab=TOPN}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l145 lab=BN3}
T {4 units: group x3, weight 4 (1.0 um unit, 2.65 fF tt)} 1300 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 300 0 0 {name=CN2 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l146 lab=TOPN}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l147 lab=BN2}
T {2 units: group x2, weight 2 (1.0 um unit, 2.65 fF tt)} 1460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CN1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l148 lab=TOPN}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l149 lab=BN1}
T {1 units: group x1, weight 1 (1.0 um unit, 2.65 fF tt)} 1620 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 300 0 0 {name=CN0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l150 lab=TOPN}
C {devices/lab_pin.sym} 1760 330 0 0 {name=l151 lab=BN0}
T {1 units: group x0, weight 1 (1.0 um unit, 2.65 fF tt)} 1780 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 300 0 0 {name=CNA model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l152 lab=TOPN}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l153 lab=BNA}
T {offset half A: 64 units = 1/16 FS at 2u per unit step} 1940 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 300 0 0 {name=CNB model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 2080 270 0 0 {name=l154 lab=TOPN}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l155 lab=BNB}
T {offset half B: 64 units, mirror of A} 2100 290 0 0 0.15 0.15 {}
T {Top-plate wiring, the VSS shield and the dummy ring are in the layout only (layout/zeboc_cdac.tcl): their capacitance comes from the extracted array.} 2450 580 0 0 0.2 0.2 {}
T {Per side 1032 + 128 units = 1160 Cu (3.07 pF tt); on P one unit of A has its bottom plate on VSS. With switches, comparator and wiring Ct/Cu is about 1190 to 1230: one code 2u = 1.63 to 1.68 mV, range +-516 codes = +-0.84 to +-0.87 V (F5).} -400 -600 0 0 0.2 0.2 {}
T {One instance per group with mult = units: the kit scales a group's mismatch by 1/sqrt(units). Dummy ring units (both plates on VSS) are in the layout only.} -400 -560 0 0 0.2 0.2 {}

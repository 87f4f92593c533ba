* zeboc_core: the analog core of ZEBOC, hand-written (not a leaf; benches .include it).
* Two top-plate sampling switches, the capacitor array with its offset halves, 28 bottom-plate
* drivers, the comparator, and the few inverters that make TRKB and the P-side complements of X.
*
* Ports: VINP VINN VREFP VREFN VDD VSS TRK CMPCK X11..X0 XA XB CMPP CMPN
*   X11 is the 480 group, X0 the last 1 (X[11:0] of the architecture, one port a bit).
*   x = 1 puts the P-side bottom plate on VREFN and the N-side bottom plate on VREFP, so it
*   lowers the top-plate difference by 2u*w (u = Vref*Cu/Ct). XA, XB: offset halves.
*
* Drivers: zeboc_drv is a unit for 16 Cu; each group gets m = max(1, round(units/16)) so that
* all groups settle with about the same time constant. The small groups are over-driven: their
* settling is then set by the top plate, not by the driver.

.subckt zeboc_core VINP VINN VREFP VREFN VDD VSS TRK CMPCK
+ X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB CMPP CMPN

* --- sampling: top-plate transmission gates, on while TRK is high -----------------------------
* zeboc_tg puts its wells on the rails while holding, so the moving input does not couple into
* the held top plates through the switches' junctions (second review, case 1: the track bench's
* hold_drift).
XSWP VINP TOPP TRK TRKB VDD VSS zeboc_tg
XSWN VINN TOPN TRK TRKB VDD VSS zeboc_tg

* Feedthrough cancellation: the drawn switch couples IN to OUT by 2.17 fF of finger wiring,
* which made the held difference follow the input by 0.36 LSB at ss_cold. Three of the kit's
* smallest metal finger caps (0.78 fF each) from each input to the other side's top plate take
* the same charge differentially (Design failures, note 26).
XCFP VINN TOPP VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield mult=3 m=3
XCFN VINP TOPN VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield mult=3 m=3

* TRKB: one inverter for the PMOS gates and the well switches of two switches (about 40 fF).
XMTI_N TRKB TRK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMTI_P TRKB TRK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=1

* --- capacitor array ------------------------------------------------------------------------
XDAC TOPP TOPN BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BPA BPB BNA BNB VSS zeboc_cdac

* --- P-side complements of the control word: minimum inverters (each drives one pre-driver) ---
.subckt zeboc_core_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
.ends zeboc_core_inv
XI11 X11 XN11 VDD VSS zeboc_core_inv
XI10 X10 XN10 VDD VSS zeboc_core_inv
XI9 X9 XN9 VDD VSS zeboc_core_inv
XI8 X8 XN8 VDD VSS zeboc_core_inv
XI7 X7 XN7 VDD VSS zeboc_core_inv
XI6 X6 XN6 VDD VSS zeboc_core_inv
XI5 X5 XN5 VDD VSS zeboc_core_inv
XI4 X4 XN4 VDD VSS zeboc_core_inv
XI3 X3 XN3 VDD VSS zeboc_core_inv
XI2 X2 XN2 VDD VSS zeboc_core_inv
XI1 X1 XN1 VDD VSS zeboc_core_inv
XI0 X0 XN0 VDD VSS zeboc_core_inv
XIA XA XNA VDD VSS zeboc_core_inv
XIB XB XNB VDD VSS zeboc_core_inv

* --- bottom-plate drivers: P side fed the complements, N side the bits ------------------------
* ngspice multiplies the devices of a leaf placed with m only when the deck also calls each of
* their kit subcircuits with an explicit m somewhere; the extracted leaves carry none (Design
* failures, note 23). The core's own devices above call nfet_01v8 and pfet_01v8 with m=1, and
* XMLVT, an off lvt PMOS with every terminal on VREFP, calls pfet_01v8_lvt, the drivers' pull-up.
XMLVT VREFP VREFP VREFP VREFP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 m=1
*   group units:   480  256  136  72  40  22  12  6  4  2  1  1 | A 64  B 64
*   m (16 Cu/unit): 30   16    9   5   3   2   1  1  1  1  1  1 |    4     4
* The 22-unit group gets two units, not round(22/16) = 1: on the drawn array its bottom-plate
* wiring adds about 140 fF, and with one unit it settled in 17.0 ns at ss_cold (dac_settle on the
* extracted array), over the architecture's 12 ns budget.
XDP11 XN11 BP11 VREFP VREFN VDD VSS zeboc_drv m=30
XDP10 XN10 BP10 VREFP VREFN VDD VSS zeboc_drv m=16
XDP9 XN9 BP9 VREFP VREFN VDD VSS zeboc_drv m=9
XDP8 XN8 BP8 VREFP VREFN VDD VSS zeboc_drv m=5
XDP7 XN7 BP7 VREFP VREFN VDD VSS zeboc_drv m=3
XDP6 XN6 BP6 VREFP VREFN VDD VSS zeboc_drv m=2
XDP5 XN5 BP5 VREFP VREFN VDD VSS zeboc_drv m=1
XDP4 XN4 BP4 VREFP VREFN VDD VSS zeboc_drv m=1
XDP3 XN3 BP3 VREFP VREFN VDD VSS zeboc_drv m=1
XDP2 XN2 BP2 VREFP VREFN VDD VSS zeboc_drv m=1
XDP1 XN1 BP1 VREFP VREFN VDD VSS zeboc_drv m=1
XDP0 XN0 BP0 VREFP VREFN VDD VSS zeboc_drv m=1
XDPA XNA BPA VREFP VREFN VDD VSS zeboc_drv m=4
XDPB XNB BPB VREFP VREFN VDD VSS zeboc_drv m=4
XDN11 X11 BN11 VREFP VREFN VDD VSS zeboc_drv m=30
XDN10 X10 BN10 VREFP VREFN VDD VSS zeboc_drv m=16
XDN9 X9 BN9 VREFP VREFN VDD VSS zeboc_drv m=9
XDN8 X8 BN8 VREFP VREFN VDD VSS zeboc_drv m=5
XDN7 X7 BN7 VREFP VREFN VDD VSS zeboc_drv m=3
XDN6 X6 BN6 VREFP VREFN VDD VSS zeboc_drv m=2
XDN5 X5 BN5 VREFP VREFN VDD VSS zeboc_drv m=1
XDN4 X4 BN4 VREFP VREFN VDD VSS zeboc_drv m=1
XDN3 X3 BN3 VREFP VREFN VDD VSS zeboc_drv m=1
XDN2 X2 BN2 VREFP VREFN VDD VSS zeboc_drv m=1
XDN1 X1 BN1 VREFP VREFN VDD VSS zeboc_drv m=1
XDN0 X0 BN0 VREFP VREFN VDD VSS zeboc_drv m=1
XDNA XA BNA VREFP VREFN VDD VSS zeboc_drv m=4
XDNB XB BNB VREFP VREFN VDD VSS zeboc_drv m=4

* --- comparator: evaluates while CMPCK is high; CMPP = 1 while TOPP > TOPN --------------------
XCMP TOPP TOPN CMPCK CMPP CMPN VDD VSS zeboc_cmp

* --- wiring between the leaves: estimated loads ----------------------------------------------
* The leaves are drawn and extracted; the core that places them is not, so the wires between
* them are estimates at about 0.1 fF per um of a 1 um wide met2 to met4 wire over the substrate,
* fringe included. The two sides get the same load, so the wiring adds no offset of its own.
* top plates: array spine to switch and comparator, about 120 um of met4 a side
CWTOPP TOPP VSS 12f
CWTOPN TOPN VSS 12f
* TRKB: one inverter to the two switches on opposite sides of the array, about 200 um
CWTRKB TRKB VSS 20f
* comparator outputs to the logic's inputs, about 100 um of met2
CWCMPP CMPP VSS 10f
CWCMPN CMPN VSS 10f
* bottom plates: driver row to the array's bus pins, about 50 um of met2 a net
CWBP11 BP11 VSS 5f
CWBP10 BP10 VSS 5f
CWBP9  BP9  VSS 5f
CWBP8  BP8  VSS 5f
CWBP7  BP7  VSS 5f
CWBP6  BP6  VSS 5f
CWBP5  BP5  VSS 5f
CWBP4  BP4  VSS 5f
CWBP3  BP3  VSS 5f
CWBP2  BP2  VSS 5f
CWBP1  BP1  VSS 5f
CWBP0  BP0  VSS 5f
CWBPA  BPA  VSS 5f
CWBPB  BPB  VSS 5f
CWBN11 BN11 VSS 5f
CWBN10 BN10 VSS 5f
CWBN9  BN9  VSS 5f
CWBN8  BN8  VSS 5f
CWBN7  BN7  VSS 5f
CWBN6  BN6  VSS 5f
CWBN5  BN5  VSS 5f
CWBN4  BN4  VSS 5f
CWBN3  BN3  VSS 5f
CWBN2  BN2  VSS 5f
CWBN1  BN1  VSS 5f
CWBN0  BN0  VSS 5f
CWBNA  BNA  VSS 5f
CWBNB  BNB  VSS 5f

.ends zeboc_core

* zeboc_gates: the whole converter with the logic on transistors: zeboc_core and the logic's
* gate netlist (zeboc_sar_gates: the flow's final netlist on the kit's cell SPICE, written by
* `make flow` to build/flow/zeboc_sar.spice and committed as flow/zeboc_sar.spice by `make
* gates`; the flow bench fails when the two differ) in one circuit, with no bridges. Decks
* .include cells/zeboc_core.spice and flow/zeboc_sar.spice before this file.
* The logic has its own supply pin VDDL, so that a bench measures its current apart from the
* analog core's (VDD); both share VSS. The trim engine's supply VDDT is a pin too: in normal
* operation and power-down it is held at 0 V, and of the engine only the cells that its inputs
* reach are here (zeboc_trim_inputs, made by flow/trim_ports.py from flow/zeboc_trim.spice; with
* VDDT at 0 V every other net of the engine sits at 0 V and loads nothing). Decks .include
* flow/zeboc_trim_inputs.spice too. The static inputs are tied here: the nominal words 16*w
* (W[14k+13:14k] weights decision k; architecture, section 1), TRIM = 0 (normal mode) and the
* engine's LEARN = 0.
* Ports: VINP VINN VREFP VREFN VDD VDDL VDDT VSS CLK PD VALID TRK DOUT9..DOUT0 D11..D0 (the
* logic's outputs as analog nodes, high at VDDL).
.subckt zeboc_gates VINP VINN VREFP VREFN VDD VDDL VDDT VSS CLK PD VALID TRK
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
XCORE VINP VINN VREFP VREFN VDD VSS TRK CMPCK
+ X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB CMPP CMPN zeboc_core
* zeboc_sar_gates ports: CLK PD TRIM CMPP CMPN W167..W0 TRK CMPCK X11..X0 XA XB VALID POL
* DOUT9..DOUT0 D11..D0 VPWR VGND (flow/v2spice.py). W in words, most significant bit first:
XLOGIC CLK PD VSS CMPP CMPN
* W[167:154], decision 11 (1 units): 16
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDL VSS VSS VSS VSS
* W[153:140], decision 10 (1 units): 16
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDL VSS VSS VSS VSS
* W[139:126], decision 9 (2 units): 32
+ VSS VSS VSS VSS VSS VSS VSS VSS VDDL VSS VSS VSS VSS VSS
* W[125:112], decision 8 (4 units): 64
+ VSS VSS VSS VSS VSS VSS VSS VDDL VSS VSS VSS VSS VSS VSS
* W[111:98], decision 7 (6 units): 96
+ VSS VSS VSS VSS VSS VSS VSS VDDL VDDL VSS VSS VSS VSS VSS
* W[97:84], decision 6 (12 units): 192
+ VSS VSS VSS VSS VSS VSS VDDL VDDL VSS VSS VSS VSS VSS VSS
* W[83:70], decision 5 (22 units): 352
+ VSS VSS VSS VSS VSS VDDL VSS VDDL VDDL VSS VSS VSS VSS VSS
* W[69:56], decision 4 (40 units): 640
+ VSS VSS VSS VSS VDDL VSS VDDL VSS VSS VSS VSS VSS VSS VSS
* W[55:42], decision 3 (72 units): 1152
+ VSS VSS VSS VDDL VSS VSS VDDL VSS VSS VSS VSS VSS VSS VSS
* W[41:28], decision 2 (136 units): 2176
+ VSS VSS VDDL VSS VSS VSS VDDL VSS VSS VSS VSS VSS VSS VSS
* W[27:14], decision 1 (256 units): 4096
+ VSS VDDL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
* W[13:0], decision 0 (480 units): 7680
+ VSS VDDL VDDL VDDL VDDL VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ TRK CMPCK X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB VALID POL
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ VDDL VSS zeboc_sar_gates
* zeboc_trim_inputs ports: CLK PD TRIM LEARN D11..D0 POL VALID VPWR VGND
XTRIM CLK PD VSS VSS D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 POL VALID VDDT VSS zeboc_trim_inputs
.ends zeboc_gates

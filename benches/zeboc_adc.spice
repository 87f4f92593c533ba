* zeboc_adc: the whole converter as the benches run it: zeboc_core on transistors and the
* logic (zeboc_sar inside benches/zeboc_cosim.sv) in ngspice's d_cosim with Icarus, joined by
* bridges at VDD/2. The logic is loaded from zeboc_logic.vvp in the run folder: each bench
* compiles it there (its trim words and mode are compile parameters). The bridges' delays are
* set (10 ps in, 200 ps edges out) so that no default 1 ns edge shapes the timing.
* VALID and TRK come out as analog nodes for measures; the codes are printed by the logic.
.subckt zeboc_adc VINP VINN VREFP VREFN VDD VSS CLK PD VALID TRK
XCORE VINP VINN VREFP VREFN VDD VSS TRK CMPCK
+ X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB CMPP CMPN zeboc_core
AIN [CLK PD CMPP CMPN] [DCLK DPD DCMPP DCMPN] zeboc_a2d
.model zeboc_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ALOGIC [DCLK DPD DCMPP DCMPN]
+ [DTRK DCMPCK DX11 DX10 DX9 DX8 DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 DXA DXB DVALID DPOL
+ DDOUT9 DDOUT8 DDOUT7 DDOUT6 DDOUT5 DDOUT4 DDOUT3 DDOUT2 DDOUT1 DDOUT0
+ DD11 DD10 DD9 DD8 DD7 DD6 DD5 DD4 DD3 DD2 DD1 DD0] null zeboc_logic
.model zeboc_logic d_cosim simulation="ivlng" sim_args=["zeboc_logic.vvp"] delay=10p
AOUT [DTRK DCMPCK DX11 DX10 DX9 DX8 DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 DXA DXB DVALID]
+ [TRK CMPCK X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB VALID] zeboc_d2a
.model zeboc_d2a dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.ends zeboc_adc

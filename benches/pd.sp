* pd: current in power-down with the clock running.
* Simulates zeboc_core on transistors with the logic in d_cosim for 2.1 us with PD held high
* and the 16 MHz clock running, input at 0.3 V differential (CM 0.9 V, 50 ohm each side); the
* first 100 ns are left out of the average.
* Prints ipd_analog_ua: average VDD plus VREFP current of zeboc_core. The row pd_current
* (pd.ipd_ua) needs the logic's gate netlist on kit cells (its leakage and its clocked flops);
* until then this bench prints the analog part alone, under another name.
.include cells/zeboc_core.spice
.include benches/zeboc_adc.spice
XADC vinp vinn vrefp vrefn vdd 0 clk pd valid trk zeboc_adc
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
* The clock: a sine crossing VDD/2 rising at 62.5 ns * n (see benches/wake.sp).
Vclk clk 0 sin({vdd/2} 1.2 16meg 0 0 0)
Vpd pd 0 {vdd}
Vsp srcp 0 1.05
Vsn srcn 0 0.75
Rsp srcp vinp 50
Rsn srcn vinn 50
.control
set num_threads=1
shell iverilog -g2012 -s zeboc_cosim -o zeboc_logic.vvp $ROOT/benches/zeboc_cosim.sv $ROOT/rtl/*.sv
save i(Vdd) i(Vrp)
tran 0.1n 2.1u 0 0.5n
meas tran idd_avg avg i(Vdd) from=100n to=2.1u
meas tran iref_avg avg i(Vrp) from=100n to=2.1u
let ipd_analog_ua = -(idd_avg + iref_avg)*1e6
let ipd_vdd_ua = -idd_avg*1e6
let ipd_vrefp_ua = -iref_avg*1e6
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vrefp_ua = $&ipd_vrefp_ua"
.endc
.end

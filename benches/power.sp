* power: supply and reference current of the whole converter at 1 MS/s.
* Simulates zeboc_core on transistors with the logic in d_cosim for 2.2 us: power-down until
* 100 ns, one warm-up conversion (187.5 ns to 1.1875 us) and one measured conversion
* (1.1875 to 2.1875 us) of a 0.1 V differential input (CM 0.9 V, 50 ohm each side).
* Prints idd_analog_ua: average VDD current of zeboc_core over the measured conversion (the
* logic runs in d_cosim and draws nothing here), and iref_ua: average VREFP current.
* The row supply_current (power.idd_ua) needs the logic's gate netlist on kit cells; until
* then this bench prints the analog part alone, under another name.
.include cells/zeboc_core.spice
.include benches/zeboc_adc.spice
XADC vinp vinn vrefp vrefn vdd 0 clk pd valid trk zeboc_adc
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
* The clock: a sine crossing VDD/2 rising at 62.5 ns * n (see benches/wake.sp).
Vclk clk 0 sin({vdd/2} 1.2 16meg 0 0 0)
Vpd pd 0 pwl(0 {vdd} 100.3n {vdd} 100.5n 0)
Vsp srcp 0 0.95
Vsn srcn 0 0.85
Rsp srcp vinp 50
Rsn srcn vinn 50
.control
set num_threads=1
shell iverilog -g2012 -s zeboc_cosim -o zeboc_logic.vvp $ROOT/benches/zeboc_cosim.sv $ROOT/rtl/*.sv
save i(Vdd) i(Vrp) v(valid)
tran 0.1n 2.2u 0 0.1n
meas tran idd_avg avg i(Vdd) from=1187.5n to=2187.5n
meas tran iref_avg avg i(Vrp) from=1187.5n to=2187.5n
let idd_analog_ua = -idd_avg*1e6
let iref_ua = -iref_avg*1e6
echo "idd_analog_ua = $&idd_analog_ua"
echo "iref_ua = $&iref_ua"
.endc
.end

* pd: current in power-down with the clock running, logic included (row pd_current).
* Simulates zeboc_core on transistors with the logic's gate netlist on the kit's cell SPICE
* (benches/zeboc_gates.spice; the committed flow/zeboc_sar.spice, which the flow bench compares
* with the flow's own in build/flow) for 2.1 us with PD held high and
* the 16 MHz clock running, maximum time step 5 ns; input 0.3 V differential (CM 0.9 V, 50 ohm
* each side). The first 100 ns are left out of the average.
* Run time (signoff sim signoff/zeboc.toml pd --corner ff_hot --samples 0 -j 1, the logic before
* its trim mode, 435 cells): with the default solver and a 2 ns step, 14.6 CPU-minutes; with KLU
* and 5 ns, 5.5 CPU-minutes (1860 and 1324 time points), ipd_ua 1.3123 and 1.3138. The step is
* long because nothing regenerates here: the flops on the clock hold their reset state. Between
* clock edges the trapezoidal rule leaves a point-to-point alternation of about +-9 uA on the
* logic's current; it averages out (the same figure with the default solver at 2 ns, above).
* The logic with its trim mode through flow/config.mk (408 cells), same command: ipd_ua 1.3073
* (logic 0.811, analog 0.496, VREFP 0.0006), 1322 time points, 5.0 CPU-minutes (303 s wall).
* With device bypass (`.option bypass=1`: a device whose terminal voltages have not moved beyond
* the tolerances keeps its last evaluation; most of the logic's devices sit still between clock
* edges), same command on that netlist: ipd_ua 1.30605 (logic 0.8096, analog 0.4959), 3.0
* CPU-minutes.
* With the trim engine's input cells on its supply VDDT held at 0 V (benches/zeboc_gates.spice,
* design review E2), signoff sim signoff/zeboc.toml pd --corner ff_hot: ipd_ua 1.30829 (logic
* 0.81151, analog 0.49618), ipd_vddt_ua -0.0033, 1326 time points, 4.5 CPU-minutes (275 s
* wall); without them, in the same session: the same figures to every printed digit, 1326 time
* points, 5.4 CPU-minutes.
* In power-down only the reset synchroniser's two flops and the main clock gate see the clock;
* the clock pin drives them with no buffer (architecture, section 2; design review, F11).
* The clock is a pulse (0.2 ns edges, rising at 62.5 ns * n + 0.1 ns): no d_cosim remains. The
* current that charges the CLK pin comes from the clock's driver, outside the macro.
* Prints, averaged from 100 ns to 2.1 us:
*   ipd_ua         VDD plus VREFP current of the whole converter (row pd_current)
*   ipd_logic_ua   the logic's VDD current (its own source, Vddl)
*   ipd_analog_ua  zeboc_core's VDD current
*   ipd_vrefp_ua   the VREFP current
*   ipd_vddt_ua    the current out of the trim engine's supply VDDT, held at 0 V (design review
*                  E2): not part of ipd_ua
.include cells/zeboc_core.spice
.include flow/zeboc_sar.spice
.include flow/zeboc_trim_inputs.spice
.include benches/zeboc_gates.spice
XADC vinp vinn vrefp vrefn vdd vddl vddt 0 clk pd valid trk
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 zeboc_gates
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddt vddt 0 0
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Vpd pd 0 {vdd}
Vsp srcp 0 1.05
Vsn srcn 0 0.75
Rsp srcp vinp 50
Rsn srcn vinn 50
* KLU: the same figure as the default solver in less than half the CPU time. No device bypass
* (design review R11): a numerical setting stays only where it is shown to move no figure.
.option klu
.control
set num_threads=1
save i(Vdd) i(Vddl) i(Vrp) i(Vddt) v(clk) v(trk)
tran 0.1n 2.1u 0 5n
wrdata pd.dat v(clk) v(trk) i(Vddl) i(Vdd) i(Vrp)
meas tran idd_avg avg i(Vdd) from=100n to=2.1u
meas tran iddl_avg avg i(Vddl) from=100n to=2.1u
meas tran iref_avg avg i(Vrp) from=100n to=2.1u
meas tran iddt_avg avg i(Vddt) from=100n to=2.1u
let ipd_analog_ua = -idd_avg*1e6
let ipd_logic_ua = -iddl_avg*1e6
let ipd_vrefp_ua = -iref_avg*1e6
let ipd_ua = ipd_analog_ua + ipd_logic_ua + ipd_vrefp_ua
echo "ipd_ua = $&ipd_ua"
echo "ipd_logic_ua = $&ipd_logic_ua"
echo "ipd_analog_ua = $&ipd_analog_ua"
echo "ipd_vrefp_ua = $&ipd_vrefp_ua"
let ipd_vddt_ua = -iddt_avg*1e6
echo "ipd_vddt_ua = $&ipd_vddt_ua"
.endc
.end

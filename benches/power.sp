* power: supply and reference current of the whole converter at 1 MS/s, logic included.
* Simulates zeboc_core on transistors with the logic's gate netlist on the kit's cell SPICE
* (benches/zeboc_gates.spice; the committed flow/zeboc_sar.spice, which the flow bench compares
* with the flow's own in build/flow) for 2.21 us, maximum time step 1 ns:
*   0 to 37.8 ns         PD high (the operating point with every flop reset); PD falls at 37.8 ns
*                        (clock low)
*   125 to 1125 ns       warm-up conversion (the first after release); its VALID at 1187.5 ns
*   1125 to 2125 ns      measured conversion; its VALID at 2187.5 ns, read 20 ns later
* One warm-up and one measured conversion (design review, finding F12).
* Input: 0.1 V differential, CM 0.9 V, 50 ohm each side. Nominal words, TRIM = 0.
* The clock is a pulse (0.2 ns edges) rising at 62.5 ns * n + 0.1 ns: no d_cosim remains, so no
* event breakpoints meet the pulse's, and the gates need real edges. The current that charges
* the CLK pin comes from the clock's driver, outside the macro.
* Time step and run time (CPU time of ngspice, `signoff sim signoff/zeboc.toml power --corner tt
* --samples 0 -j 1`, or ngspice -b on that command's run.sp with only the options changed):
*   the logic before its trim mode (435 cells), 2.3 us with PD falling at 100.3 ns:
*   default solver, 0.5 ns       not finished in 45 minutes (time-out)
*   KLU, 0.5 ns                  20.7 min, but the trapezoidal steps outran the flops' and the
*                                comparator's regeneration: a flop of the accumulator lost its
*                                state in a low clock phase (warm-up DOUT 316 for 572)
*   KLU, trtol=1, 0.5 ns         36.7 min (signoff sim): idd_ua 26.02, DOUT 572 then 573
*   KLU, trtol=1, 1 ns           27.9 min: idd_ua 26.09, DOUT 573 then 572
*   the logic with its trim mode, 474 cells (the flow before its hold false paths):
*   KLU, trtol=1, 1 ns, 2.3 us   27 min (wall): idd_ua 27.87 (logic 22.10), DOUT 573 then 572
*   same, PD falling at 37.8 ns, 2.21 us   31.5 min on a machine loaded 9 to 12: idd_ua 27.65
*                                (logic 21.94), DOUT 573 then 572, dout_err 0 for both; 6427
*                                time points       <- this deck
*   same, maximum step 2 ns      29.5 min beside it on the same load: idd_ua 27.56, DOUT 572
*                                then 573, dout_err 0 for both: 6 % less CPU for a step twice
*                                as long in the quiet phases, where the 0.5 ns case above lost
*                                a flop's state; not taken. The cost is the time points of the
*                                edges, about 0.3 s each, not the quiet phases.
*   the logic of flow/config.mk (408 cells), this deck: 28.1 CPU-minutes (1695 s wall, load
*   about 9): idd_ua 26.96 (analog 5.75, logic 21.20), iref_ua 9.67, DOUT 574 then 573,
*   dout_err 0 for both, valid_count 2.
*   the same with device bypass (`.option bypass=1`: a device whose terminal voltages have not
*   moved beyond the tolerances keeps its last evaluation; most of the logic's devices sit
*   still between clock edges), this deck: 18.5 CPU-minutes on a machine loaded 2 to 5:
*   idd_ua 27.26 (analog 5.70, logic 21.57), iref_ua 9.63, DOUT 574 then 574, dout_err 0 for
*   both, valid_count 2 (1 % more current than without it).
*   with the trim engine's input cells on its supply VDDT held at 0 V (benches/zeboc_gates.spice,
*   design review E2), this deck: 23.9 CPU-minutes: idd_ua 30.485 (analog 7.670, logic 22.815),
*   iref_ua 9.853, idd_vddt_ua -0.0072, DOUT 575 then 575, dout_err 0 for both, valid_count 2;
*   without them, the same session's CI run: idd_ua 30.470 (analog 7.671, logic 22.799), iref_ua
*   9.853, DOUT 575 then 575: 0.016 uA more on the logic, within the 0.023 uA that the engine's
*   input gates on D and VALID (about 1 fF each) take at one rising edge each a conversion.
* (Gear integration at 1 ns froze the comparator's latch at its balance point for 25 ns and
* doubled the analog current: not used.) The logic with d_cosim gave DOUT 572 (D = 944 hex) for
* the same input (this bench before the gates); the last decision sits within a code of its
* threshold, so a code either way is the same conversion.
* Prints, over the measured conversion:
*   idd_ua         average VDD current of the whole converter: analog core plus logic (row
*                  supply_current)
*   idd_analog_ua  of that, zeboc_core's
*   idd_logic_ua   of that, the logic's (its own source, Vddl, at the same VDD)
*   iref_ua        average VREFP current
*   idd_vddt_ua    the current out of the trim engine's supply VDDT, held at 0 V (design review
*                  E2): not part of idd_ua
* and, to show that the gates convert:
*   valid_count    VALID pulses in the run (2: one a conversion)
*   dout           DOUT at the measured conversion's VALID
*   d_units        sum of d_k * w_k of the measured conversion's decisions D (architecture,
*                  section 1)
*   dout_err       dout minus clamp(d_units - 4, 0, 1023), the architecture's DOUT for that D
*                  with nominal words (0 when the gates' correction is right)
*   dout_warmup, d_units_warmup, dout_err_warmup  the same for the warm-up conversion
* power.dat (run folder): CLK, TRK, VALID and the three supply currents, for plots.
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
Vpd pd 0 pwl(0 {vdd} 37.8n {vdd} 38n 0)
Vsp srcp 0 0.95
Vsn srcn 0 0.85
Rsp srcp vinp 50
Rsn srcn vinn 50
* KLU: the default solver's figures in less than half its CPU time. No device bypass (design
* review R11): it moved idd_ua by 1.1 % in the runs above. trtol=2 (default 7): the time step
* follows the comparator's and the flops' regeneration. Side by side on one netlist (drawn array,
* schematic leaves, 416 cells): trtol 1 idd_ua 27.750 (analog 5.902, logic 21.848), iref_ua
* 9.761, D 578 units, 2013 s wall; trtol 2 27.716 (5.840, 21.876), 9.758, D 576, 1382 s; trtol 3
* 28.098, D 581, 1298 s. dout_err 0 and valid_count 2 in all; this input's ideal D is 577.2.
.option klu trtol=2
.control
set num_threads=1
save i(Vdd) i(Vddl) i(Vrp) i(Vddt) v(vddl) v(clk) v(trk) v(valid)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.1n 2.21u 0 1n
wrdata power.dat v(clk) v(trk) v(valid) i(Vddl) i(Vdd) i(Vrp)
meas tran idd_avg avg i(Vdd) from=1125n to=2125n
meas tran iddl_avg avg i(Vddl) from=1125n to=2125n
meas tran iref_avg avg i(Vrp) from=1125n to=2125n
meas tran iddt_avg avg i(Vddt) from=1125n to=2125n
let idd_analog_ua = -idd_avg*1e6
let idd_logic_ua = -iddl_avg*1e6
let idd_ua = idd_analog_ua + idd_logic_ua
let iref_ua = -iref_avg*1e6
echo "idd_ua = $&idd_ua"
echo "idd_analog_ua = $&idd_analog_ua"
echo "idd_logic_ua = $&idd_logic_ua"
echo "iref_ua = $&iref_ua"
let idd_vddt_ua = -iddt_avg*1e6
echo "idd_vddt_ua = $&idd_vddt_ua"
* VALID pulses: rising crossings of VDD/2.
let vhalf = mean(v(vddl))/2
let vb = v(valid) gt vhalf
let nv = length(vb)
let up = vb[1,nv-1] - vb[0,nv-2]
let valid_count = mean(up gt 0.5)*(nv-1)
echo "valid_count = $&valid_count"
* The outputs 20 ns after each VALID rises (they load on the same edge and hold a conversion).
* D[11 - k] is decision k, of w_k units; with nominal words DOUT = clamp(sum d_k w_k - 4).
meas tran t_valid1 when v(valid)=$&vhalf rise=1
meas tran t_valid2 when v(valid)=$&vhalf rise=2
compose units values 1 1 2 4 6 12 22 40 72 136 256 480
foreach n 1 2
  let t_read = t_valid$n + 20n
  set t_read = "$&t_read"
  let code = 0
  let dsum = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    unlet bit
    meas tran bit find v(dout$b) at=$t_read
    let code = code + (bit gt vhalf)*2^$b
  end
  foreach b 11 10 9 8 7 6 5 4 3 2 1 0
    unlet bit
    meas tran bit find v(d$b) at=$t_read
    let dsum = dsum + (bit gt vhalf)*units[$b]
  end
  let expect = dsum - 4
  if expect < 0
    let expect = 0
  end
  if expect > 1023
    let expect = 1023
  end
  let code$n = code
  let dsum$n = dsum
  let err$n = code - expect
end
let dout = code2
let d_units = dsum2
let dout_err = err2
let dout_warmup = code1
let d_units_warmup = dsum1
let dout_err_warmup = err1
echo "dout = $&dout"
echo "d_units = $&d_units"
echo "dout_err = $&dout_err"
echo "dout_warmup = $&dout_warmup"
echo "d_units_warmup = $&d_units_warmup"
echo "dout_err_warmup = $&dout_err_warmup"
.endc
.end

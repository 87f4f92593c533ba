* wake: power-down release to the first valid code (F7), whole converter on transistors with
* the logic in d_cosim. Simulated: 9.9 us in one run, maximum time step 0.5 ns. Before and after
* (signoff sim signoff/zeboc.toml wake --corner ss_cold --samples 0 -j 1, extracted array, tree of
* the commit that sets it): 0.1 ns took 14.7 CPU-minutes, 0.5 ns 5.0; the same eight codes, the
* same wake_sequence_ok and first_code_err_lsb, t_first_code_us 1.1739 and 1.1741 us (the logic
* sees the sine clock's crossings up to 0.3 ns later; VALID times are checked within 1 ns).
*   0 to 100.3 ns      PD high (power-up), input A = +0.3 V differential (CM 0.9 V, 50 ohm)
*   release 1          PD falls at 100.3 ns; conversions of A start at 187.5 and 1187.5 ns
*   PD mid-conversion  PD rises at 2775.3 ns, in cycle 9 of the conversion that started at
*                      2187.5 ns (that conversion must give no code)
*   release 2          PD falls at 3040.3 ns, 40.3 ns after a rising clock edge (clock low)
*   PD in VALID        PD rises at 5200.3 ns, while VALID of the code sampled at 4343.75 ns is
*                      high (VALID must fall at once)
*   input change       the input steps to B = -0.45 V at 5300.3 ns, in power-down
*   release 3          PD falls at 5638.7 ns, 13.7 ns after a rising clock edge (clock high)
*   then B converts steadily until 9.9 us.
* The post script (benches/wake_post.py) reads the codes the logic prints in run.log and
* wake.dat (VALID and PD), checks that each release gives codes only from whole conversions
* and that VALID falls with PD, and prints t_first_code_us (the longest release-to-first-VALID
* of the three releases) and first_code_err_lsb (the larger distance of the first code after
* releases 2 and 3 from the code the same input gives once converting steadily).
.include cells/zeboc_core.spice
.include benches/zeboc_adc.spice
XADC vinp vinn vrefp vrefn vdd 0 clk pd valid trk zeboc_adc
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
* The clock is a sine crossing VDD/2 rising at 62.5 ns * n: it reaches only the logic, through
* an adc_bridge, and a pulse source's breakpoints stop d_cosim runs (doc/failures.md).
Vclk clk 0 sin({vdd/2} 1.2 16meg 0 0 0)
Vpd pd 0 pwl(0 {vdd} 100.3n {vdd} 100.5n 0 2775.3n 0 2775.5n {vdd} 3040.3n {vdd} 3040.5n 0
+ 5200.3n 0 5200.5n {vdd} 5638.7n {vdd} 5638.9n 0)
Vsp srcp 0 pwl(0 1.05 5300.3n 1.05 5301.3n 0.675)
Vsn srcn 0 pwl(0 0.75 5300.3n 0.75 5301.3n 1.125)
Rsp srcp vinp 50
Rsn srcn vinn 50
.control
set num_threads=1
shell iverilog -g2012 -s zeboc_cosim -o zeboc_logic.vvp $ROOT/benches/zeboc_cosim.sv $ROOT/rtl/*.sv
save v(valid) v(pd) v(trk)
tran 0.1n 9.9u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(valid) v(pd) v(trk)
.endc
.end

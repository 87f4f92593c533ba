* wake_long: the first code after a long power-down (design review R5), whole converter on
* transistors with the logic in d_cosim. PD holds the sampling switches off (TRK low) with their
* bootstrap capacitors charged; release starts the first track phase.
*   0 to 100.3 ns        PD high (power-up); the input is A = +0.25 V differential throughout
*                        (CM 0.9 V, 50 ohm a side)
*   release 1            PD falls at 100.3 ns: codes of A at 1.31, 2.31 and 3.31 us (steady)
*   long power-down      PD rises at 3775.3 ns (cycle 9 of a conversion) and falls at
*                        104165.3 ns: 100.39 us
*   release 2            then A converts again until 108.5 us
* The clock is held low for most of the power-down (the brief lets a bench do so to stay
* short): CLK = g(t) * VDD/2 * (1 + tanh(20 sin(2 pi 16 MHz t))), crossing VDD/2 rising at
* 62.5 ns * n as the other benches' sine clock does (zeboc_run.CLOCK), but with edges of about
* 1 ns (1.8 V/ns at VDD/2); g falls from 1 to 0 over 2 ns around the trough at 3921.875 ns and
* rises again around the trough at 103984.375 ns, so no edge is cut; only the logic sees CLK.
* Simulated length: 108.5 us, of which 100 us in power-down where nothing switches.
* Time step: set by the truncation error at trtol = 1 (ngspice's default is 7), at most 10 ns,
* so that it is short through the conversions and long through the power-down. CLK carries a
* 1 kohm + 20 fF load so that the step control follows its edges (the logic reads CLK through
* a bridge, which the step control does not see); the sharp edges keep the logic's view of
* each edge within a fraction of a nanosecond. Against the 0.5 ns maximum step used before
* (bash .ci/run on a clean clone of e831d4e), `signoff sim signoff/zeboc.toml wake_long
* --corner C --samples 0 -j 1` on commit 2400a3f with this deck:
*   ss_cold: codes 663 662 662 / 662 663 662 662 (before: all 662), first_code_err_lsb 0.33
*            (0.00), sample instants within 0.4 ns, boot_v_min 1.620 V (1.620); 250 s of CPU
*            against about 12 min
*   ff_hot:  codes 667 666 667 / 667 667 667 667 (667 666 666 / 667 666 666 666), 0.17 (0.83),
*            within 0.3 ns, 1.980 V (1.980); 255 s of CPU against about 15 min
* The level sits within a fraction of a code of a threshold (steady code 662.33 and 666.83),
* so a code either way is the same conversion.
* The post script (benches/wake_long_post.py) reads the codes the logic prints (run.log) and
* wake_long.dat, and prints first_code_err_lsb (the first code after the long power-down
* against the mean of the steady codes of A), t_first_code_us and boot_v_min (the smallest
* bootstrap capacitor voltage of the P-side switch over the power-down).
.include cells/zeboc_core.spice
.include benches/zeboc_adc.spice
XADC vinp vinn vrefp vrefn vdd 0 clk pd valid trk zeboc_adc
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vg ckgate 0 pwl(0 1 3920.875n 1 3922.875n 0 103983.375n 0 103985.375n 1)
Bclk clk 0 V = v(ckgate) * {vdd/2} * (1 + tanh(20 * sin(2 * 3.14159265358979 * 16e6 * time)))
* the clock's load for the time-step control (see the header)
Rck clk clkl 1k
Cck clkl 0 20f
* the step follows the truncation error (see the header)
.option trtol=1
Vpd pd 0 pwl(0 {vdd} 100.3n {vdd} 100.5n 0 3775.3n 0 3775.5n {vdd} 104165.3n {vdd}
+ 104165.5n 0)
Vsp srcp 0 1.025
Vsn srcn 0 0.775
Rsp srcp vinp 50
Rsn srcn vinn 50
.control
set num_threads=1
shell iverilog -g2012 -s zeboc_cosim -o zeboc_logic.vvp $ROOT/benches/zeboc_cosim.sv $ROOT/rtl/*.sv
save v(valid) v(pd) v(trk) v(clk) v(xadc.xcore.xswp.ct) v(xadc.xcore.xswp.cb)
tran 0.5n 108.5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake_long.dat v(valid) v(pd) v(trk) v(clk) v(xadc.xcore.xswp.ct)-v(xadc.xcore.xswp.cb)
.endc
.end

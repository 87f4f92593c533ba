* dac_settle: top-plate settling of every DAC group, both directions (F8).
* Simulates zeboc_core (array, 28 drivers, switches and comparator as load; comparator idle)
* for 1.93 us: 100 ns of tracking at 0 V differential, CM 0.9 V, then each of the 14 groups
* (X11..X0, XA, XB) in turn rises at 150 ns + 125 ns * i and falls 62.5 ns later, the other
* bits at 0. The post script (benches/dac_settle_post.py) takes, for each edge, the time from
* the X edge (the driver's input side, the P-side inverter included) until the top-plate
* difference stays within 0.25 LSB of its value 60 ns after the edge; 1 LSB = one code = the
* 480 group's step / 480. Prints t_settle_ns (worst group and direction) and lsb_mv.
* Maximum time step 100 ps: against 50 ps at ss_cold (`signoff sim signoff/zeboc.toml dac_settle
* --corner ss_cold --samples 0 -j 1`, commit 2126be6 and its clean-clone CI run) t_settle_ns
* 12.964 against 13.013 (the same group and edge, X10 rising), 123 s of CPU against about 210.
.include cells/zeboc_core.spice

XDUT vinp vinn vrefp vrefn vdd 0 trk 0
+ x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 xa xb cmpp cmpn zeboc_core
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vip vinp 0 0.9
Vin vinn 0 0.9
Vtrk trk 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
* X edges: 0.2 ns, like the logic's output (the driver's own pre-driver shapes the rest)
.param tr=0.2n
V11 x11 0 pwl(0 0 150n 0 '150n+tr' {vdd} 212.5n {vdd} '212.5n+tr' 0)
V10 x10 0 pwl(0 0 275n 0 '275n+tr' {vdd} 337.5n {vdd} '337.5n+tr' 0)
V9  x9  0 pwl(0 0 400n 0 '400n+tr' {vdd} 462.5n {vdd} '462.5n+tr' 0)
V8  x8  0 pwl(0 0 525n 0 '525n+tr' {vdd} 587.5n {vdd} '587.5n+tr' 0)
V7  x7  0 pwl(0 0 650n 0 '650n+tr' {vdd} 712.5n {vdd} '712.5n+tr' 0)
V6  x6  0 pwl(0 0 775n 0 '775n+tr' {vdd} 837.5n {vdd} '837.5n+tr' 0)
V5  x5  0 pwl(0 0 900n 0 '900n+tr' {vdd} 962.5n {vdd} '962.5n+tr' 0)
V4  x4  0 pwl(0 0 1025n 0 '1025n+tr' {vdd} 1087.5n {vdd} '1087.5n+tr' 0)
V3  x3  0 pwl(0 0 1150n 0 '1150n+tr' {vdd} 1212.5n {vdd} '1212.5n+tr' 0)
V2  x2  0 pwl(0 0 1275n 0 '1275n+tr' {vdd} 1337.5n {vdd} '1337.5n+tr' 0)
V1  x1  0 pwl(0 0 1400n 0 '1400n+tr' {vdd} 1462.5n {vdd} '1462.5n+tr' 0)
V0  x0  0 pwl(0 0 1525n 0 '1525n+tr' {vdd} 1587.5n {vdd} '1587.5n+tr' 0)
VA  xa  0 pwl(0 0 1650n 0 '1650n+tr' {vdd} 1712.5n {vdd} '1712.5n+tr' 0)
VB  xb  0 pwl(0 0 1775n 0 '1775n+tr' {vdd} 1837.5n {vdd} '1837.5n+tr' 0)

.control
set num_threads=1
save v(xdut.topp) v(xdut.topn)
tran 20p 1.9u 0 100p
let vd = v(xdut.topp) - v(xdut.topn)
set wr_singlescale
set wr_vecnames
wrdata dac_settle.dat vd
.endc
.end

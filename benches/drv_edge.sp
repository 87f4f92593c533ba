ZEBOC bottom-plate driver output edge (zeboc_drv, one unit)
* ---------------------------------------------------------------------------------------------
* drv_edge.sp: one driver unit's output edge into 16 Cu
* ---------------------------------------------------------------------------------------------
* Simulated length 42 ns: one rising and one falling edge.

* Supplies
Vdd vdd 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}

* Input edge
* X falls at 2 ns and rises at 22 ns in 0.2 ns, as from the logic, and reaches IN through a
* minimum inverter, as the P-side complement does in zeboc_core.
Vx   x  0 pwl(0 {vdd} 2n {vdd} 2.2n 0 22n 0 22.2n {vdd})
XMIN in x 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP in x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Device under test
XDUT in out vrefp vrefn vdd 0 zeboc_drv

* Load of one unit
* 16 array units with their bottom plates on OUT. The rest of the array (about 3.2 pF, 200 times
* this load) holds the top plate near 0.9 V, so a 0.9 V source stands for it: the driver then
* sees the whole 16 Cu, about 1 % more than in series with the rest. The kit's mult sets only
* the mismatch of the group; m makes the 16 copies.
XCL  top out sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
Vtop top 0   0.9

* Tighter Newton tolerance: the default reltol of 1e-3 is 1 mV on OUT, twice the settling band.
.options reltol=1e-6

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(x) v(in) v(out) v(xdut.g)

* Maximum step 5 ps: at 2.5 ps t_edge_ns is the same to 0.1 ps (7.4766 ns at ss_cold).
tran 1p 42n 0 5p

* Thresholds
* The band is 0.25 LSB of the 480 group: an error e on its 30 units' bottom plates moves the
* top-plate difference by 2 e 480 Cu/Ct, one LSB is 2 Vref Cu/Ct, so e must stay under Vref/1920.
let vh    = v(vdd)[0] / 2
let vref  = v(vrefp)[0] - v(vrefn)[0]
let band  = vref / 1920
let v10   = v(vrefn)[0] + 0.1 * vref
let v90   = v(vrefn)[0] + 0.9 * vref
set half  = "$&vh"
set limit = "$&band"
set low   = "$&v10"
set high  = "$&v90"

* Rising edge, OUT to VREFP
meas tran t_in_rise      when v(in)=$half rise=1 td=1n
meas tran out_fin_rise   find v(out) at=21.5n
let err_rise = abs(v(out) - out_fin_rise)
meas tran t_settled_rise when err_rise=$limit cross=last from=2n to=21.5n
meas tran t10_rise       when v(out)=$low rise=1
meas tran t90_rise       when v(out)=$high rise=1

* Falling edge, OUT to VREFN
meas tran t_in_fall      when v(in)=$half fall=1 td=21n
meas tran out_fin_fall   find v(out) at=41.5n
let err_fall = abs(v(out) - out_fin_fall)
meas tran t_settled_fall when err_fall=$limit cross=last from=22n to=41.5n
meas tran t90_fall       when v(out)=$high fall=1 td=21n
meas tran t10_fall       when v(out)=$low fall=1 td=21n

* Figures
let t_settle_rise_ns = (t_settled_rise - t_in_rise) * 1e9
let t_settle_fall_ns = (t_settled_fall - t_in_fall) * 1e9
let t_edge_ns        = t_settle_rise_ns
if t_settle_fall_ns > t_edge_ns
  let t_edge_ns = t_settle_fall_ns
end
let t_10_90_rise_ns  = (t90_rise - t10_rise) * 1e9
let t_90_10_fall_ns  = (t10_fall - t90_fall) * 1e9
let band_mv          = band * 1e3
print t_settle_rise_ns t_settle_fall_ns t_edge_ns
print t_10_90_rise_ns t_90_10_fall_ns band_mv

* Waveforms
set wr_singlescale
set wr_vecnames
wrdata drv_edge.dat v(x) v(in) v(xdut.g) v(out)
.endc
.end

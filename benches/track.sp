* track: ZEBOC sampling switches and array tracking and holding (zeboc_core, 50 ohm sources)
*
* What it simulates: zeboc_core with the control word held at the sampled state
* X = 1000_0110_0100 (X11, X6, X5, X2 = 1), XA = 1, XB = 0, CMPCK = 0; VINP and VINN each
* through 50 ohm from ideal sources at common mode 0.9 V; TRK with the real timing (16 MHz
* clock, 16-cycle conversions of 1 us: TRK high from cycle 0 to 3.5T = 218.75 ns, low for the
* remaining 781.25 ns; 0.2 ns edges). TRKB comes from the core's own inverter.
*
* Input, one conversion a microsecond:
*   conversion 0        -0.8 V differential (operating point and first track phase)
*   conversion 1        0 V from the start of its track phase: the full-scale step
*   conversion 2        0 V again; in its hold phase X7 (40 units) is set at 2.5 us and
*                       cleared at 2.9 us, so the post script measures one code 2u = step/40
*   conversions 3..34   -1 dBFS sine, 0.713 V peak differential, 15/32 MHz = 468.75 kHz:
*                       15 cycles in 32 conversions, coherent, every sample at its own phase
* Simulated length: 35 conversions = 35 us. Before, 64 samples of 31/64 MHz (67 us); side by
* side at ss_cold on one netlist (signoff sim, --samples 0 -j 1, two runs at once): 64 samples
* sampler_sfdr_db 87.41, hd3 -87.41 dBc, hold_drift_lsb 0.0006, step_err_lsb 0.0207,
* tg_stress_v 1.932, 10.5 min wall; 32 samples 87.68, -87.68, 0.0004, 0.0207, 1.934, 5.5 min.
*
* Written to the run folder (track.dat, one time column): both top plates, both ideal source
* nodes, TRK and TRKB; and (stress.dat) every node of the P-side switch XSWP, its ports and its
* inner nodes. benches/track_post.py reads them and prints step_err_lsb, sampler_sfdr_db,
* sampler_hd2_dbc, sampler_hd3_dbc, hold_drift_lsb, the measured lsb_mv, and tg_stress_v: the
* largest voltage across any two terminals of any MOS device of zeboc_tg over the whole run
* (design review R4).

.include cells/zeboc_core.spice

* Defaults for a run by hand; signoff's later .param lines win.
.param vdd=1.8 vrefp=1.0 vrefn=0.0
.param tcv=1u ttrk=218.75n tedge=0.2n
.param fin='15/(32*tcv)' apk=0.3565

VDD VDD 0 {vdd}
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}

* TRK: high at t = 0, falls (50 %) at 3.5T, rises again (50 %) at the start of each conversion.
VTRK TRK 0 PULSE({vdd} 0 {ttrk-tedge/2} {tedge} {tedge} {tcv-ttrk-tedge} {tcv})
VCK CMPCK 0 0

* Control word at the sampled state 1000_0110_0100, XA = 1, XB = 0. X7 pulses in conversion 2.
VX11 X11 0 {vdd}
VX10 X10 0 0
VX9 X9 0 0
VX8 X8 0 0
VX7 X7 0 PWL(0 0 2.5u 0 2.5002u {vdd} 2.9u {vdd} 2.9002u 0)
VX6 X6 0 {vdd}
VX5 X5 0 {vdd}
VX4 X4 0 0
VX3 X3 0 0
VX2 X2 0 {vdd}
VX1 X1 0 0
VX0 X0 0 0
VXA XA 0 {vdd}
VXB XB 0 0

* Inputs: common mode, then the step part (-0.4 V a side to 0 at 1 us), then the sine from 3 us.
VCM CM 0 0.9
VSTP STP CM PWL(0 -0.4 1u -0.4 1.001u 0)
VSTN STN CM PWL(0 0.4 1u 0.4 1.001u 0)
VSNP SP STP SIN(0 {apk} {fin} {3*tcv})
VSNN SN STN SIN(0 {-apk} {fin} {3*tcv})
RSP SP VINP 50
RSN SN VINN 50

XCORE VINP VINN VREFP VREFN VDD 0 TRK CMPCK X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 XA XB CMPP CMPN
+ zeboc_core

* Held values are read to tens of microvolts: tighter than the default tolerance.
.option reltol=1e-4

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn) v(sp) v(sn) v(trk) v(xcore.trkb) v(vinp) v(vdd)
save v(xcore.xswp.g) v(xcore.xswp.ct) v(xcore.xswp.cb) v(xcore.xswp.np) v(xcore.xswp.mid)
save v(xcore.xswp.pw) v(xcore.xswp.nw) v(xcore.xswp.td)
tran 0.1n 35u 0 1n
set wr_singlescale
set wr_vecnames
wrdata track.dat v(xcore.topp) v(xcore.topn) v(sp) v(sn) v(trk) v(xcore.trkb)
wrdata stress.dat v(vinp) v(xcore.topp) v(trk) v(xcore.trkb) v(vdd) v(xcore.xswp.g) v(xcore.xswp.ct) v(xcore.xswp.cb) v(xcore.xswp.np) v(xcore.xswp.mid) v(xcore.xswp.pw) v(xcore.xswp.nw) v(xcore.xswp.td)
.endc

.end

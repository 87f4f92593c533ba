"""core_params: the parameters of the real-number model, measured on zeboc_core (ZEBOC
architecture, section 5; design review, findings F1, F2, F10 and R3). The model bench and
adc_ramp run measure(); run alone (`python3 benches/core_params.py` as a command bench) it
prints every parameter as `name = number`.

Every deck instantiates the core as benches/weights_meas.py does: $SIGNOFF_HEADER (models,
corner, `.option seed`), $SIGNOFF_NETLIST, cells/zeboc_core.spice and one instance line, XCORE,
the only instance that draws mismatch; the bench's own elements are ideal sources, resistors
and capacitors. The draws are taken in instance order, so each deck gets the draw of the whole
converter's run (benches/zeboc_adc.spice wraps the same XCORE). Each deck prints the delvto of
the core's TRKB inverter NMOS and measure() fails if they differ.

Decks, in the order measure() runs them (CPU: CPU_NOTE below):
1. weights (benches/weights_meas.py, called): each group's and offset half's weight, Ct/Cu
   and one code 2u from DC charge steps; 3.4 us.
2. hold: three input levels, -0.6, +0.6 and 0 V differential (CM 0.9 V, 50 ohm a side), X at
   the sampled state 1000_0110_0100, XA = 1, XB = 0. Each level is tracked in a short cycle
   (31.25 ns track, hold, one evaluation) and then in a cycle with the conversion's timing:
   TRK high 218.75 ns, CMPCK rising 62.5 ns after TRK falls and high 31.25 ns, TRK rising
   again as CMPCK falls. The short cycle comes first because the boosted gate of zeboc_tg
   keeps a trace of the level it last sampled (its floating gate node shares charge with the
   channel at turn-on): at tt a 0.6 V change of level moved the next held value by 0.032 mV
   (5e-5 of the step) after a full track phase; with a DC input, as here, the previous sample is
   the same level. A held level is the mean top-plate difference over the 20 ns before CMPCK
   rises (CMPCK low). hold_gain g and hold_offset o: the least-squares line
   v_held = g v_in + o through the three; hold_resid: the largest distance from it.
   The 0 V level's hold then carries the comparator search, one evaluation a clock period as
   in a conversion (top plates floating, the comparator's kickback left on them). Between
   evaluations the held difference is moved, as the DAC moves it in a conversion, by two
   ideal capacitors of 1.5 kit units (the unit's formula at this corner, no mismatch; 0.1 % of
   Ct) from bench sources onto the top plates: a 1 nF integrator steps its level down after
   CMPP = 1 and up after CMPP = 0 by 12 mV, 6 mV, ... (bisection, 8 steps, range +-24 mV about
   the 0 V level's held difference for Ct = Ct/Cu x the kit's unit; the drawn array's wiring
   adds about 11 % to each unit, so the steps come out 0.87 to 0.92 of that over tt, ss_cold
   and ff_hot: +-21 mV at least, +-7 sigma of the comparator offset, whose 3 sigma is 8.8 mV).
   v_td is read 0.3 ns before CMPCK rises and the decision (CMPP) 0.1 ns before CMPCK
   falls, where the logic registers it; an evaluation must have resolved (CMPP and CMPN apart,
   LP and LN more than VDD/2 apart). cmp_offset v_os is the middle of the bracket between the
   highest v_td decided 0 and the lowest decided 1 (at most 0.15 mV wide, else the bench fails;
   0.083 to 0.086 mV at tt, ss_cold and ff_hot). Sign: CMPP = 1 when v_td > v_os, checked at
   the +-0.6 V levels' evaluations.
   The injection also gives Ct in farads (the steps against the ideal capacitors' charge).
   1.72 us of transient.
3. noise, the default sparse solver (KLU breaks .noise), 1 kHz to 100 GHz, 20 points a decade:
   a. sampling: TRK high, CMPCK low, inputs at 0.9 V through 50 ohm. In a DC solution the
      bootstrap capacitor of zeboc_tg is open and the gate sits at VDD, not at the input plus
      the boost; a voltage source across each bootstrap capacitor holds it at the voltage
      the hold deck's last track phase ended with (1.57 V at tt), so that the NMOS conducts as
      when tracking (the operating point's gate-input voltage is printed; on the schematic
      switch the devices' gds were NMOS 9.3, 10.3, 8.8 mS, PMOS 0.66, 0.07, 1.45 mS at tt,
      ss_cold, ff_hot, which the extracted switch's renumbered devices no longer name). Two
      outputs: v(topp, topn) (samp_noise_top), and the held difference
      that the sampled charge leaves once the bottom plates are back at their driven levels,
      v(topp) - v(topn) - sum_k (C_k / Ct)(v(bp_k) - v(bn_k)), C_k / Ct from the weights
      (samp_noise, the model's). The first counts the top plates following the bottom plates
      above about 1 GHz, where the drivers cannot hold them and which the frozen charge does not
      keep; the second is the sampled noise. Both are compared with sqrt(2 kT / Ct), Ct from the
      hold deck: at tt 0.068 and 0.045 mV against 0.048 mV. The second stays 7 to 8 % under kT/C
      at every corner; the share of each resistor and channel was not traced further.
   b. comparator: the method of benches/cmp_noise.sp (integrate-and-dump window), on XCMP
      inside the core: TRK low, CMPCK high, the top plates forced at 0.9 V with a differential
      AC source, DP and DN held at VDD - Vthn/2 through 0 V sensing sources, LP and LN at VDD
      (these forcing elements hang on resistors switched from 1e15 to 1 mohm for this run);
      output I(DP) - I(DN), input-referred, weighted by sinc^2(pi f T_int) and integrated;
      plus the reset kT/C term 2kT / C / A^2 (C = Id T_int / Vthn, A = gm Vthn / Id). Vthn:
      cmp_noise's reference device, an nfet_01v8 of the cross NMOS's size (W 2, L 0.3) with gate
      and drain at VDD and 0.1 uA x W/L out of its source (until the leaves were drawn, the
      cell's own XM3 in a DC sweep of DP; the extracted comparator renumbers its devices).
      T_int: from the hold deck's evaluation nearest the threshold, CMPCK crossing VDD/2 to the
      mean of DP and DN crossing VDD - Vthn. No S-curve.
4. hd (harmonics=True only): the track bench's method made short. -1 dBFS sine (0.713 V peak
   differential) at 2007/4096 MHz (489.99 kHz), CMPCK low, X at the sampled state; 9 track
   and hold cycles with the conversion's track phase (218.75 ns) and a hold of 36.35 ns, the
   sample instants (TRK falling) an eighth of the input period apart, so that the 8 measured
   samples fall on the 8 phases k/8 of the sine (the first cycle, from the operating point, is
   discarded). Held value read 21.25 ns after TRK falls (as benches/track_post.py). DFT of the
   8 ordered by phase:
   sampler_hd2, sampler_hd3 in dBc; h2, h3 such that v_held = g v + h2 v^2 + h3 v^3 gives the
   same second and third harmonic amplitudes at 0.713 V, signed by each harmonic's phase
   against the phase that polynomial gives at the measured fundamental's phase; the phase
   left over is printed (0 = in line, 90 = quadrature, where the sign means little).
   2.41 us of transient. Eight phases resolve the second and third harmonics; the fifth folds
   onto the third's bin and the sixth onto the second's. In the track bench's 64 samples (bash
   .ci/run on a clean clone of commit 2126be6) HD5 is at most -104.0 dBc (ss_cold, against HD3
   -87.0), so it moves HD3 by at most 1.2 dB; HD6 is at most -114.0 dBc, and HD2 (-110 to -133
   dBc) matters to nothing the model prints. With 16 phases (4.45 us) the deck took about twice
   the CPU.

Numerics. hold: gear, reltol 1e-4, maximum step 2 ns; against reltol 1e-5 and 1 ns (twice the
CPU) g moved by 4e-6, o by 0.6 uV, the held levels by 3 uV, and the threshold by 0.09 mV, the
size of its bracket (at tt the numerics decide an input of 0.02 mV either way). hd: reltol
1e-4 as the track bench, maximum step 4 ns; against 1 ns (twice the CPU) HD3 moved 0.06 dB
and h3 0.7 %. Both with device bypass (`.option bypass=1`) until the leaves were drawn; the hd
deck then dropped it (a moving input, design review R11). Against the same decks without it
(the model bench at tt, `signoff sim signoff/zeboc.toml model --corner tt --samples 0 -j 1`,
on commit 2126be6 with only these settings changed, side by side with the commit's own run on the same machine load): g and o the same to 1e-6 and 0.03 uV, the threshold -0.021 against +0.062 mV
(within its 0.085 mV bracket), HD2 -110.8 against -110.1 dBc, HD3 -86.81 against -86.96 dBc,
the model's SNDR 60.242 against 60.259 dB; hold deck 28.5 s against 39.1 s, hd 25.1 against
26.4 s.

Against the other benches, at tt: benches/cmp_noise.sp (the comparator alone, ideal inputs)
gives noise_mv 0.1478 (T_int 1.889 ns); here 0.1440 (T_int 1.981 ns, the top plates and their
kickback on the inputs), 0.1069 and 0.1797 mV at ss_cold and ff_hot (cmp_noise: 0.1092,
0.1833). benches/track.sp (64 samples at 484 kHz, 1 ns steps) gives sampler_hd3_dbc -86.12 and
hd2 -116.0; here -86.95 and -111.0. At a mismatch sample (the tt sample header with another
seed) the delvto of XM1 was the same in these decks and in the whole converter's deck
(m.xadc.xcore.xcmp.xm1), 1.50318e-3 V, and so were those of XM2, the switch NMOS, a driver
device and the first and last array unit.

Shared results: the model, adc_ramp, odc_levels and weights benches run these decks on the same
corner and draw (the same header, netlist and core give the same deck, but for the run folder's
path). Each deck therefore runs through zeboc_run.run_ngspice with shared=True: the first bench
to reach it simulates it, and the others copy its log and data files from build/shared_runs
(named by a hash of the deck and of every project file it includes; the log's first line names
the run folder that simulated it, and the CPU comment below says "shared result"). A changed
deck, netlist, header or core is a new hash and a new simulation.

CPU_NOTE: ngspice CPU seconds at one thread on the extracted array, measured by this module
(printed as comments) in `signoff sim signoff/zeboc.toml core_params --corner tt --samples 0
-j 1` through a temporary command bench, machine load 1.7 to 2.9 on 8 cores: weights 52.1,
hold 31.4, noise 5.9, hd 27.8 (117 s; 2 min 5 s wall). The weights deck's own header gives it
30 s; on that scale the other three take 38 s, 68 s in all, 51 s without the harmonics deck.
Two at a time (ss_cold, ff_hot): weights 64, hold 37, noise 6 to 7, hd 27 to 30 s. Another
run, harmonics off: weights 37, hold 34, noise 5 s: the shared machine moves these by 40 %.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import weights_meas as wm  # noqa: E402
import zeboc_run as zr  # noqa: E402

CM = 0.9                        # input common mode, V
T_CLK = zr.T_CLK                # 62.5 ns
T_EDGE = 0.2e-9                 # TRK and CMPCK edges, as the logic's bridges make them
T_TRK = 3.5 * T_CLK             # TRK high in a conversion (218.75 ns)
T_TO_CK = T_CLK                 # TRK falls at 3.5T, the first CMPCK rises at 4.5T
T_CK = T_CLK / 2                # CMPCK high (31.25 ns)
DELVTO_DEV = wm.DELVTO_DEV
CORE = ("XCORE vinp vinn vrefp vrefn vdd 0 trk cmpck "
        + " ".join(p.lower() for p in wm.PINS) + " cmpp cmpn zeboc_core")
K_B = 1.380649e-23
# the kit's unit (1 x 1 um cap_mim_m3_1) at the header's cap corner, without its mismatch
CU_EXPR = "sw_cap_mim_ca*(1+sw_cap_mim_dw*1e6)*(1+sw_cap_mim_dw*1e6)"

# hold deck: hold step and comparator threshold
HOLD_LEVELS = [-0.6, 0.6, 0.0]  # V differential, in this order; the last hold is searched
T_PRE = T_CLK / 2               # short cycle before each level: track, hold, one evaluation
T_WIN = 20e-9                   # a held level: mean over the 20 ns before CMPCK would rise
N_EVAL = 9                      # evaluations in the search, one a clock period
SEARCH_STEPS = [12e-3 / 2 ** k for k in range(N_EVAL - 1)]   # 12 mV .. 94 uV: +-24 mV
K_INJ = 1.5                     # injection capacitor on each top plate, kit units
T_UPD = 10e-9                   # a step's trapezoid (1 ns edges) has the area of 10 ns
OS_RES = 0.15e-3                # widest accepted bracket of the threshold, V
RELTOL_HOLD = 1e-4
T_MAX_HOLD = 2e-9
# noise deck
F_LO, F_HI, PTS_DEC = 1e3, 100e9, 20
I_VTH = 0.1e-6 * 2.0 / 0.3      # threshold current of the cross NMOS XM3 (W 2, L 0.3)
# hd deck
F_IN = 2007 / 4096 * 1e6        # 489.99 kHz
A_IN = 0.713                    # V peak differential (-1 dBFS)
D_PH = 1 / (16 * F_IN)          # a sixteenth of the input period (127.55 ns)
HD_STEPS = [-2] + list(range(0, 16, 2))          # TRK falls at s D_PH: phases k/8 of the sine
N_HD = 8                                           # measured samples
T_READ_HD = 21.25e-9            # held value read 21.25 ns after TRK falls (the track bench's)
RELTOL_HD = 1e-4
T_MAX_HD = 4e-9


# --------------------------------------------------------------------------------------------
# deck text

def drive(x):
    return "{vdd}" if x else "0"


def head(c, title):
    return [
        f"{title} (generated by benches/core_params.py)",
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {zr.ROOT}/cells/zeboc_core.spice",
        CORE,
        "Vdd vdd 0 {vdd}",
        "Vrp vrefp 0 {vrefp}",
        "Vrn vrefn 0 {vrefn}",
    ] + [f"V{p.lower()} {p.lower()} 0 {drive(wm.SAMPLED[p])}" for p in wm.PINS]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def control(save, body):
    return [".control", "set num_threads=1", "save " + " ".join(save)] + body + [
        f"let dvt = @{DELVTO_DEV}[delvto]",
        "echo core_params_delvto_v = $&dvt",
        ".endc",
        ".end",
    ]


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} " + " ".join(vectors)]


def hold_schedule():
    """Cycles as in a conversion: TRK high, TRK falls, CMPCK rises T_TO_CK later (the held
    level is read before it), CMPCK falls T_CK later and TRK rises at that edge. Each level:
    a short cycle, then the measured one. The last hold carries the search."""
    cyc, t = [], 0.0
    for lv in HOLD_LEVELS:
        for pre in (True, False):
            fall = t + (T_PRE if pre else T_TRK)
            ck = fall + (T_PRE if pre else T_TO_CK)
            cyc.append({"rise": t, "fall": fall, "level": lv, "pre": pre,
                        "ck": ck, "ck_end": ck + T_CK})
            t = ck + T_CK
    last = cyc[-1]
    evals = [{"ck": last["ck"] + k * T_CLK, "ck_end": last["ck"] + k * T_CLK + T_CK}
             for k in range(N_EVAL)]
    return {"cycles": cyc, "levels": [cy for cy in cyc if not cy["pre"]], "eval": evals,
            "stop": evals[-1]["ck_end"] + 5e-9}


def hold_deck(c, s, ct_cu):
    vdd = c.vdd
    cycles = s["cycles"]
    trk, lvp, ck, gs = [(0, vdd)], [(0, cycles[0]["level"])], [(0, 0)], [(0, 0)]
    for i, cy in enumerate(cycles):
        if i:
            trk += [(cy["rise"], 0), (cy["rise"] + T_EDGE, vdd)]
        trk += [(cy["fall"], vdd), (cy["fall"] + T_EDGE, 0)]
        if i + 1 < len(cycles):
            ck += [(cy["ck"], 0), (cy["ck"] + T_EDGE, vdd),
                   (cy["ck_end"], vdd), (cy["ck_end"] + T_EDGE, 0)]
            if cycles[i + 1]["level"] != cy["level"]:
                # the next level is applied while CMPCK is high, the top plates held
                lvp += [(cy["ck"] + 2e-9, cy["level"]),
                        (cy["ck"] + 3e-9, cycles[i + 1]["level"])]
    for k, ev in enumerate(s["eval"]):
        ck += [(ev["ck"], 0), (ev["ck"] + T_EDGE, vdd),
               (ev["ck_end"], vdd), (ev["ck_end"] + T_EDGE, 0)]
        if k < len(SEARCH_STEPS):
            h = SEARCH_STEPS[k] * 1e3 / (T_UPD * 1e9)   # mV/ns over the window: one step
            a = ev["ck_end"] + 1e-9
            gs += [(a, 0), (a + 1e-9, h), (a + T_UPD, h), (a + T_UPD + 1e-9, 0)]
    # lev: the intended change of the held difference, V. The plates take +-k lev through
    # K_INJ units each, which moves the difference by 2 k K_INJ Cu / Ct = lev for Ct = ct_cu Cu.
    k_inj = ct_cu / (2 * K_INJ)
    lines = head(c, "core_params hold: hold step and comparator threshold on zeboc_core") + [
        f"Vtrk trk 0 {pwl(trk)}",
        f"Vck cmpck 0 {pwl(ck)}",
        f"Vlvp lvp 0 {pwl(lvp)}",
        f"Bsp srcp 0 V={CM}+0.5*v(lvp)",
        f"Bsn srcn 0 V={CM}-0.5*v(lvp)",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        # search: 1 mA per (mV/ns) of gs into 1 nF; down after CMPP = 1, up after CMPP = 0
        f"Vgs gs 0 {pwl(gs)}",
        "Cint lev 0 1n",
        "Rint lev 0 1e12",
        f"Bint 0 lev I=1m*v(gs)*(v(cmpp) > {vdd / 2:g} ? -1 : 1)",
        f"Bup uinp 0 V={k_inj:.6g}*v(lev)",
        f"Bun uinn 0 V={-k_inj:.6g}*v(lev)",
        f"Cjp uinp xcore.topp {{{K_INJ:g}*{CU_EXPR}}}",
        f"Cjn uinn xcore.topn {{{K_INJ:g}*{CU_EXPR}}}",
        f"Vcu cu 0 {{1e15*{CU_EXPR}}}",
        f".option reltol={RELTOL_HOLD:g} method=gear bypass=1",
    ]
    vec = ["v(xcore.topp)", "v(xcore.topn)", "v(srcp)", "v(srcn)", "v(trk)", "v(cmpck)",
           "v(cmpp)", "v(cmpn)", "v(xcore.xcmp.dp)", "v(xcore.xcmp.dn)", "v(xcore.xcmp.lp)",
           "v(xcore.xcmp.ln)", "v(xcore.xswp.ct)", "v(xcore.xswp.cb)", "v(xcore.xswn.ct)",
           "v(xcore.xswn.cb)", "v(lev)", "v(cu)"]
    lines += control(vec, [f"tran 0.1n {s['stop']:.6e} 0 {T_MAX_HOLD:.1e}"]
                     + wrdata("hold.dat", vec))
    return "\n".join(lines) + "\n"


def noise_deck(c, vboot, alpha):
    """vboot: the two bootstrap capacitors' tracking voltages; alpha: each P-side bottom
    plate's capacitance over Ct, in wm.PINS order (the N side mirrors it)."""
    vdd = c.vdd
    bottom = " + ".join(f"{a:.6e}*(v(xcore.bp{p[1:].lower()})-v(xcore.bn{p[1:].lower()}))"
                        for a, p in zip(alpha, wm.PINS))
    lines = head(c, "core_params noise: sampling and comparator noise of zeboc_core") + [
        f"Vsp srcp 0 dc {CM} ac 1",
        f"Vsn srcn 0 {CM}",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        "Vtrk trk 0 {vdd}",
        "Vck cmpck 0 0",
        "Btk tk 0 V=temper",
        # the bootstrap capacitors at their tracking voltage (open in a DC solution)
        f"Vbsp xcore.xswp.ct xcore.xswp.cb {vboot[0]:.6f}",
        f"Vbsn xcore.xswn.ct xcore.xswn.cb {vboot[1]:.6f}",
        # held difference left by the sampled charge, the bottom plates' share taken out
        f"Bq nq 0 V=v(xcore.topp)-v(xcore.topn)-({bottom})",
        # comparator run: forcing elements on resistors switched from 1e15 to 1 mohm
        f"Vcm ncm 0 {CM}",
        "Vdn nd ncm dc 0 ac 1",
        "Efp fp ncm nd ncm 0.5",
        "Efn fn ncm nd ncm -0.5",
        "Rfp fp xcore.topp 1e15",
        "Rfn fn xcore.topn 1e15",
        "Vhp hp 0 1.5",
        "Vsdp hp sdp 0",
        "Vsdn hp sdn 0",
        "Rfdp sdp xcore.xcmp.dp 1e15",
        "Rfdn sdn xcore.xcmp.dn 1e15",
        "Vlf lf 0 {vdd}",
        "Rflp lf xcore.xcmp.lp 1e15",
        "Rfln lf xcore.xcmp.ln 1e15",
        "Hp np 0 Vsdp 1",
        "Hn nn 0 Vsdn 1",
        "Eo nout 0 np nn 1",
        # Vthn reference: the cross NMOS's size, gate and drain at VDD, 0.1 uA x W/L (cmp_noise's)
        "XREF vdd vdd vsr 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"IREF vsr 0 {I_VTH:.6e}",
        ".option sparse",
    ]
    sw = ["rfp", "rfn", "rfdp", "rfdn", "rflp", "rfln"]
    noise = f"dec {PTS_DEC} {F_LO:g} {F_HI:g}"
    # A save list drops the noise plots (ngspice 45): "delete all" clears it before .noise.
    body = [
        "op",
        "let gp = v(xcore.xswp.g) - v(vinp)",
        "let gn = v(xcore.xswn.g) - v(vinn)",
        "let tkv = v(tk)",
        "echo core_params_op_track = $&gp $&gn",
        "echo core_params_temp_c = $&tkv",
        "delete all",
        f"noise v(xcore.topp,xcore.topn) vsp {noise}",
        "setplot noise1",
    ] + wrdata("noise_top.dat", ["onoise_spectrum"]) + [
        f"noise v(nq) vsp {noise}",
        "setplot noise3",
    ] + wrdata("noise_smp.dat", ["onoise_spectrum"]) + [
        f"alter {r} = 1m" for r in sw
    ] + [
        "alter vtrk dc = 0",
        f"alter vck dc = {vdd:g}",
        "op",
        f"let vthn = {vdd:g} - v(vsr)",
        "let vh = " + f"{vdd:g} - vthn/2",
        "echo core_params_vthn = $&vthn",
        "alter vhp dc = $&vh",
        "delete all",
        "op",
        "let id0 = i(vsdp)",
        "let id1 = i(vsdn)",
        "echo core_params_op_eval = $&id0 $&id1",
        f"noise v(nout) vdn {noise}",
        "setplot noise5",
    ] + wrdata("noise_cmp.dat", ["inoise_spectrum", "onoise_spectrum"])
    lines += control(["all"], body)
    return "\n".join(lines) + "\n"


def hd_schedule():
    t0 = T_TRK + 2 * D_PH                           # the warm-up sample falls at 218.75 ns
    falls = [t0 + s * D_PH for s in HD_STEPS]
    return {"t0": t0, "falls": falls, "stop": falls[-1] + T_READ_HD + 2e-9}


def hd_deck(c, s):
    vdd = c.vdd
    trk = [(0, vdd)]
    for i, f in enumerate(s["falls"]):
        if i:
            trk += [(f - T_TRK - T_EDGE / 2, 0), (f - T_TRK + T_EDGE / 2, vdd)]
        trk += [(f - T_EDGE / 2, vdd), (f + T_EDGE / 2, 0)]
    arg = f"{2 * math.pi * F_IN:.10e}*(time-{s['t0']:.10e})"
    lines = head(c, "core_params hd: sampler harmonics on zeboc_core, 490 kHz, -1 dBFS") + [
        f"Vtrk trk 0 {pwl(trk)}",
        "Vck cmpck 0 0",
        f"Bsp srcp 0 V={CM}+{A_IN / 2:.6g}*sin({arg})",
        f"Bsn srcn 0 V={CM}-{A_IN / 2:.6g}*sin({arg})",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        # no device bypass on a moving input (design review R11): it moved HD3 by 0.15 dB
        f".option reltol={RELTOL_HD:g}",
    ]
    vec = ["v(xcore.topp)", "v(xcore.topn)", "v(srcp)", "v(srcn)", "v(trk)"]
    lines += control(vec, [f"tran 0.1n {s['stop']:.6e} 0 {T_MAX_HD:.1e}"]
                     + wrdata("hd.dat", vec))
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------
# reading the runs

def read_dat(path, want):
    """Columns of a wrdata file (time or frequency first) by name, as numpy arrays."""
    import numpy as np
    if not os.path.exists(path):
        zr.die(f"{path} is missing: ngspice did not write it")
    with open(path) as fh:
        names = [n.lower() for n in fh.readline().split()]
    missing = [w for w in want if w not in names]
    if missing:
        zr.die(f"{path} has no column {missing}; it has {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        zr.die(f"{path} has no data or a value that is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def at(t, y, x):
    import numpy as np
    if not t[0] <= x <= t[-1]:
        zr.die(f"time {x:.4e} s is outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    return float(np.interp(x, t, y))


def mean(t, y, a, b):
    """Time average of y over [a, b], trapezoids on the simulator's own points."""
    import numpy as np
    if a < t[0] or b > t[-1]:
        zr.die(f"the run ({t[0]:.3e} to {t[-1]:.3e} s) does not cover {a:.3e} to {b:.3e} s")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2) / (b - a))


def cross(t, y, level, rising):
    """First time y crosses level (upwards if rising), linear between points; None if never."""
    import numpy as np
    d = (y - level) if rising else (level - y)
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i]))


def integral(f, psd):
    """Trapezoids over the analysis points (as benches/cmp_noise.sp integrates)."""
    import numpy as np
    return float(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(f)))


def printed(text, name, deck, count=1):
    """Numbers that a deck echoed as 'core_params_NAME = a b ...'."""
    m = re.search(rf"^core_params_{name} = (.+)$", text, re.M)
    if not m:
        zr.die(f"the {deck} deck printed no {name}")
    try:
        vals = [float(v) for v in m.group(1).split()]
    except ValueError:
        zr.die(f"unparsed line in the {deck} deck's log: {m.group(0)}")
    if len(vals) != count or not all(math.isfinite(v) for v in vals):
        zr.die(f"the {deck} deck printed {m.group(0)!r}: expected {count} finite numbers")
    return vals if count > 1 else vals[0]


def run(c, text, name, cpu):
    """One deck in the run folder; its ngspice CPU seconds go into cpu[name]."""
    t0 = os.times()
    log = zr.run_ngspice(c, text, f"core_params_{name}.sp", f"core_params_{name}.log",
                         shared=True)
    t1 = os.times()
    cpu[name] = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if zr.was_shared(c, f"core_params_{name}.log"):
        cpu[name] = None
    return log


def hold_figures(c, s, path, ct_cu):
    """Hold-step line, threshold search and Ct from the hold deck's waveforms."""
    import numpy as np
    col = read_dat(path, ["time", "v(xcore.topp)", "v(xcore.topn)", "v(srcp)", "v(srcn)",
                          "v(cmpck)", "v(cmpp)", "v(cmpn)", "v(xcore.xcmp.dp)",
                          "v(xcore.xcmp.dn)", "v(xcore.xcmp.lp)", "v(xcore.xcmp.ln)",
                          "v(xcore.xswp.ct)", "v(xcore.xswp.cb)", "v(xcore.xswn.ct)",
                          "v(xcore.xswn.cb)", "v(lev)", "v(cu)"])
    t = col["time"]
    vd = col["v(xcore.topp)"] - col["v(xcore.topn)"]
    vin = col["v(srcp)"] - col["v(srcn)"]
    r = {"t": t, "col": col}
    x = [mean(t, vin, cy["ck"] - T_WIN, cy["ck"]) for cy in s["levels"]]
    y = [mean(t, vd, cy["ck"] - T_WIN, cy["ck"]) for cy in s["levels"]]
    g, o = np.polyfit(x, y, 1)
    if not 0.95 < g < 1.05:
        zr.die(f"hold gain {g:.5f}: the top plates do not follow the input")
    r["g"], r["o"] = float(g), float(o)
    r["hold_resid_v"] = float(np.max(np.abs(np.array(y) - (g * np.array(x) + o))))
    r["hold_levels"] = list(zip(x, y))
    # bootstrap capacitor voltages at the end of the last track phase (for the noise deck)
    tb = s["levels"][-1]["fall"] - 1e-9
    r["vboot"] = (at(t, col["v(xcore.xswp.ct)"] - col["v(xcore.xswp.cb)"], tb),
                  at(t, col["v(xcore.xswn.ct)"] - col["v(xcore.xswn.cb)"], tb))
    half = c.vdd / 2

    def decision(e):
        te = e["ck_end"] - 0.1e-9
        p, n = at(t, col["v(cmpp)"], te), at(t, col["v(cmpn)"], te)
        sep = abs(at(t, col["v(xcore.xcmp.lp)"], te) - at(t, col["v(xcore.xcmp.ln)"], te))
        if (p > half) == (n > half) or sep < half:
            zr.die(f"the evaluation at {e['ck'] * 1e9:.2f} ns did not resolve "
                   f"(CMPP {p:.3f} V, CMPN {n:.3f} V, |LP - LN| {sep:.3f} V)")
        return int(p > half)

    for cy, (_, v) in zip(s["levels"], r["hold_levels"]):
        if abs(v) > 0.1 and decision(cy) != int(v > 0):
            zr.die(f"the comparator decided {decision(cy)} at a held difference of {v:+.3f} V:"
                   " CMPP = 1 must mean TOPP above TOPN")
    ev = [{"v_td": at(t, vd, e["ck"] - 0.3e-9), "d": decision(e), "ck": e["ck"]}
          for e in s["eval"]]
    zeros = [e["v_td"] for e in ev if e["d"] == 0]
    ones = [e["v_td"] for e in ev if e["d"] == 1]
    if not zeros or not ones:
        zr.die(f"the threshold search decided {'1' if ones else '0'} at every level, from "
               f"{min(e['v_td'] for e in ev) * 1e3:.3f} to "
               f"{max(e['v_td'] for e in ev) * 1e3:.3f} mV: the threshold is outside its range")
    lo, hi = max(zeros), min(ones)
    if not lo < hi:
        zr.die(f"the decisions are not monotonic in the held difference: 0 at {lo * 1e3:.4f} "
               f"mV, 1 at {hi * 1e3:.4f} mV")
    if hi - lo > OS_RES:
        zr.die(f"the threshold is bracketed to {(hi - lo) * 1e3:.4f} mV, over "
               f"{OS_RES * 1e3:.2f} mV")
    r["vos"], r["vos_bracket_v"], r["search"] = (lo + hi) / 2, hi - lo, ev
    # Ct in farads: each step moves the difference by 2 k_inj K_INJ cu dlev / Ct, and
    # k_inj = ct_cu / (2 K_INJ): the slope of dv_td against dlev is ct_cu cu / Ct
    cu = float(col["v(cu)"][0]) * 1e-15
    lev = np.array([at(t, col["v(lev)"], e["ck"] - 0.3e-9) for e in s["eval"]])
    dl, dv = np.diff(lev), np.diff([e["v_td"] for e in ev])
    slope = float(np.sum(dl * dv) / np.sum(dl * dl))
    if not 0.5 < slope < 2:
        zr.die(f"the search steps moved the held difference by {slope:.3f} of their size")
    r["ct_f"], r["cu_kit_f"], r["step_scale"] = ct_cu * cu / slope, cu, slope
    return r


def t_int(c, hold, vthn):
    """Integration window of the evaluation nearest the threshold: CMPCK crossing VDD/2 to
    the mean of DP and DN crossing VDD - Vthn (as benches/cmp_noise.sp)."""
    col, t = hold["col"], hold["t"]
    e = min(hold["search"], key=lambda e: abs(e["v_td"] - hold["vos"]))
    m = (t >= e["ck"] - 1e-9) & (t <= e["ck"] + T_CK)
    cmd = (col["v(xcore.xcmp.dp)"][m] + col["v(xcore.xcmp.dn)"][m]) / 2
    t_ck = cross(t[m], col["v(cmpck)"][m], c.vdd / 2, rising=True)
    t_end = cross(t[m], cmd, c.vdd - vthn, rising=False)
    if t_ck is None or t_end is None or not t_end > t_ck:
        zr.die("the comparator's integration window could not be read from the hold deck")
    return t_end - t_ck


def noise_figures(c, text, hold):
    import numpy as np
    r = {}
    gp, gn = printed(text, "op_track", "noise", 2)
    r["op_track"] = {"g_minus_in_v": (gp, gn)}
    t_k = printed(text, "temp_c", "noise") + 273.15
    top = read_dat(os.path.join(c.dir, "noise_top.dat"), ["frequency", "onoise_spectrum"])
    smp = read_dat(os.path.join(c.dir, "noise_smp.dat"), ["frequency", "onoise_spectrum"])
    r["sn_top_v"] = math.sqrt(integral(top["frequency"], top["onoise_spectrum"] ** 2))
    r["sn"] = math.sqrt(integral(smp["frequency"], smp["onoise_spectrum"] ** 2))
    r["sn_ktc_v"] = math.sqrt(2 * K_B * t_k / hold["ct_f"])
    # comparator
    vthn = printed(text, "vthn", "noise")
    id_p, id_n = printed(text, "op_eval", "noise", 2)
    cm = read_dat(os.path.join(c.dir, "noise_cmp.dat"),
                  ["frequency", "inoise_spectrum", "onoise_spectrum"])
    f = cm["frequency"]
    i1m = int(np.argmin(np.abs(f - 1e6)))
    gm = float(cm["onoise_spectrum"][i1m] / cm["inoise_spectrum"][i1m])
    if not (id_p > 0 and id_n > 0 and gm > 0):
        zr.die(f"comparator operating point: Id {id_p:.4g} and {id_n:.4g} A, gm {gm:.4g} S")
    tint = t_int(c, hold, vthn)
    x = np.pi * f * tint
    var_pair = integral(f, cm["inoise_spectrum"] ** 2 * (np.sin(x) / x) ** 2)
    a_gain = gm * vthn / id_p
    c_int = id_p * tint / vthn
    var_rst = 2 * K_B * t_k / c_int / a_gain ** 2
    r.update({"cn": math.sqrt(var_pair + var_rst), "cn_pair_v": math.sqrt(var_pair),
              "cn_reset_v": math.sqrt(var_rst), "vthn_v": vthn, "t_int_s": tint,
              "gm_id": gm / id_p, "id_pair_a": id_p, "c_int_f": c_int, "temp_k": t_k})
    return r


def fold(deg):
    """An angle taken modulo 180 degrees into (-90, 90]."""
    d = (deg + 90.0) % 180.0 - 90.0
    return 90.0 if d == -90.0 else d


def hd_figures(c, s, path):
    """DFT of the eight held samples ordered by phase (see the module's docstring)."""
    import numpy as np
    col = read_dat(path, ["time", "v(xcore.topp)", "v(xcore.topn)"])
    t = col["time"]
    vd = col["v(xcore.topp)"] - col["v(xcore.topn)"]
    y = np.full(N_HD, np.nan)
    for f_, st in zip(s["falls"], HD_STEPS):
        if st >= 0:                                   # st < 0: the warm-up sample
            y[(st // 2) % N_HD] = at(t, vd, f_ + T_READ_HD)
    if np.isnan(y).any():
        zr.die("the harmonic samples do not cover the eight phases")
    Y = np.fft.fft(y)
    amp = 2 * np.abs(Y[:4]) / N_HD
    if not 0.95 < amp[1] / A_IN < 1.05 or int(np.argmax(amp[1:])) != 0:
        zr.die(f"the held sine's fundamental is {amp[1]:.4f} V against {A_IN} V at the input")
    # B sin(theta + phi) puts N_HD/2 B exp(i(phi - pi/2)) in bin 1; the polynomial's terms at
    # that phase: h2 v^2 -> -h2 A^2/2 cos(2(theta + phi)), h3 v^3 -> -h3 A^3/4 sin(3(...))
    phi = float(np.angle(Y[1])) + np.pi / 2
    c2 = Y[2] * np.conj(-np.exp(2j * phi))
    c3 = Y[3] * np.conj(-np.exp(1j * (3 * phi - np.pi / 2)))
    return {
        "hd2_dbc": 20 * math.log10(amp[2] / amp[1]),
        "hd3_dbc": 20 * math.log10(amp[3] / amp[1]),
        "h2": math.copysign(2 * amp[2] / A_IN ** 2, c2.real),
        "h3": math.copysign(4 * amp[3] / A_IN ** 3, c3.real),
        "h2_phase_deg": fold(math.degrees(math.atan2(c2.imag, c2.real))),
        "h3_phase_deg": fold(math.degrees(math.atan2(c3.imag, c3.real))),
        "hd_gain": float(amp[1] / A_IN),
        "hd_samples": [float(v) for v in y],
    }


# --------------------------------------------------------------------------------------------

def measure(c, harmonics=True):
    """The model's parameters at signoff's corner and sample, a dict (V, F, s unless named):
      weights (12, units, sum 1032), wa, wb, ct_cu, code_v (one code 2u), delvto
          weights_meas.measure()
      g, o, hold_resid_v, hold_levels   held difference = g v_in + o (v_in = VINP - VINN)
      vos, vos_bracket_v, search        comparator: CMPP = 1 when the held difference > vos
      cn (rms), cn_pair_v, cn_reset_v, t_int_s, vthn_v, gm_id, id_pair_a, c_int_f
      sn (rms, held difference), sn_top_v, sn_ktc_v, ct_f, vboot_v, op_track
      hd2_dbc, hd3_dbc, h2 (1/V), h3 (1/V^2), h2_phase_deg, h3_phase_deg, hd_gain, hd_samples
          only with harmonics
      vrefp, vrefn, temp_k, cpu_s (ngspice CPU seconds of each deck; None for a shared result)
    Fails through zr.die when a deck fails, a figure is missing or the decks' draws differ."""
    cpu = {}
    t0 = os.times()
    w = wm.measure(c)
    t1 = os.times()
    cpu["weights"] = (t1.children_user + t1.children_system) - (t0.children_user
                                                                + t0.children_system)
    if zr.was_shared(c, "weights.log"):
        cpu["weights"] = None
    r = {"weights": w["weights"], "wa": w["wa"], "wb": w["wb"], "ct_cu": w["ct_cu"],
         "code_v": w["code_mv"] / 1e3, "delvto": w["delvto_v"],
         "vrefp": c.vrefp, "vrefn": c.vrefn}
    dv = {"weights": w["delvto_v"]}

    s = hold_schedule()
    text = run(c, hold_deck(c, s, w["ct_cu"]), "hold", cpu)
    dv["hold"] = printed(text, "delvto_v", "hold")
    hold = hold_figures(c, s, os.path.join(c.dir, "hold.dat"), w["ct_cu"])
    r.update({k: hold[k] for k in ("g", "o", "hold_resid_v", "hold_levels", "vos",
                                   "vos_bracket_v", "ct_f", "vboot")})
    r["vboot_v"] = r.pop("vboot")
    r["search"] = [(e["v_td"], e["d"]) for e in hold["search"]]

    alpha = [x / w["ct_cu"] for x in w["weights"] + [w["wa"], w["wb"]]]
    text = run(c, noise_deck(c, hold["vboot"], alpha), "noise", cpu)
    dv["noise"] = printed(text, "delvto_v", "noise")
    r.update(noise_figures(c, text, hold))

    if harmonics:
        s = hd_schedule()
        text = run(c, hd_deck(c, s), "hd", cpu)
        dv["hd"] = printed(text, "delvto_v", "hd")
        r.update(hd_figures(c, s, os.path.join(c.dir, "hd.dat")))

    if len(set(dv.values())) != 1:
        zr.die(f"the decks drew different mismatch: delvto of {DELVTO_DEV} "
               + ", ".join(f"{k} {v:.6e} V" for k, v in dv.items()))
    r["cpu_s"] = cpu
    return r


def print_figures(p):
    """The parameters as `name = number` lines, with the search and CPU as comments."""
    for x, y in p["hold_levels"]:
        print(f"# held at {x:+.3f} V: {y * 1e3:+.5f} mV")
    for k, (v, d) in enumerate(p["search"]):
        print(f"# threshold search {k}: held difference {v * 1e3:+.5f} mV, CMPP {d}")
    op = p["op_track"]
    print(f"# noise deck, tracking: gate - input {op['g_minus_in_v'][0]:.4f} / "
          f"{op['g_minus_in_v'][1]:.4f} V")
    for name, sec in p["cpu_s"].items():
        print(f"# ngspice CPU, {name} deck: " + ("shared result (its log names the run folder"
                                                 " that simulated it)" if sec is None
                                                 else f"{sec:.1f} s"))
    errs = [wk - n for wk, n in zip(p["weights"], wm.UNITS)]
    out = [(f"werr_{k}_units", e, ".5f") for k, e in enumerate(errs)] + [
        ("werr_max_pct", max(100 * abs(e) / n for e, n in zip(errs, wm.UNITS)), ".4f"),
        ("wa_units", p["wa"], ".5f"),
        ("wb_units", p["wb"], ".5f"),
        ("ct_cu", p["ct_cu"], ".3f"),
        ("code_mv", p["code_v"] * 1e3, ".6f"),
        ("ct_pf", p["ct_f"] * 1e12, ".5f"),
        ("hold_gain", p["g"], ".7f"),
        ("hold_offset_mv", p["o"] * 1e3, ".5f"),
        ("hold_resid_uv", p["hold_resid_v"] * 1e6, ".3f"),
        ("cmp_offset_mv", p["vos"] * 1e3, ".5f"),
        ("cmp_offset_bracket_mv", p["vos_bracket_v"] * 1e3, ".5f"),
        ("cmp_noise_mv", p["cn"] * 1e3, ".5f"),
        ("cmp_noise_pair_mv", p["cn_pair_v"] * 1e3, ".5f"),
        ("cmp_noise_reset_mv", p["cn_reset_v"] * 1e3, ".5f"),
        ("cmp_t_int_ns", p["t_int_s"] * 1e9, ".4f"),
        ("cmp_vthn_v", p["vthn_v"], ".5f"),
        ("cmp_gm_id", p["gm_id"], ".4f"),
        ("samp_noise_mv", p["sn"] * 1e3, ".5f"),
        ("samp_noise_top_mv", p["sn_top_v"] * 1e3, ".5f"),
        ("samp_ktc_mv", p["sn_ktc_v"] * 1e3, ".5f"),
        ("vboot_v", p["vboot_v"][0], ".5f"),
    ]
    if "hd2_dbc" in p:
        out += [("sampler_hd2_dbc", p["hd2_dbc"], ".2f"),
                ("sampler_hd3_dbc", p["hd3_dbc"], ".2f"),
                ("sampler_h2_per_v", p["h2"], ".4e"),
                ("sampler_h3_per_v2", p["h3"], ".4e"),
                ("sampler_h2_phase_deg", p["h2_phase_deg"], ".1f"),
                ("sampler_h3_phase_deg", p["h3_phase_deg"], ".1f"),
                ("sampler_gain", p["hd_gain"], ".6f")]
    out.append(("delvto_v", p["delvto"], ".6e"))
    for name, v, fmt in out:
        if not math.isfinite(v):
            zr.die(f"{name} is not a number")
        print(f"{name} = {v:{fmt}}")


def main():
    print_figures(measure(zr.Corner(), harmonics=True))


if __name__ == "__main__":
    main()

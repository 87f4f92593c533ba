ZEBOC comparator input-referred noise (zeboc_cmp)
* Method (integrate-and-dump model of the StrongARM's integration phase). While CLK is high the
* input pair's drain currents discharge DP and DN; the decision is fixed by the difference that
* has built up when DP/DN have fallen by one NMOS threshold and the cross-coupled NMOS start
* regeneration. Over that window T_int the pair acts as an integrator: the output difference is
* (gm T_int / C) times the input, and its noise is the drain-current noise averaged over T_int,
* whose power transfer is sinc^2(pi f T_int) (noise bandwidth 1/(2 T_int)). So
*   noise_pair^2  = integral over f of S_in(f) sinc^2(pi f T_int)    (1 kHz to 100 GHz)
* with S_in the input-referred PSD of the differential drain current, from .noise on a second
* instance (XN) held at the evaluation operating point: CLK high, DP and DN held at
* VDD - Vthn/2 (the middle of the window) through 0 V sensing sources, LP and LN held at VDD;
* the output is I(DP) - I(DN). Below 1 kHz the 1/f part is a drift of the offset, not noise.
*   noise_reset^2 = 2 kT / C / A^2, the kT/C left on DP and DN by the precharge, referred by
* the window's gain A = gm Vthn / Id (C = Id T_int / Vthn).
*   noise_mv = sqrt(noise_pair^2 + noise_reset^2).
* Assumptions: gm and Id stay at their mid-window values through the window; the noise of the
* latch devices after the window is divided by the window's gain and left out; the window ends
* at the start of regeneration, which leaves out the pair's further integration while LP/LN
* fall. Vthn is that of the cross NMOS (nfet_01v8 W 2 L 0.3, M3/M4 of the cell) with its
* source at the DP level: a reference device of that size, gate and drain at VDD, body at VSS,
* at 0.1 uA x W/L.
* T_int: CLK crossing VDD/2 to the mean of DP and DN crossing VDD - Vthn, from a transient of
* instance XT at its own offset.
*
* Cross-check (seeded transient, S-curve): XT is clocked with a trrandom input noise source
* (gaussian, held 100 ps, fixed seed) of one-sided PSD 2 T_int noise_pair^2, i.e. white noise
* that gives noise_pair under the window model. 6 levels at offset + (-2, -1.2, -0.4, 0.4,
* 1.2, 2) x noise_pair, 20 evaluations each; benches/cmp_noise_post.py fits the cumulative
* gaussian (maximum likelihood) and prints noise_check_mv = sqrt(sigma_fit^2 + noise_reset^2).
* It checks the window model (T_int and the sinc^2 weighting) on the real, time-varying
* circuit; it does not check the noise generation itself.
*
* Clock for XT: 20 ns period (10 ns evaluate, 10 ns reset, 0.1 ns edges), shorter than the
* ADC's 62.5 ns to keep the run short: at every corner resolve is under 5 ns, and 10 ns into
* the reset DP and DN are within 1 mV of VDD and 0.01 mV of each other (benches/cmp.sp).
* Simulated: an op; offset bisection 16 runs of 40 ns (two evaluations each: -20 mV, then the
* test level); one 40 ns run for T_int; one .noise (1 kHz to 100 GHz, 20 points a decade);
* the S-curve, 6 runs of 410 ns (120 evaluations). 3.1 us of transient in all. With 40
* evaluations a level (6 runs of 810 ns) the bench took 155 s of CPU at ss_cold (`signoff sim
* signoff/zeboc.toml cmp_noise --corner ss_cold --samples 0 -j 1`, commit 2400a3f), with 20
* 99 s (the same command on commit 2126be6 with this change); noise_check_mv 0.113 (the clean-
* clone CI run of 2126be6) and 0.102 (a fit to 120 evaluations instead of 240: a spread about
* 1.4 times as wide); noise_mv, the row's figure from .noise, the same.
* Prints vthn_v, offset_mv, t_int_ns, gm_id, noise_pair_mv, noise_reset_mv, noise_mv,
* c_int_ff (C above), and the post script scurve_sigma_mv, scurve_mu_mv, noise_check_mv and
* check_ratio (noise_check_mv / noise_mv).

.param vcm=0.9 vtest=0 vpre=-20m sig=0 tsn=1u vhold=1.5

VDD vdd 0 {vdd}
VSS vss 0 0
BTK tk 0 V=temper

* ---- XT: clocked instance (offset, T_int, S-curve) -------------------------------------
VCK clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.8n 20n)
VIP cpx 0 PWL(0 {vcm+vpre/2} 22n {vcm+vpre/2} 23n {vcm+vtest/2})
VIN cnx 0 PWL(0 {vcm-vpre/2} 22n {vcm-vpre/2} 23n {vcm-vtest/2})
VNZ nz 0 dc 0 trrandom(2 {tsn} 7p {sig} 0)
EP inp cpx nz 0 0.5
EN inn cnx nz 0 -0.5
XT inp inn clk outp outn vdd vss zeboc_cmp
CLP outp 0 5f
CLN outn 0 5f

* ---- XN: instance held at the evaluation operating point (.noise) --------------------------
VCKN ckn 0 {vdd}
VCM ncm 0 {vcm}
VDN nd ncm dc 0 ac 1
ENP ninp ncm nd ncm 0.5
ENN ninn ncm nd ncm -0.5
XN ninp ninn ckn nop non vdd vss zeboc_cmp
VHP hp 0 {vhold}
VHN hn 0 {vhold}
VSP xn.dp hp 0
VSN xn.dn hn 0
VLP xn.lp 0 {vdd}
VLN xn.ln 0 {vdd}
HP np 0 VSP 1
HN nn 0 VSN 1
EO nout 0 np nn 1

* ---- reference for Vthn: the cross NMOS's size, source at the DP level, 0.1 uA x W/L ------
XREF vdd vdd vsr vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IREF vsr 0 {0.1u*2/0.3}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xt.dp) v(xt.dn) v(xt.lp) v(xt.ln) v(inp) v(inn) v(vdd) v(vsr) v(tk) i(vsp)
* Loop state lives in the const plot: results are handed over through shell variables.

* ---- 1. threshold of the cross NMOS and the temperature ----------------------------------
op
let vthv = v(vdd) - v(vsr)
let vddv = v(vdd)
let tkv = v(tk) + 273.15
set vths = "$&vthv"
set vdds = "$&vddv"
set tks = "$&tkv"
setplot const
destroy all
let vthn = $vths
let vddc = $vdds
let tkel = $tks
let vh = vddc/2
set vhs = "$&vh"
let vthn_v = vthn
print vthn_v

* ---- 2. offset of XT: bisection over +-40 mV after a 0 ---------------------------------
let lo = -40m
let hi = 40m
foreach endv -40m 40m
  alterparam vtest = $endv
  reset
  tran 50p 40n
  if time[length(time)-1] < 39.9n
    echo "ERROR: transient stopped early"
    quit 1
  end
  meas tran dend find v(outp) at=39.5n
  set dends = "$&dend"
  setplot const
  destroy all
  if $endv < 0
    if $dends > vh
      echo "ERROR: -40 mV decided OUTP = 1: offset out of the search range"
      quit 1
    end
  else
    if $dends < vh
      echo "ERROR: +40 mV decided OUTP = 0: offset out of the search range"
      quit 1
    end
  end
end
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alterparam vtest = $&mid
  reset
  tran 50p 40n
  if time[length(time)-1] < 39.9n
    echo "ERROR: transient stopped early"
    quit 1
  end
  meas tran dmid find v(outp) at=39.5n
  set dmids = "$&dmid"
  setplot const
  destroy all
  if $dmids > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let off = (lo + hi)/2
let offset_mv = 1e3*off
print offset_mv

* ---- 3. T_int at the offset --------------------------------------------------------------
alterparam vtest = $&off
reset
tran 50p 40n
if time[length(time)-1] < 39.9n
  echo "ERROR: transient stopped early"
  quit 1
end
let vcmd = (v(xt.dp) + v(xt.dn))/2
let vend = v(vdd)[0] - const.vthn
meas tran tck when v(clk)=$vhs rise=2
meas tran tend when vcmd=$&vend fall=1 td=30n
let tiv = tend - tck
set tis = "$&tiv"
setplot const
destroy all
let tint = $tis
let t_int_ns = 1e9*tint
print t_int_ns

* ---- 4. .noise at the evaluation operating point -----------------------------------------
let vhv = vddc - vthn/2
alterparam vhold = $&vhv
reset
op
let idv = -i(vsp)
set ids = "$&idv"
setplot const
destroy all
let id0 = $ids
noise v(nout) vdn dec 20 1k 100G
setplot noise1
let f = real(frequency)
let nf = length(f)
let sin2 = inoise_spectrum^2
let gmv = onoise_spectrum[60]/inoise_spectrum[60]
let xw = pi*f*const.tint
let w = (sin(xw)/xw)^2
let y = sin2*w
let df = f[1,nf-1] - f[0,nf-2]
let ya = (y[1,nf-1] + y[0,nf-2])/2
let varp = mean(ya*df)*(nf-1)
set varps = "$&varp"
set gms = "$&gmv"
setplot const
destroy all
let varpair = $varps
let gm = $gms
let gm_id = gm/id0
let again = gm*vthn/id0
let ceff = id0*tint/vthn
let varrst = 2*boltz*tkel/ceff/again^2
let noise_pair_mv = 1e3*sqrt(varpair)
let noise_reset_mv = 1e3*sqrt(varrst)
let noise_mv = 1e3*sqrt(varpair + varrst)
print gm_id
print noise_pair_mv
print noise_reset_mv
print noise_mv
let c_int_ff = 1e15*ceff
print c_int_ff

* ---- 5. cross-check: S-curve with a seeded input noise source ----------------------------
* held-gaussian PSD (one-sided, f << 1/ts) = 2 sigma^2 ts; sized to 2 T_int noise_pair^2
let tsv = 100p
let sgv = sqrt(tint/tsv)*sqrt(varpair)
alterparam tsn = $&tsv
alterparam sig = $&sgv
let spair = sqrt(varpair)
echo "scurve_reset_mv: $&noise_reset_mv"
foreach kl -2 -1.2 -0.4 0.4 1.2 2
  let lv = off + $kl*spair
  alterparam vpre = $&lv
  alterparam vtest = $&lv
  reset
  tran 50p 410n
  if time[length(time)-1] < 409.9n
    echo "ERROR: transient stopped early"
    quit 1
  end
  let iev = 0
  let ones = 0
  while iev < 20
    let tsamp = 19.5n + 20n*iev
    meas tran de find v(outp) at=$&tsamp
    if de > $vhs
      let ones = ones + 1
    end
    let iev = iev + 1
  end
  let lvmv = 1e3*lv
  echo "scurve: $&lvmv $&ones 20"
  setplot const
  destroy all
end
.endc
.end

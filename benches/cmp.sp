ZEBOC comparator resolve time (zeboc_cmp)
* What it simulates: the comparator driven by ideal inputs at CM 0.9 V, CMPCK as in the ADC
* (16 MHz: high 31 ns = evaluate, low 31 ns = reset, 0.1 ns edges), 5 fF on each output (the
* SAR logic's input). Each run is two evaluations (130 ns simulated): the first, at a 20 mV
* input of one sign, sets the held outputs; the second, at the test level, is judged by OUTP
* at its end.
* 1. Offset: bisection of the test level over +-40 mV, 14 steps (5 uV), once after a 0 and once
*    after a 1 (the held state must not move the threshold); with the two end checks each,
*    32 runs.
* 2. Resolve: test level = offset after a 0 + 0.78 mV (OUTP must rise) and offset after a 1
*    - 0.78 mV (OUTN must rise); t_resolve = CLK crossing VDD/2 to that output crossing VDD/2,
*    the worse of the two; 2 runs (the first 155 ns long, for the charge of one evaluation).
* 3. Kickback: a second instance whose inputs are 3 pF top plates (held through 1 Gohm, time
*    constant 3 ms), 20 mV apart: common-mode dip of the plates while evaluating, and the
*    differential change from before an evaluation to the end of its reset.
* 4. Leakage: CLK held low (the reset and power-down state) for one 2 us run.
* In all, 33 runs of 130 ns, one of 155 ns and one of 2 us (6.4 us simulated). Prints
* offset_mv (INP - INN that splits the decisions, the mean of the two), hyst_mv (threshold
* after a 1 minus after a 0), t_resolve_ns (and _p_, _n_), kick_cm_mv, kick_diff_uv,
* i_cmp_ua (VDD current at 12 evaluations per 1 us conversion, from the charge of one
* evaluation and its reset) and i_leak_na (VDD current averaged over 1.5 to 2 us of run 4).

.param vcm=0.9 vtest=0 vpre=-20m ckamp=1

VDD vdd 0 {vdd}
VSS vss 0 0
VCK clk 0 PULSE(0 {vdd*ckamp} 31.25n 0.1n 0.1n 31.05n 62.5n)
* evaluation 1 at vpre (31.25 to 62.5 ns), the level moves during reset, evaluation 2 at vtest
* (93.75 to 125 ns)
VIP inp 0 PWL(0 {vcm+vpre/2} 70n {vcm+vpre/2} 71n {vcm+vtest/2})
VIN inn 0 PWL(0 {vcm-vpre/2} 70n {vcm-vpre/2} 71n {vcm-vtest/2})
XDUT inp inn clk outp outn vdd vss zeboc_cmp
CLP outp 0 5f
CLN outn 0 5f

* kickback instance: inputs are 3 pF top plates
VKP kbp 0 {vcm+10m}
VKN kbn 0 {vcm-10m}
RKP kbp tpp 1G
RKN kbn tpn 1G
CTP tpp 0 3p
CTN tpn 0 3p
XKB tpp tpn clk kop kon vdd vss zeboc_cmp
CKP kop 0 5f
CKN kon 0 5f

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(tpp) v(tpn) i(vdd)
* Loop state lives in the const plot: each tran makes a new current plot, so every result is
* handed over through a shell variable, then 'setplot const' and 'destroy all'.
setplot const
let vh = 0

* ---- 1. offset bisection, once after a 0 (vpre < 0) and once after a 1 (vpre > 0) --------
let offs = vector(2)
let npass = 0
foreach pre -20m 20m
  alterparam vpre = $pre
* the ends of the search must decide as expected
  alterparam vtest = -40m
  reset
  tran 50p 130n
  if time[length(time)-1] < 129.9n
    echo "ERROR: transient stopped early"
    quit 1
  end
  meas tran dlo find v(outp) at=124n
  set dlos = "$&dlo"
  let vhv = v(vdd)[0]/2
  set vhs = "$&vhv"
  setplot const
  destroy all
  let vh = $vhs
  alterparam vtest = 40m
  reset
  tran 50p 130n
  if time[length(time)-1] < 129.9n
    echo "ERROR: transient stopped early"
    quit 1
  end
  meas tran dhi find v(outp) at=124n
  set dhis = "$&dhi"
  setplot const
  destroy all
  if $dlos > vh
    echo "ERROR: -40 mV decided OUTP = 1: offset out of the search range"
    quit 1
  end
  if $dhis < vh
    echo "ERROR: +40 mV decided OUTP = 0: offset out of the search range"
    quit 1
  end
  let lo = -40m
  let hi = 40m
  let k = 0
  while k < 14
    let mid = (lo + hi)/2
    alterparam vtest = $&mid
    reset
    tran 50p 130n
    if time[length(time)-1] < 129.9n
      echo "ERROR: transient stopped early"
      quit 1
    end
    meas tran dmid find v(outp) at=124n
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
  let offs[npass] = (lo + hi)/2
  let npass = npass + 1
end
let off0 = offs[0]
let off1 = offs[1]
let offset_mv = 1e3*(off0 + off1)/2
let hyst_mv = 1e3*(off1 - off0)
print offset_mv
print hyst_mv

* ---- 2. resolve: OUTP rising after a 0 --------------------------------------------------
alterparam vpre = -20m
let vt = off0 + 0.78m
alterparam vtest = $&vt
reset
tran 50p 155n
if time[length(time)-1] < 154.9n
  echo "ERROR: transient stopped early"
  quit 1
end
meas tran tck when v(clk)=$&vh rise=2
meas tran toutp when v(outp)=$&vh rise=1 td=80n
meas tran dchk find v(outp) at=124n
if dchk < vh
  echo "ERROR: OUTP did not rise at offset + 0.78 mV"
  quit 1
end
let tp = 1e9*(toutp - tck)
set tps = "$&tp"
* charge of one evaluation and its reset: second clock edge to 30 ns into the reset; both
* instances evaluate in this window, so half of it is one comparator
meas tran qev integ i(vdd) from=93.7n to=155n
let iq = -1e6*qev/2*12e6
set iqs = "$&iq"
* kickback on the 3 pF plates: before the second evaluation, its lowest CM, and at the end
let vcmk = (v(tpp) + v(tpn))/2
let vdk = v(tpp) - v(tpn)
meas tran cm0 find vcmk at=93n
meas tran cmmin min vcmk from=93.7n to=125n
meas tran d0 find vdk at=93n
meas tran d1 find vdk at=155n
let kcm = 1e3*(cm0 - cmmin)
let kdf = 1e6*(d1 - d0)
set kcms = "$&kcm"
set kdfs = "$&kdf"
wrdata resolve_p.txt v(clk) v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(outp) v(outn)
setplot const
destroy all

* ---- 3. resolve: OUTN rising after a 1 --------------------------------------------------
alterparam vpre = 20m
let vt = off1 - 0.78m
alterparam vtest = $&vt
reset
tran 50p 130n
if time[length(time)-1] < 129.9n
  echo "ERROR: transient stopped early"
  quit 1
end
meas tran tck when v(clk)=$&vh rise=2
meas tran toutn when v(outn)=$&vh rise=1 td=80n
meas tran dchk find v(outn) at=124n
if dchk < vh
  echo "ERROR: OUTN did not rise at offset - 0.78 mV"
  quit 1
end
let tn = 1e9*(toutn - tck)
set tns = "$&tn"
setplot const
destroy all

* ---- 4. leakage: CLK held low for 2 us (both instances, half is one) -----------------------
alterparam ckamp = 0
reset
tran 1n 2u
if time[length(time)-1] < 1.999u
  echo "ERROR: transient stopped early"
  quit 1
end
meas tran ilk avg i(vdd) from=1.5u to=2u
let ilkv = -1e9*ilk/2
set ilks = "$&ilkv"
setplot const
destroy all

let t_resolve_p_ns = $tps
let t_resolve_n_ns = $tns
print t_resolve_p_ns
print t_resolve_n_ns
if t_resolve_p_ns > t_resolve_n_ns
  let t_resolve_ns = t_resolve_p_ns
else
  let t_resolve_ns = t_resolve_n_ns
end
print t_resolve_ns
let kick_cm_mv = $kcms
let kick_diff_uv = $kdfs
let i_cmp_ua = $iqs
let i_leak_na = $ilks
print kick_cm_mv
print kick_diff_uv
print i_cmp_ua
print i_leak_na
.endc
.end

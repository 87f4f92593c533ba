# Design failures

One note a failure met while building ZEBOC: symptom, cause, fix. Newest last.

## 1. The array's groups drew mismatch as single units
- Symptom: the first netlist of zeboc_cdac gave the 480 group the mismatch of one 1 um unit
  (0.47 %), not of 480 units (0.02 %).
- Cause: the kit's xschem symbol for cap_mim_m3_1 writes `MF=@MF m=@MF`; the model's subcircuit
  scales its area by `m` but its mismatch by a parameter named `mult`, which the symbol never
  sets (ngspice ignores the unknown `MF`).
- Fix: each group instance in cells/zeboc_cdac.sch overrides the symbol's format to write
  `mult=@MF m=@MF`.

## 2. Whole-converter runs stopped with "timestep too small" at a clock edge
- Symptom: every run of zeboc_core with the logic in d_cosim (Icarus, and Verilator too) stopped
  at the second or third microsecond with `Timestep too small ... trouble with node vrn#branch`
  (or another source's branch), always on a clock edge or a logic event. The same logic with
  resistive loads in place of the core ran through.
- Cause: the pulse source of the clock puts breakpoints on its edges; d_cosim puts its own
  temporary breakpoints at the logic's event times, a bridge delay later. With the core's
  time-step control the two came within one rounding step of each other and ngspice could not
  step between them. Changing bridge thresholds, delays, d_cosim's delay and queue, gear
  integration or minbreak did not help.
- Fix: the benches drive CLK with a sine that crosses VDD/2 rising at 62.5 ns * n (0.12 V/ns
  there). CLK reaches only the logic through an adc_bridge, so the logic sees the same edges, and
  the sine has no breakpoints. Source changes (PD, input steps) sit off the clock edges.

## 3. A PMOS well tied to IN forward-biases the cross-coupled always-off switch copy
- Symptom: with stand-in switches whose PMOS well is tied to IN (the first option of the
  architecture for F6), the always-off copy from VINP to TOPN held its top plate 50 mV off the
  input at -0.8 V differential.
- Cause: the copy's PMOS drain sits on TOPN (about VINN) and its well on VINP: at a differential
  input of -0.8 V the drain-to-well junction is forward-biased by about 0.75 V. The real switch
  sees the same junction during hold whenever its top plate and its input part by more than a
  diode drop.
- Fix: see the sampling switch's note below; the copy must not take its well from the far input.

## 4. Power-down current of the analog core at ff_hot: 3.3 uA against a 0.5 uA budget
- Symptom: the pd bench at ff_hot (`signoff sim signoff/zeboc.toml pd --corner ff_hot`) gave
  ipd_analog_ua = 3.31, almost all of it from VDD; the architecture budgets 0.5 uA for the
  analog part and VREFP (F11).
- Cause: the 28 drivers are 156 unit drivers (m = units / 16); each unit's pre-driver inverter
  (0.84/0.15 and 0.42/0.15) leaks from VDD at 1.98 V and 85 C, whatever its state.
- Fix: pre-driver length 0.3 um: 0.43 uA at ff_hot; dac_settle at ss_cold unchanged at
  6.025 ns (its tail is set by the output stage, not by the pre-driver).

## 5. Sampling switch: dead band and distortion at the slow corners (row sampler_sfdr; met since note 9)
Three recorded attempts on the brief's transmission gate (nfet_01v8_lvt with pfet_01v8); the row
stays open with its best figure. Runs: `signoff sim signoff/zeboc.toml track --corner C`.
- Attempt 1, a plain gate 10/0.15 with 10/0.15, NMOS body on VSS and PMOS well on IN.
  Symptom: 9.4 kohm at 0.9 V in at ss_cold. Cause: the thresholds (lvt NMOS 0.81 V with 0.9 V of
  source-body bias, PMOS 0.97 V) add up to more than 1.62 V. With the PMOS well on IN the hold
  drift was 13.9 LSB and a -0.8 V sample was held at -0.68 V: the well-to-drain junction
  forward-biases once the top plate and the input part (note 3).
- Attempt 2, both bodies switched: on IN while tracking (no body effect), on the rails while
  holding (no forward bias, no input coupling into the held plate); NMOS 10/0.25 in its own
  p-well inside a deep n-well, PMOS 16/0.15. With the p-well on IN also in hold, drift was
  2.7 mV at ss_hot and 7.1 mV at ff_hot, hence the p-well to VSS in hold. Result: step_err and
  hold_drift met at every corner (at most 0.0073 LSB); sampler_sfdr 77.4 dB at tt, but
  49.3 dB at ss_cold and 64.0 dB at ss_hot (best figures; `make test` at commit 876aae1: 49.33 and 64.01 dB). Ron over 0.5 to 1.3 V: 174 to
  2051 ohm at ss_cold (dRon 1877 ohm), 262 to 585 ohm at ss_hot, 162 to 387 ohm at tt.
- Attempt 3, wider devices (40/40 and steps between) to cut Ron. Symptom: tt SFDR fell to 58 to
  66 dB, and the third harmonic was the same at 15.6 kHz as at 484 kHz. Cause: signal-dependent
  channel charge: each device stops injecting where it turns off inside the range, so the held
  error against input is S-shaped and grows with width; ss gains about 6 dB and tt loses about
  6 dB a doubling of width. Meeting dRon <= 90 ohm at ss_cold would take about 20 times the
  widths, far past what tt allows. A longer NMOS (L 0.5) halves Ron at ss_cold but costs about
  10 dB at tt.
- Analysis: at 1.62 V, ss, -40 C, Vtn(lvt) + |Vtp| is about 1.5 V: any gate of these two devices
  conducts only weakly near 1.0 V, whatever its size, and its size is capped by injection at tt.
  The row stays open; meeting it needs a switch outside the brief's two devices (a boosted or
  bootstrapped gate), which is for the specification to decide.

## 6. Cross-coupled always-off switch copies did nothing once the wells were switched
- Symptom: with the switch of note 5, removing the copies (scratch core, tt) left the hold drift
  at 0.0031 LSB and moved one code from 1.6827 to 1.6880 mV.
- Cause: the input coupled into the held plate through the PMOS well junction; with the wells on
  the rails in hold that path is gone, and the off channels couple almost nothing.
- Fix: the copies were removed from zeboc_core (10 fF less on each top plate); the track bench's
  hold_drift row stays, with the input moving through the hold.

## 7. Comparator: memory offset, noise and offset in the first cuts
Runs: `signoff sim signoff/zeboc.toml cmp --corner C` and `... cmp_noise --corner C` on each cut,
and `... cmp --corner tt --samples 20` for the offset; the figures of the cut that stands are in
the README.
- Memory offset. Symptom: at tt, +0.78 mV after a held 0 still decided 0. Cause: a NAND latch
  hung directly on the StrongARM's outputs loaded them differently with its held state. Fix:
  inverters on LP/LN, then a NOR latch; the threshold no longer moves with the held state.
- Noise. Symptom: the first cut (2 um tail, W 8 pair) integrated for about 0.3 ns at gm/Id 6 to
  7: 0.30 to 0.36 mV estimated at tt, ss_hot and ff_hot, against the 0.3 mV budget (F10). Fix:
  minimum tail, W 16 L 0.5 lvt pair near weak inversion, 5/2 gate-capacitor loads on the
  integrating nodes: 0.11 to 0.18 mV.
- Offset. Symptom: 3 sigma 11.5 mV over 20 draws with 1/0.15 cross-coupled NMOS. Cause: their
  mismatch divided by the integration gain (about 8) gave 2.4 mV of sigma. Fix: 2/0.3: sigma
  3.0 mV.
- Bench traps met on the way: the DC operating point leaves the hold latch metastable (the
  benches first run a 20 mV evaluation); a 20 ps maximum step stopped ngspice at a clock edge
  (50 ps used, and every transient is checked to reach its end); a noise source's 50 ps hold time
  that divided the clock period exactly did the same (the source starts 7 ps late).

## 8. Logic: size and reset
- Symptom: the first synthesis of zeboc_sar gave 598 cells against about 350 (F11). Cause: an
  inverter on every flop's active-high reset, hold multiplexers on registers that load once a
  conversion, DOUT built with adders. Fix: active-low synchronised reset, clock gates for the
  decision record and the outputs, an accumulator preloaded with -56 so that DOUT is a clamp of
  its bits: 358 cells (tb/synth_check.sh). That is still over 350, and the kit's ff tables put
  its leakage near 2.2 uA: the pd_current row waits for the gate netlist with that in view.

## 9. Sampling switch: the dead band of the plain gate (row sampler_sfdr, now met)
- Symptom: sampler SFDR 49.3 dB at ss_cold and 64.0 dB at ss_hot with the plain gate (note 5).
- Cause: Vtn + |Vtp| near VDD at 1.62 V, ss: the NMOS gate at VDD leaves a high-resistance band
  near 1.0 V.
- Fix: the NMOS gate is bootstrapped (architecture, section 2; design review R3): a capacitor
  (cap_mim_m3_1, 10 x 10 um) charged to VDD in hold lifts G to IN + 0.85 VDD in track. The first
  cut of the bootstrap, on the schematic array (`signoff sim signoff/zeboc.toml track --corner C`
  on a scratch copy of the tree): 82.8 dB at tt, 86.7 dB at ss_cold, 87.2 dB at ss_hot, 80.4 dB
  at ff_hot; the switch as committed is in the README's table.

## 10. Bootstrapped switch: device stress above VDD (row tg_stress, open)
The design review asks that no device of the switch see more than VDD across any two terminals
(R4); the project row is 2.0 V at ff_hot (VDD 1.98 V). Three recorded attempts; the row stays
open with its best figure. Runs: the track bench (`signoff sim signoff/zeboc.toml track --corner C`
on the tree of the commit that adds this note), and for the variants a 5 us scratch cut of it
(six conversions at +-0.8 V and 0 V, the same devices, 20 s a run) at ff_hot.
- Attempt 1, the first bootstrap (G pulled to VSS through a cascode MG2 on VDD, MB1 on TRKB,
  MB3 2 um). Symptom: 2.16 V at ff_hot (2.10 V at tt). Causes: the cascode's source MID floated
  from VSS at track start (2.1 V across MG2); PW was pulled to VSS while G was still high at hold
  entry (2.3 to 2.5 V gate to body on MN once MG1 was made weak); the capacitor's bottom plate
  CB, free for a moment at track start, was pushed to -0.2 V by the charge G takes (NP follows
  it: 2.15 V across MB7).
- Attempt 2: MGP holds MID at VDD in track; MG2 twice MG1's width so MID follows G down; PW to IN
  through MPWTN gated by G, so PW leaves IN only after G falls. Symptom: 2.09 to 2.21 V, now at
  track start (MB6, MB7) and from the wells' kicks at hold entry (NW over VDD through MP's gate,
  PW under VSS through MN's). A parasitic p-well diode model to damp PW stopped ngspice
  ("timestep too small") and was dropped.
- Attempt 3: CB held at VSS until G has risen (MB1 on TD, TRK inverted and delayed about 1 ns by
  MDN/MDP with the MOS capacitor MDC; an unloaded L = 1 um inverter overshot its rails by
  0.44 V), MB3 0.84 um (G rises in about 1 ns, so MB1 can hold CB), MB6 1 um, MPWL on TD, MWH
  4 um. Result: 2.059 V at ff_hot (MB7, NP about 80 mV under VSS at a track start), 1.93 V at tt,
  1.99 V at ss_cold, 1.95 V at ss_hot; SFDR 85.6 to 88.7 dB at all four corners.
- Analysis: what is left is the edges' coupling into nodes tied to a rail, 20 to 80 mV beyond it
  for a fraction of a nanosecond at the fastest corner; the boosted node itself reaches a rail only
  through the cascode. The 2.0 V row at VDD = 1.98 V leaves 20 mV for every such transient.
  The row stays open with 2.059 V.
- Seen on the way: the full-scale step's held error rose from 0.001 to up to 0.17 LSB at ff_hot
  with the first bootstrap (0.094 LSB with attempt 3, limit 0.25). The track settles within
  microvolts; the error is a difference between the P and N sides' hold steps that depends on the
  previous sample (0.012 LSB when the previous sample was the same). Not traced further.

## 11. Trim script: plain least squares is biased by quantization
Runs: `python3 trim/tests/run_tests.py` on scratch versions of the script before commit 50abeaf,
which added it; the sweep is a numpy copy of the same equations, not committed.
- Symptom: on a record of a +-0.9 V ramp (saturated pairs dropped), the word of decision 8 came
  out 0.110 unit low against the 0.1 unit the trim tests allow; over 40 synthetic parts with
  +-4 % weights (a scratch sweep of the same equations) the worst error was 0.105 unit with
  0.19 LSB of noise and 0.154 without.
- Cause: each pair's quantization error is correlated with its low decisions; the sum rule then
  turns the small weights' low bias into a gain of about 2e-4 on the large ones.
- Fix: after the plain fit, each code stands for its bin [D, U) of sampled values, whose mean is
  D + s/2: the fitted equation becomes sum_k e_k w_k + (s+ - s-)/2 = delta, in 2 to 5 passes
  (the same sweep: 0.078 unit with noise, 0.136 without). Treating the bin term as a fixed right-
  hand side settled too slowly; fitting it as extra unknowns was noisier. The architecture's
  section 5 gives the plain equation; the refinement keeps its sum, fixed last word and every
  refusal rule.
- Also found: a record with no noise, exactly integer weights and delta exactly 128 is refused
  (decision 10 then never differs between the two conversions); a model run used for trim keeps
  its noise on. The 0.8 LSB residual limit is reached between 0.6 and 0.7 LSB rms of comparator
  noise, about twice the specification's 0.5 mV: the comparator noise rows are the real guard.

## 12. Weights bench: settling guard and integration
Runs: `signoff sim signoff/zeboc.toml weights --corner tt` on scratch versions of the bench before
commit cb1b9ac, which added it.
- Symptom: the bench's own settling guard failed at tt (0.0123 units on the 480 level against an
  absolute 0.01), then at 132 ppm on a return level that had moved 0.22 uV.
- Cause: with CMPCK low the comparator's tail node floats and charges slowly through the input
  pair (about 25 ppm of a step); a guard relative to the distance from the sampled level makes
  levels near it look unsettled.
- Fix: each level must move less than 1000 ppm of the step it feeds (at least one code) between
  its last two 20 ns windows; 19 to 39 ppm is seen.
- Also: at a 2 ns maximum step the trapezoidal rule rang at 20 uV peak to peak on held levels;
  the deck uses gear integration (weights unchanged within 0.0003 unit).

## 13. Capacitor array layout, first cut: wiring in sight of the top plates
Runs: `make layout` and `signoff run signoff/cdac.toml` (DRC, LVS, extraction, row wiring_err:
each group's weight error from wiring, limit 0.05 unit, F10) on each version of the script.
- Slots in the VSS sheet exposed the tracks. Symptom: weight errors of -0.60 unit (480 group) and
  +0.16 (136). Cause: each stub's slot in the met2 sheet left the met1 tracks passing under it in
  sight of the row's met4 strip, so coupling grew with rows and track length, not units. Fix:
  bottom plates extended 1.10 um above and below the capm to cover the unit's own tracks; row
  pitch 3.50 um (3.44 um broke met3.2 between rows).
- Buses in sight of the spines. Symptom: 0.085 unit left on the 480 group. Cause: tracks between
  the sheet's edge and the buses, and the buses, saw the met4 spines' fringe. Fix: the sheet
  carried out to the buses and a met3 VSS shield over them.
- Row ends, boundary rows and via landings. Symptoms: -0.15 unit (every row end in the 480
  group: end units carry +110, -24 or +124 aF), -0.09 unit on A (rows next to the ring carry
  about 9 aF less a unit), +0.055 unit on the 480 group (a via1 landing on an inner track couples
  0.6 aF to the top plate). Fixes: end pairs shared among the groups in proportion; the
  outermost row pair holds the six large groups in proportion; the first groups swap track
  positions every four rows. Result: at most 0.016 unit (ff_hot).
- Bottom-plate wiring slowed settling. Symptom: dac_settle 21.5 ns at ss_cold. Cause: each row a
  group occupies costs it a full-length track (about 0.25 fF/um); the 136 group had 1.0 pF of
  wiring on 360 fF of MIM. Fix: the mid groups concentrated in fewer rows (16.8 ns), and the
  22-unit group given two driver units in zeboc_core (13.3 ns in a scratch copy).
- Tool traps met: Magic exits 0 on a script error and writes no GDS (the make rule checks the
  file); in ngspice, `alter @v$g[acmag]` inside a foreach did nothing (`$g[` reads as a list
  index: `alter v$g ac = 1` works), and `let` vectors are lost across `ac` runs.

## 14. The drawn array cut the input range below +-0.8 V (row range_ok)
- Symptom: on the extracted first-cut array one code is 1.564 mV at tt (1.68 mV on the schematic
  with a 40 fF wiring estimate); +-0.8 V converts to D = 4 and 1027, DOUT 0 and 1023: saturated,
  range_ok = 0 (`signoff sim signoff/zeboc.toml adc_ramp --corner tt --samples 0 -j 1` on the
  tree of commit cebda56 without its group-6 driver change). The weights bench gave Ct/Cu 1278.7
  at tt and 1313.7 at ff_hot for the whole core (1185 with the estimate).
- Cause: about 236 fF of top-plate capacitance that carries no weight: TOPP-TOPN 86 fF (which
  counts twice for a differential signal, about 59 units), TOPP-VSS 113 fF, substrate 10 fF.
  Rows alternated P N N P, so half of all row boundaries put a P top-plate strip beside an N one.
  Grounded met4 lines between them did not help (each couples 162 fF to ground instead).
- Fix: rows in blocks, P rows 0-9, N rows 10-29, P rows 30-39 (each side's centroid still at the
  centre, units still in pairs mirrored through it): two P-N boundaries instead of twenty.
  TOPP-TOPN 10.9 fF; the core's Ct/Cu 1220.1 at tt and 1237.6 at ff_hot (weights bench, `signoff
  sim signoff/zeboc.toml weights --corner C --samples 0 -j 1` on the tree of the commit that adds
  this fix); one code 1.639 mV at tt, 1.616 mV at ff_hot. TOPP-VSS (113 fF) stays: it is the
  top plates' fringe onto the VSS sheet through the gaps between bottom plates, which are at their
  minimum by rule.
- On the way: with the rows in blocks the largest wiring error doubled (0.016 to 0.032 unit at
  ff_hot, limit 0.05): the P-N coupling no longer spread evenly over the rows, so the edge rows'
  missing neighbour fringe (-11 aF a unit) and the end units (about -0.03 unit a pair) stopped
  averaging out. The rows next to the ring or the other block now hold the large groups in
  proportion and the end pairs were dealt again (8, 4, 2 and one each to 72, 40, 22, 12, A, B):
  0.029 unit. Tried and dropped: a wider gap at the two boundaries (11.7 to 8.1 fF for 5 um of
  height), spines crossing the other block on met5 (errors grew to 0.08 unit), narrower strips
  (Ct/unit worse).

## 15. The Verilator build of the model skipped the logic's reset
- Symptom: the model's first code read 564 where the same model under Icarus read 84 (the -0.7 V
  level; `python3 benches/zeboc_model.py selftest`, first cut of the harness).
- Cause: Verilator is two-state and starts every variable at 0 with no edge, so PD, held high from
  time 0, never gave the logic's asynchronous reset an edge: X started at 0 and XA at 0.
- Fix: the model is built with `--x-initial-edge` and the harness drives PD high in an `initial`
  block, so its rise from X is an edge, as in Icarus. The two simulators now give the same codes,
  noise included.
- On the way: Icarus 13's `$isunknown` of a concatenation returned 1 with every bit known (the
  harness uses `^{...} === 1'bx`); Verilator reads a comment starting with its own name as a
  pragma (BADVLTPRAGMA).

## 16. The sampling switch remembered the level it sampled before
- Symptom: in the first cut of the model's hold deck (benches/core_params.py) the 0 V level held
  +0.051 mV after a +0.6 V level and -0.013 mV after -0.6 V, after a whole 218.75 ns track phase
  (5e-5 of the change; `signoff sim` of the parameter decks at tt through a scratch command bench).
- Cause: the boosted gate of zeboc_tg floats while tracking; its charge is set when the switch
  turns on, while the top plate still holds the previous level, so the boost (1.5673 V against
  1.5749 V) and with it the injection at the next hold edge follow the previous sample.
- Fix: in the hold deck each level is tracked twice (a short cycle, then one with the converter's
  timing), so the measured gain and offset are those of a DC input, which is what the ramp levels
  and the trim ramp are. In a conversion of a moving input the effect is linear, about 0.03 LSB a
  0.6 V step: left in the circuit.

## 17. .noise of zeboc_core: the bootstrapped switch's DC operating point
- Symptom: the first sampling-noise run found the switch NMOS with gds 3.3 mS instead of 9.3 mS
  (tt), its gate at VDD and not at the input plus the boost; and ngspice 45 stopped with "no such
  plot noise1".
- Cause: in a DC solution the bootstrap capacitor is open, so nothing lifts the gate; a `save`
  list in `.control` drops the noise plots; a noise input source without an AC value aborts the
  analysis with only a warning.
- Fix: a voltage source across each bootstrap capacitor holds it at the voltage the hold deck's
  last track phase ended with (1.57 V at tt) for the .noise operating point; `delete all` before
  `noise`; the input source has `ac 1`.

## 18. Sampling noise read from the top plates overstated the sampled noise
- Symptom: v(topp, topn) integrated to 100 GHz gave 68 uV rms at tt, 1.41 times sqrt(2kT/Ct)
  (48 uV).
- Cause: above about 1 GHz the drivers cannot hold the bottom plates and the top plates follow
  them; that part of the noise is not in the frozen charge.
- Fix: the model's sampling noise is the held difference that the sampled charge leaves once the
  bottom plates are back at their driven levels, v(topp) - v(topn) - sum_k (C_k/Ct)(v(bp_k) -
  v(bn_k)): 44.8 uV at tt, 7 to 8 % under kT/C at every corner. Both figures are printed
  (samp_noise_mv, samp_noise_top_mv); either is 0.03 to 0.04 LSB.

## 19. The trim script refused healthy parts: the weight-1 word was not determined
- Symptom: in `bash .ci/run` on a clean clone of commit eed4aea (the first whole run with the model),
  the trim script refused 5 of the 48 model trims (model bench: ss_hot and draws 12, 29, 30 at
  tt; adc_ramp: ss_hot), each with "word 10 (13 or 14) is outside +-10 % of its nominal 16"
  (weight 0.80 to 0.90 against a measured 1.0015). Over the 48 trims the fitted weight of
  decision 10 spread from 0.80 to 1.09; every other word came out within 0.02 unit.
- Cause: the offset halves are 64 units each, so D+ - D- is 128.04 units, almost an integer:
  both conversions of a pair see nearly the same fraction of a unit, and the weight-1 decision
  flips between them mostly through comparator noise, which is small (0.14 mV rms, 0.09 LSB, in
  this design). The record then determines w10 to about +-0.15 unit; the sum rule puts the other
  ten weights' errors on it too. The trim's own description names the limit: integer weights,
  an integer delta and no noise leave w10 undetermined.
- Attempt 1: the trim ramp as designed, 4000 held samples: 5 of 48 refused.
- Attempt 2: 16 000 held samples (the model with the parameters of draw 30 and of draw 12, three
  noise seeds each): draw 30 still refused once in three (w10 0.895), draw 12 accepted with w10
  0.945 to 0.949. The spread does not fall with the record's length: the data, not their
  number, leave w10 open.
- Attempt 3 (on the model only): offset halves of 64.25 units each (delta 128.5), draw 30, eight
  noise seeds: all eight accepted, w10 0.975 to 1.015 (against 5 of 8 accepted, 0.80 to 1.14, with
  64-unit halves). So a half-integer injection is the fix; it needs the array to carry a
  fractional offset half (for instance 64 units plus two units in series on one side), a change
  of the drawn array (made as attempt 4, with one unit fewer on one side instead).
- The refusal rule stays as the architecture sets it (section 5): widening it for word 10 would
  let the trim pass parts whose weight-1 word it has not measured.
- Fix (attempt 4, the array): P's offset half A has 63 units; its 64th unit stays in place on
  TOPP with its bottom plate on the VSS sheet (layout/zeboc_cdac.tcl, the P-side A unit nearest
  the centre; cells/zeboc_cdac.sch), so the injection is (63 + 64 + 64 + 64) / 2 = 127.5 units.
  In normal mode XA = 1 holds that half on VREFN = 0 V, so nothing else moves: the twelve
  weights came out the same to 4 decimals (weights bench, tt), the array still ends SIGNOFF PASS.
  The model bench on the new array (`signoff sim signoff/zeboc.toml model --corner ss_hot
  --samples 0 -j 1`, and `python3 benches/model.py` in run folders with the headers of draws 12,
  29 and 30 at tt, on the working tree after commit 2400a3f): all four accepted, word 10 = 16
  (fitted 0.998 to 1.002 unit), delta 127.52 to 127.58, SNDR 59.95 (ss_hot), 60.07, 60.22,
  60.14 dB, no missing code; the same draws as before (delvto of the comparator's input device
  equal).

## 20. The logic's final layout has more kit cells than design review F11 allows
- Symptom: ORFS on sky130hd (flow/config.mk, slow and fast corners) gave 474 kit cells for the
  logic with its trim mode, against F11's 350; timing met (setup 5.17 ns, hold 0.056 ns).
- Cause: three kinds of cells that the logic does not need, on top of about 371 cells that
  synthesis gives for the logic as written (`make synth`): 49 hold delay cells on hold and
  removal checks between clock-gated registers that never clock on the same edge (decision
  record to D; accumulator, position, overflow and half flops to DOUT and POL; the reset's
  removal at the release edge, where no gated pulse comes); 32 buffers from timing-driven global
  placement, whose repair judged a -46 ns slack before slew repair and kept its buffers while
  setup slack stayed above 4 ns; six clock buffers that CTS put under gates driving only 12 and
  23 registers. Earlier in the flow's build: met3 spacing violations between pins at the core's
  edge and the power straps (fixed with a 10 um inset of the core in the die), clock-tree
  buffers on the free-running clock (the tree now starts below the gates, flow/cts_nets.tcl),
  the flow's default carry map and ABC buffers (Yosys's ripple adders, REMOVE_ABC_BUFFERS).
- Attempt 1: hold-only false paths for those checks in flow/constraint.sdc (registers found from
  the gated clock nets, setup checks and the gate's own hold check kept): 437 cells, 12 hold
  cells left, all on real paths.
- Attempt 2: GPL_TIMING_DRIVEN = 0: 414 cells, setup slack 4.72 ns.
- Attempt 3: no clock tree under the second-level gates (the 23-register gate a dlclkp_2): 408
  cells, setup 4.75 ns, hold 0.061 ns, no slew, capacitance or fanout violation. An ABC area
  script gave more cells out of synthesis (531 against 410): not used.
- Left open (signoff/pending, row logic_cells): 350 needs a smaller logic, not a flow setting:
  D straight from the decision record (12 flops) and DOUT from the accumulator while it holds
  (10 flops) would move the outputs' timing that architecture section 3 fixes; the 14-bit,
  12-word multiplexer of the correction (about 70 cells) is the largest block. The power-down
  row that F11 guards is met with 408 cells (pd bench, 1.31 uA of 5 at ff_hot).

## 21. The gate-level power run lost a flop's state or ran past its time-out
- Symptom: the power bench on the logic's gate netlist (kit cell SPICE, about 7000 devices)
  with zeboc_core did not finish in 45 minutes with the default solver at a 0.5 ns maximum step;
  with KLU it finished in 20.7 minutes, but the warm-up conversion gave DOUT 316 for 572.
- Cause: at ngspice's default trtol (7) the trapezoidal steps outran the regeneration of a flop
  of the accumulator in a low clock phase, which then lost its state. Gear integration at 1 ns
  froze the comparator's latch at its balance point for 25 ns instead.
- Fix: KLU with trtol = 1 at a 1 ns maximum step: both conversions right (dout_err 0), about 28
  CPU-minutes. A 2 ns step saved 6 % of CPU and was not taken: the cost is in the time points of
  the clock edges, not the quiet phases. The pd bench (no regeneration in power-down) runs KLU
  at 5 ns in 5 CPU-minutes, the same figure as the default solver at 2 ns.

## 22. The whole CI run went over its CPU budget
- Symptom: `bash .ci/run` on a clean clone of commit e831d4e took 301.8 CPU-minutes (56.6 min
  wall on 8 cores, the machine partly shared) against the 240 the work allows; that of commit
  2126be6 took 255.3 (42.7 min wall, shared with other simulations), before the logic's gates
  (flow about 13, gate-level power about 28, pd about 5 CPU-minutes) were added.
- Cause: the model bench (34 runs) and adc_ramp (14 runs) each measure the model's parameters
  on the core (four decks, about 80 to 110 s), adc_ramp then converts 11 levels on transistors
  at a 0.5 ns step; wake_long crossed 100 us of power-down at the same 0.5 ns step.
- Tried and not taken: adc_ramp at a 1 ns step (inl_lsb 3.000 and model_err_lsb 2.000 against
  0.857 and 1.000, and more CPU); KLU on the whole converter and on the parameter decks (more
  CPU); wake_long at a plain 2 or 5 ns step (sample instants 2 to 9 ns late); device bypass in
  the track bench (hold_drift_lsb 0.0069 against 0.0006: the held node's leakage is what it
  measures); the track bench at a 2 ns step (59 % less CPU, but tg_stress_v at ff_hot 2.054
  against 2.059 V: the edge peaks it measures need the 1 ns step).
- Fix, each with its before and after in its file's header: wake_long's step set by the
  truncation error (trtol 1, at most 10 ns) with a sharp clock (15 to 4 CPU-minutes a run, the
  same codes within one); the weights deck at reltol 1e-4 and 60 ns levels; device bypass in the
  parameter decks, the whole-converter decks of adc_ramp and odc_levels and the pd bench; the
  harmonics deck at 8 phases instead of 16; dac_settle at a 100 ps step; cmp_noise's S-curve
  cross-check at 20 evaluations a level; adc_ramp's ends +-0.8 V converted at the corners only
  (row range_ok); the planted fault pd_keeps_done aimed at the logic bench instead of the wake
  bench (which caught it too, 5 to 6 CPU-minutes a rerun).

## 23. The extracted driver simulated as one copy in every group
- Symptom: with the drawn zeboc_drv keyed in, dac_settle at ss_cold printed no figure ("X11
  rise did not settle within the window"): the 480 group's bottom plate rose to 0.21 V in
  19 ns. One extracted unit placed with m = 30 drew the DC current of one unit.
- Cause: ngspice applies a subcircuit's m by rewriting the netlist before it reads it. It adds
  m={m} to the device lines of every subcircuit that some X line calls with an explicit m, and
  it does this once, on the lines as written. zeboc_core calls zeboc_drv with m, so the kit
  subcircuit calls inside the extracted cell get m={m}, but the kit's own subcircuits
  (nfet_01v8, pfet_01v8, pfet_01v8_lvt) are rewritten only if the deck also calls them with an
  explicit m. The xschem netlists write m=1 on every device, so the schematic worked; signoff's
  extracted netlists write none, and no other line of the deck calls pfet_01v8_lvt. A
  five-line deck shows it: an lvt PMOS inside a subcircuit placed with m = 30 draws 21.8 uA,
  the current of one copy, until one more line calls pfet_01v8_lvt with m=1 (654 uA).
- Fix: cells/zeboc_core.spice calls each kit MOS subcircuit of the drivers with an explicit
  m=1: its own inverters (nfet_01v8, pfet_01v8) and XMLVT, an off pfet_01v8_lvt with every
  terminal on VREFP. Placing the copies as separate instances would have simulated 632 driver
  devices instead of 112.

## 24. Comparator layout: a split net and a 0.13 mV offset from one track
- Symptom: the first LVS of zeboc_cmp found three lvt devices against two and unmatched nets;
  once it matched, the extracted cell's systematic offset at tt was +0.129 mV (`signoff run
  signoff/cmp.toml`).
- Cause: the mirrored half of the script put both trunks' vias on DP's track rows, so DN's
  right trunk missed its tracks. Then DP's far track under the lower row of the input quad ran
  beside TL for 3.16 um against 1.58 um for DN's, so DP carried 0.33 fF more to TL.
- Fix: each side has its own track rows, and DN's far track continues 1.8 um past its via as a
  balancing stub (DP-TL and DN-TL then within 0.01 fF); the offset is +0.012 mV. With the stub
  run to the end of TL the offset was -0.10 mV, so its length was set from the extraction.

## 25. Driver layout: contacts of the guard rings broke the metal rules
- Symptom: mcon.2, met1.1 and met1.6 errors in both DRC decks on the first zeboc_drv
  (`signoff run signoff/drv.toml --only drc`).
- Cause: with contacts on two sides of a ring the kit's generator put its corner contacts too
  close and left a metal notch; the unused gate contact pads were under the minimum met1 area.
- Fix: contacts on one side of each ring with met1 rails drawn along the ring's edges, and the
  unused pads enlarged.

## 26. The drawn switch coupled its input into the held top plate
- Symptom: with the extracted zeboc_tg the track bench's hold_drift_lsb was 1.23 at ss_cold on
  the first layout, then 0.359 at ss_cold and 0.594 at ff_hot (limit 0.25); on the schematic it
  is 0.0006 (`signoff sim signoff/zeboc.toml track --corner ss_cold,ff_hot --samples 0`).
- Cause: the extraction couples IN to OUT directly, which the schematic does not. IN and OUT
  first ran side by side (6.75 fF); with OUT leaving the other way and MN and MP strapped on half
  of each strip, 2.17 fF remains (Cw0 IN OUT), most of it the interleaved source and drain
  fingers. The held difference then follows the input by that fraction of Ct.
- Fix: a cancellation from each input to the other side's top plate in zeboc_core, which takes
  the same charge differentially. Tried side by side at ss_cold on one netlist: an ideal 2.17 fF
  gave 0.001 LSB and always-off copies of the extracted switch 0.0012 LSB, so the coupling is
  linear; the copies add 56 devices to every core deck. The smallest kit MIM (1 x 1 um) gave
  0.212 LSB at ss_cold and 0.053 at ff_hot: it follows the MIM's own cap corner, about 3.4 fF at
  ss_cold, while the extracted wiring has no corner. Taken: three of the kit's smallest metal
  finger caps (cap_vpp_01p8x01p8_m1m2_noshield, 0.78 fF each at tt), whose corner is the metal's.

## 27. Device bypass moved the conversion, and a check of the sample alone missed it
- Symptom: design review R11 measured a transistor-level sine losing 3 dB of SINAD and 0.4 % of
  amplitude to `.option bypass=1` in the whole-converter decks' head. The first moving-input
  check compared only the held sample (the core tracking a 437.5 kHz sine, X held) and read
  0.017 LSB without bypass and 0.024 with it: it passed either way.
- Cause: bypass acts on the drivers' settling and the decisions, not on the sampler. A run of
  the whole converter with its logic at reltol 1e-5 did not finish in 30 minutes.
- Fix: bypass is dropped from the whole-converter decks (zeboc_run.deck_head, power, pd) and
  the harmonics deck. The bench numerics converts 16 samples open loop on zeboc_core (the trial
  words of an ideal search on the known input, so both runs see one stimulus) and compares the
  top-plate difference at the sample and before every decision with reltol 1e-5 and no bypass.
  At tt (`signoff sim signoff/zeboc.toml numerics --corner tt --samples 0`): the benches'
  settings 0.0347 LSB with the comparator evaluating, 0.0118 with it in reset; with bypass
  0.108 and 0.125 LSB, over the row's 0.1. The row runs with the comparator in reset, which
  costs 834 CPU-seconds against 1316. The DC parameter decks (weights and hold) keep bypass:
  against the same decks without it their figures moved by at most 0.006 unit and 1e-6 of gain
  (benches/weights_meas.py and benches/core_params.py give the runs).

## 28. A clock coupling pushed the switch's delay node below VSS
- Symptom: with the drawn zeboc_tg, TD fell 0.086 V below VSS at the fall of TRK at ff_hot and
  MDP saw 2.066 V (track bench at ff_hot).
- Cause: 2.1 fF of wiring between TRK and TD.
- Fix: TD's track runs between VDD and a new VSS shield track (0.97 fF to TRK); TD reaches
  -0.048 V.

## 29. Drawing the leaves and dropping device bypass put CI over its time budget
- Symptom: `bash .ci/run` on a clean clone of commit acc03c4 took 305.6 CPU-minutes and 49.6
  minutes wall on 8 cores, against 193.8 CPU-minutes and 42.9 minutes for commit e0a9b81 timed
  the same way in the same session; the budget is 1.10 times the CPU time and 45 minutes.
- Cause: the extracted comparator has 39 devices against its schematic's 27 (each finger of the
  input quad and each dummy is a device) and 93 coupling capacitors, the extracted switch 28
  against 21. With the same code, cmp_noise runs took 165 to 192 s against 92 to 110 s on the
  schematic leaves and adc_ramp runs 518 to 624 s against 414 to 452 s. Device bypass is gone
  from the decks with a moving input (note 27), and the numerics bench adds 21 CPU-minutes. The
  gate-level power run is dispatched after the 40 mismatch draws, about 13 minutes into the
  converter's sign-off, and then takes 28.6 minutes: it sets the wall time.
- Tried: the track bench's sine at 32 samples instead of 64 (half its transient; figures within
  0.3 dB, track.sp), the power bench at trtol 2 instead of 1 (idd 0.12 % apart, 31 % less time;
  trtol 3 moved the code by 3 and idd by 1.3 %, not taken), the flow on two threads (the same
  netlist and report, 133 CPU-seconds less in a side-by-side run; in the clean-clone run of acc03c4
  557 CPU-seconds and 370 s wall against 606 and 299 s on eight threads in that of e0a9b81, and the flow is on the critical path), the numerics bench with
  its comparator in reset (834 against 1316 CPU-seconds). The kit's metal finger capacitors of
  the feedthrough cancellation cost 4 % against plain capacitors on a short dac_settle run:
  not the cause.
- Fix (commit 7a9ed3c):
  - The parameter decks (weights, hold, noise, harmonics) that the model, adc_ramp, odc_levels
    and weights benches each ran on the same corner and draw now run once. The first bench
    simulates a deck, and the others copy its log and data from build/shared_runs. A deck is
    named by a hash of its text and of every project file it reads (benches/zeboc_run.py,
    shared_run). In the run below, 54 logs are such copies, and the 49 figures of the
    converter's report equal those of the clean-clone run of acc03c4.
  - The gate netlist of the logic is committed as flow/zeboc_sar.spice (`make gates`). The power
    and pd benches simulate it, and the flow bench fails unless the flow in CI builds the same
    file. So `make test` runs the converter's sign-off beside the flow and the leaves' sign-offs.
    It no longer waits about 7 minutes for them, and the power run is dispatched 12 minutes after
    the start instead of 20.
  - Timed in this session on clean clones with an empty HOME: e0a9b81 took 234.5 CPU-minutes
    and 39.9 minutes wall, and 7a9ed3c took 186.9 CPU-minutes (0.80 times) and 36.2 minutes
    wall, exit 0, with the same verdicts as acc03c4. With the parameter decks shared but the old
    order of make test, the tree of fcdb28b took 247.3 CPU-minutes (1.05 times) and 50.4
    minutes wall, beside other simulations of this session (load up to 12).
  - The CPU time of one tree moved by 20 to 30 % between runs on this shared machine: e0a9b81
    took 193.8 CPU-minutes in the session of note 29's symptom.
- Tried, not taken: ngspice without HSPICE compatibility (signoff sets `ngbehavior=hsa` for the
  kit) ran the weights deck in 12.4 s against 20.4 s with the same waveform to 1 uV. It expands
  the gate-level power deck into per-instance model copies, though: that run held 4.6 GB and was
  still reading its netlist when it was stopped after 10 minutes. The project keeps the mode
  that signoff uses.

## 30. Rows that moved by more than a tenth of their margin when the leaves were drawn
- Symptom: against the same tree with schematic leaves (`signoff sim` of every bench at its
  rows' corners on commit acc03c4 with the three new leaves' layout keys taken out), the
  clean-clone run of acc03c4 moved the margins of convert by -11 %, numerics by -21 %, the
  stretch row sfdr by -16 %, sampler_sfdr by +10 % and wake_long by +21 %.
- Cause: convert (inl_untrimmed 0.429 to 0.714 LSB at tt) and inl move by whole codes at ramp
  levels that lie within a fraction of a code of a threshold (offset -0.5 code), and the drawn
  leaves' wiring moved one code from 1.6337 to 1.6279 mV at tt (Ct/Cu 1224.2 to 1228.5); the
  worst draw, 0.714 LSB, is the same in both. numerics (0.016 to 0.034 LSB) is now set by the
  held sample: the drawn switch's gate wiring (13.6 fF on G) and the cancellation capacitors add
  charge at the hold edge that the benches' tolerance integrates less exactly; it stays at a
  third of its 0.1 LSB. sfdr (stretch, 80.1 to 78.7 dB at ss_cold, 80.8 to 78.5 at ff_hot) sits on
  the model's quantization spurs, which move with the code size and the weights. sampler_sfdr
  (86.5 to 88.3 dB at ff_hot) improved on the drawn switch, whose boost is lower (0.80 VDD
  against 0.85, 13.6 fF of wiring on G); how that lowers the third harmonic was not traced.
  wake_long (0.67 to 0.17 code at ff_hot) improved because its level now sits farther from a
  threshold.
- Fix: none needed, since every row stays met (numerics within 0.1 LSB, sfdr above its 70 dB
  stretch limit).

## 31. The logic's flow and model read every file in rtl/
- Symptom: with rtl/zeboc_trim.sv added, tb/synth_check.sh counted 382 cells for zeboc_sar
  against 371 (`sh tb/synth_check.sh` with and without the file, in two copies of the tree).
- Cause: flow/config.mk, flow/flow.mk, tb/synth_check.sh, the model's build and the d_cosim
  compile took rtl/*.sv, so the engine's source went into the logic's synthesis.
- Fix: they list the logic's two files by name (benches/zeboc_run.py, LOGIC_RTL). synth_check
  gives 371 again, and `make flow` rebuilt flow/zeboc_sar.spice byte for byte.

## 32. The engine's first gears missed the words or refused a part
- Symptom: with the step size stepped down from 8192 pairs before the end, the engine left the
  trim tests' +-4 % part ("weights") 0.119 unit off. With the plan's literal reading (m = 4 for
  24576 pairs, then stepping), one of the forty generated parts at 0.3 LSB of noise was refused.
  Both came from the engine bench's bit-exact reference model run with those gear tables.
- Cause: the slowest direction of the error (mostly w0 and w1) needs many pairs at m = 4 to 7 to
  settle, and the first gear gave it too few. Why the literal reading refused a part was not
  traced.
- Fix: m = 4, 5, 6 and 7 for 8192, 4096, 4096 and 4096 pairs, then 8 and 9 for 2048 each, then
  12 and 13 for 4096 each (rtl/zeboc_trim.sv). The engine bench gives 0.0625 unit against the true
  weights on the accepted records and refuses none of the forty parts. Word 10 on those parts is
  still up to 0.073 unit off against E1's 0.05 (signoff/pending, E1).

## 33. Two runs of the engine bench built in one folder
- Symptom: in the clean-clone run of 43927d8 the bench trim_tb stopped in its Verilator build
  ("opening dependency file verilated_threads.d: No such file or directory"), so its three rows
  and two goals had no value and the planted fault had nothing to catch. `signoff sim` at tt
  alone had passed.
- Cause: the two stretch rows on the bench named no corners, so signoff ran it at every corner,
  side by side. Every run built in build/trim_tb and removed the others' build.
- Fix: the stretch rows run at tt, as the bench's other rows do. Under signoff the bench builds in
  its own run folder. `signoff sim signoff/zeboc.toml trim_tb -j 8` at every row's corners then
  passes.

## 34. Word 10 stays outside E1's 0.05-unit budget on the forty parts
- Symptom: on the engine bench's forty parts (weights within 1.5 %, 0.3 unit of comparator noise,
  4000-sample records replayed to 32768 used pairs), word 10 is up to 0.073 unit off its true
  weight (stretch row trim_engine_parts_word10).
- Cause: two parts add up. The Q10.4 word rounds by up to 0.031 unit, which leaves 0.019 of the
  budget to the learn. Before rounding, the learn is off by -0.034 unit on average, with a spread
  of 0.026 over the parts. The trim script's least squares on the same records is off by as much
  (mean -0.035, largest 0.073, and one part refused at word 10), so the fit's equation biases it,
  not the engine's arithmetic. The bias moves with the noise: -0.011 unit at 0 and at 0.15 unit
  of noise, -0.034 at 0.3 and +0.017 at 0.5.
- Attempt 1: a gear that ends at m = 14, one m more for each 2048 pairs from m = 8. It ran on
  32768 fresh pairs of a triangle with 8 periods, the chip's condition. The spread fell from
  0.020 to 0.015 unit, but the mean stayed at -0.032, and word 10 on WL was still up to 0.078
  unit off.
- Attempt 2: the same gear on the bench's replayed records. The high-weight words had not
  settled when the step fell, words 0 to 9 ended up to 1.2 units off, and one part was refused.
  The gear as built stays.
- Attempt 3: word 10 from the mean of the sum of words 0 to 9 over the last 8192 pairs, instead
  of its last value (one more accumulator). Before rounding, the largest error was 0.092 unit
  against 0.084 without it. The step is already small at the end, so the spread comes from the
  record, not from the step's noise. A correction of the bias from the residual was not tried,
  since the bias changes sign between 0.3 and 0.5 unit of noise.
- Every figure here comes from `python3 tb/word10_scan.py`, which runs the bench's bit-exact
  reference of the engine and the trim script on the parts.
- Fix: none. The row stays on signoff/pending with its best figure, 0.073 unit. Words 0 to 9 and
  the refusals are met, with 0 of 40 parts refused and a largest word error of 0.091 unit.

## 35. The engine's gate netlist does not fit in ngspice
- Symptom: a deck of zeboc_trim's whole gate netlist (4960 cells, 53 134 devices) on the kit's
  cell SPICE, with signoff's tt header and .spiceinit, stopped with "Not enough memory" after
  175 CPU-seconds of parsing when allowed 10 GB. Decks of its first 250 and 500 cells took
  1.47 and 2.76 GB (`ngspice -b`, runs outside CI on the engine's first layout).
- Cause: the kit's models bin each device type into about a hundred models inside its
  subcircuit, and ngspice keeps a copy of them for every device, about 0.66 MB each in hsa mode
  (ngbehavior hs took the same). The engine would need about 35 GB, and this machine has 23 GB.
- Fix: none yet. The learn-mode current has no bench and stays on signoff/pending
  (learn_current). The VDDT-off check does not need the whole engine: with VDDT at 0 V only the
  cells that the inputs reach see a voltage, so flow/trim_ports.py cuts those 20 cells out of the
  gate netlist for the pd and power decks. It fails if an input reaches anything but a
  transistor gate.

## 36. The trim engine's flow took 70 CPU-minutes
- Symptom: the first configuration of zeboc_trim's flow (a 310 um die, density 0.60, two
  threads) routed clean but took 4183 CPU-seconds, against about 12 CPU-minutes that CI's budget
  leaves it. Detailed routing took 3393 of them: pin access twice (about 450 s each), then
  passes starting from 3080 violations.
- Cause: pin access is slow on this build of OpenROAD, with about 45 % of its samples in glibc's
  malloc and free, and its step for rows of touching cells took 114 of 249 s wall. Global routing
  put 45 % of its wiring on met1, where the cells' pins are, so detailed routing began with
  thousands of met1 shorts and spacing violations. Two threads cost more CPU than one.
- Fix: one free site beside every cell (the row step drops to 0 s), met1 kept 80 % free for the
  pins in global routing (flow/trim/fastroute.tcl: 1123 violations at the start against 2127),
  a 350 um die at density 0.55, one thread, ORFS's per-stage metrics off, and jemalloc as the
  allocator (the same layout byte for byte in 14 % less CPU). The flow now takes 1252
  CPU-seconds and routes clean at both corners (`make trim-flow`, build/trim_flow/time.log).
  Reusing the stored pin access in detailed routing saved 143 to 278 s more, but the re-route
  after antenna repair then aborted, and skipping that repair left 1 to 5 antenna violations.
  So the flow keeps the repair. Below about 900 CPU-seconds the engine itself must shrink, for
  example by clock-gating each register group instead of a feedback mux on every enabled flop.
- The logic's flow takes jemalloc too: the same report and gate netlist byte for byte in 410
  CPU-seconds against the 572 of the clean-clone run of 3c13720 (`make flow`, one run).

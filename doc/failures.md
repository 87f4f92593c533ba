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

## 5. Sampling switch: dead band and distortion at the slow corners (row sampler_sfdr, open)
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

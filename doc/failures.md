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

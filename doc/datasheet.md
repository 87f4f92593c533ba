# ZEBOC datasheet

## 1. Description

ZEBOC is a 10-bit, 1 MS/s, differential sub-binary SAR ADC hard macro on SKY130 (1.8 V core
devices, cap_mim_m3_1 array), for the I/Q baseband of a duty-cycled low-power radio receiver.
Each conversion makes twelve decisions on unit weights 480, 256, 136, 72, 40, 22, 12, 6, 4, 2,
1, 1 and corrects them with twelve static trim words, found once at production test by offset
double conversion (ODC: trim mode and the trim script trim/odc_trim.tcl). A power-down pin
gates the clock and holds the sampling switches off; release goes straight into converting.

## 2. Pins

The table lists the macro's pins. The first group serves conversion and the production trim, the second the trim search on chip (section 4.3).

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFP, VREFN | reference | 1.00 V and 0 V from the bench; the array's bottom plates switch between them |
| VINP, VINN | analog in | 1.6 Vpp differential (+-0.8 V), common mode 0.9 V, driven through 50 ohm each; top-plate sampled |
| CLK | in | 16 MHz; 16 cycles a conversion (1 MS/s), 32 a sample in trim mode |
| PD | in | 1: power-down (asynchronous reset of every flop, switches off, clock gated); hold it high through power-up |
| TRIM | in, static | 1: ODC trim mode (change only in power-down) |
| W[167:0] | in, static | trim words, W[14k+13:14k] for decision k (k = 0 is the 480 group), unsigned Q10.4 (nominal 16 w_k) |
| DOUT[9:0] | out | corrected code, offset binary, 512 at 0 V: clamp(((S + 8) >> 4) - 4, 0, 1023), S = sum d_k W_k |
| D[11:0] | out | the twelve raw decisions, D[11 - k] = d_k |
| VALID | out | one CLK cycle high when DOUT, D and POL are new |
| POL | out | trim mode: 1 marks the code converted with +1/16 FS injected, 0 the one with -1/16 FS; 0 in normal mode |
| VDDT | supply | 1.62 to 1.98 V while the trim search on chip learns, else 0 V; powers zeboc_trim alone |
| LEARN | in, static | 1 with TRIM = 1: zeboc_trim learns the words from the trim mode's codes (change only in power-down) |
| WL[167:0] | out | learned words, WL[14k+13:14k] for decision k in W's format; valid while TDONE = 1 and TFAIL = 0; the nominal words while TFAIL = 1 |
| TDONE | out | 1: the learn has used 32768 pairs and the words are frozen |
| TFAIL | out | 1 at TDONE when the part is refused by the trim script's rules |

## 3. Timing (CLK 16 MHz, T = 62.5 ns)

- Normal mode, 16 cycles a conversion: TRK (the sampling switches) on from the rising edge that
  starts cycle 0 to the falling edge in cycle 3 (3.5T, 219 ns of tracking); the sample is taken
  at that falling edge. Cycles 4 to 15 make the twelve decisions, one a cycle: the DAC takes its
  trial at the rising edge and settles for T/2, the comparator evaluates in the low half, the
  next rising edge registers the decision. DOUT, D and VALID change at the rising edge that ends
  cycle 0 of the next conversion; VALID is high in its cycle 1. Latency from the sample to VALID:
  13.5 cycles (844 ns).
- Trim mode (TRIM = 1), 32 cycles a held sample: conversion "+" in cycles 4 to 15 with the offset
  half A switched (+63.5 units, POL = 1, VALID in cycle 17), cycles 16 to 19 settle with half
  B switched (-64 units), conversion "-" in cycles 20 to 31 on the same charge (POL = 0, VALID
  in cycle 1). The trim script reads one line a sample: the "+" decisions, then the "-" ones.
- Power-down: PD clears the logic at once; after PD falls, two flops on the free-running CLK
  release the reset and the clock gate on the second rising edge, which starts the first track
  phase; the first VALID comes on the 19th rising CLK edge after PD falls (18 to 19 cycles).

## 4. Operation

### 4.1 Conversion

Top-plate sampling and complementary two-level switching: the sampling switches (zeboc_tg, the
kit's nfet_01v8_lvt with a bootstrapped gate in parallel with pfet_01v8) put the input on the
top plates of two arrays of 1032 + 64 + 64 units of 1 um cap_mim_m3_1 (one unit of the P side's
offset half A has its bottom plate on VSS, see below); decision k switches group
k's P-side bottom plate from VREFP to VREFN and its N-side one the other way, lowering the
top-plate difference by 2u w_k (u = Vref Cu / Ct). A StrongARM comparator with an SR latch
decides; the logic keeps the decision while the difference is still positive. One code is 2u,
about 1.64 mV at typical on the drawn array (Ct/Cu about 1220), so the range is +-516 codes,
about +-0.85 V. The twelve raw decisions are corrected by the trim words: S = sum d_k W_k in an
18-bit accumulator that never wraps, DOUT = clamp(((S + 8) >> 4) - 4, 0, 1023).

### 4.2 Trim at production test

With TRIM = 1 the macro converts a slow ramp over +-0.7 V (the central
7/8 of full scale), each held sample twice with about +-1/16 FS injected (+63.5 and -64
units: P's half A has 63 units and N's 64, so that the injection, 127.5 units, is not a whole
number and the record determines the weight-1 word; Design failures, note 19); the decisions
of each pair
go, one line a sample, to `tclsh trim/odc_trim.tcl RECORD WORDS` (trim/README.md), which solves
the weights by least squares and writes the twelve words for W, or refuses the part with a
message.

### 4.3 Trim search on chip

zeboc_trim finds the same twelve words inside the macro, so that a tester needs no record. It
sits on its own supply VDDT and is a hard block of its own (section 6). It reads D, POL and
VALID from the logic in trim mode, pairs each "+" code with the "-" code that follows, skips a
pair in which either code's twelve decisions are all 0 or all 1, and solves the trim script's
equation by LMS over exactly 32768 used pairs. It then raises TDONE and freezes WL.

A trim on chip runs in this order.
1. Hold PD high, and raise VDD and then VDDT while PD is high. PD resets the engine to the
   nominal words, so VDDT must not rise while PD is low.
2. Set TRIM = 1 and LEARN = 1, and then release PD.
3. Drive the input with a signal that sweeps +-0.7 V at least 8 times during the learn, such as
   a triangle or sine of a few hundred hertz. A single slow ramp makes LMS follow the ramp.
4. Wait for TDONE. One held sample takes 32 cycles (2 us), so 32768 used pairs take at least
   65.5 ms.
5. Read TFAIL and WL. With TFAIL = 0, WL holds the learned words. With TFAIL = 1 the part is
   refused by the trim script's rules (trim/README.md), and WL holds the nominal words, so that
   copying WL without reading TFAIL leaves the part untrimmed rather than wrongly trimmed.
6. Raise PD, store WL, drive W with it, set TRIM = LEARN = 0, and switch VDDT off.

LEARN without TRIM does nothing. While VDDT is off, WL, TDONE and TFAIL are undriven and the
engine's inputs load the VDD domain with gate capacitance only. The words' format and refusal
rules are those of the trim script.

## 5. Results

### 5.1 Specification rows

Every figure in this section comes from one run (RUN below): `bash .ci/run` on a clean clone of
commit acc03c4, empty HOME, which exited 0 (each drawn leaf alone SIGNOFF PASS, the whole
converter SIGNOFF OPEN, 79 items passed, 0 failed, 2 open on the pending list). The transistor
rows run on the extractions (capacitance only) of all four drawn leaves, zeboc_tg, zeboc_cdac,
zeboc_drv and zeboc_cmp, with the wires between them estimated in the core's netlist; the power
and power-down rows add the logic's gate netlist from the flow (ORFS, sky130_fd_sc_hd) on the
kit's cell SPICE, elsewhere the logic runs in d_cosim. The model rows run on the real-number
model with parameters that each run measured on that same core at its corner and mismatch draw,
and trim words from the trim script run on the model's ODC record. Draws are mismatch draws at
tt with signoff's fixed seeds; signoff judges the rows with draws (sndr, inl, model_agreement)
on them, and the corner figures of those rows marked * are the corner runs' own. Margin is the
worst judged value's distance from the limit. The README's table lists the project's own rows
too, and sets each row's figures with schematic leaves beside these.

| row | limit | tt | ss_cold | ss_hot | ff_hot | draws at tt | status |
|---|---|---|---|---|---|---|---|
| SNDR after trim, model, 489.99 kHz, -1 dBFS | >= 55 dB | 60.29* | 60.16* | 60.12* | 60.30* | 59.99 to 60.36 (30) | met, margin 4.99 |
| INL after trim, transistors, 8-level ramp | <= 3 LSB | 0.714* | 0.571* | 0.571* | 0.714* | 0.571 to 0.714 (10) | met, margin 2.29 |
| model against transistors | <= 2 LSB | 1* | 1* | 1* | 1* | 0 to 1 (10) | met, margin 1 |
| comparator resolve, 0.78 mV | <= 12 ns |  | 4.503 |  |  |  | met, margin 7.5 |
| comparator noise | <= 0.5 mV rms |  | 0.106 |  |  |  | met, margin 0.39 |
| DAC settling | <= 20 ns |  | 12.75 | 11.15 |  |  | met, margin 7.3 |
| wake time | <= 2 us |  | 1.174 |  |  |  | met, margin 0.83 |
| wake error | <= 3 LSB |  | 0 |  |  |  | met, margin 3 |
| supply current (VDD), logic included | <= 200 uA | 30.47 |  |  |  |  | met, margin 169.5 |
| power-down current (VDD + VREFP), logic included, clock running | <= 5 uA |  |  |  | 1.308 |  | met, margin 3.69 |
| DNL after trim, model (stretch) | <= 0.5 LSB | 0.141 | 0.156 | 0.141 | 0.172 | 0.125 to 0.297 (30) | met (reported) |
| SFDR after trim, model (stretch) | >= 70 dB | 80.3 | 78.7 | 81.4 | 78.5 | 75.4 to 82.5 (30) | met (reported) |

The trim script gave words at every corner and every draw: its fitted injection was 127.45 to
127.61 units (127.5 drawn).

### 5.2 Project rows

Project rows of RUN beside them: ENOB after trim 9.69 (ss_hot) to 9.73 (ff_hot), 9.67 to 9.73
over the draws; every code 1 to 1022 hit by the model's code-density ramp at every corner (row
codes_hit); the trim mode on transistors agrees with the model's D+ - D- within 1 code at tt and
ss_cold (row odc_delta_err, 2 LSB); +-0.8 V converts unsaturated at every corner (codes 20 and
1003 at tt, row range_ok); sampler SFDR 88.02 to 89.97 dB over the corners (row sampler_sfdr,
72 dB); the held difference drifts by at most 0.112 LSB through the hold with the input moving
(row hold_drift, 0.25 LSB); the whole-converter decks' numerical settings within 0.034 LSB of
reltol 1e-5 without device bypass on a moving input (row numerics, 0.1 LSB); the first code after
a 100 us power-down within 0.17 code of the steady code (row wake_long, ss_cold and ff_hot);
largest voltage across two terminals of a switch device 2.046 V at ff_hot (row tg_stress, 2.0 V:
open, Design failures, note 10); the logic's final layout: 416 kit cells (row logic_cells, 350
from design review F11: open, note 20), setup slack 4.04 ns and hold slack 0.146 ns over the
slow and fast corners with extracted parasitics and a 5 % derate, no violations, and both
conversions of the power bench on the gate netlist correct (DOUT 575 for D = 579 units).

### 5.3 Schematic and extracted leaves

The table sets each row's corner figures with the three new leaves simulated from their
schematics (SCH: `signoff sim` of the same benches at their rows' corners, no draws, on the tree
of commit acc03c4 with those leaves' layout keys taken out, the array still extracted) beside
RUN's, as SCH / RUN, with the worst corner's margin in both. Rows not listed gave the same corner
figures in both.

| row | limit | tt | ss_cold | ss_hot | ff_hot | margin before, after | change of margin |
|---|---|---|---|---|---|---|---|
| sndr | >= 55 dB | 60.16 / 60.29 | 60.21 / 60.16 | 60.14 / 60.12 | 60.15 / 60.3 | 5.141, 5.121 | -0 % |
| inl | <= 3 LSB | 0.429 / 0.714 | 0 / 0.571 | 0 / 0.571 | 0.714 / 0.714 | 2.286, 2.286 | +0 % |
| model_agreement | <= 2 LSB | 1 / 1 | 0 / 1 | 0 / 1 | 1 / 1 | 1, 1 | +0 % |
| cmp_resolve | <= 12 ns |  | 4.195 / 4.503 |  |  | 7.805, 7.497 | -4 % |
| cmp_noise | <= 0.5 mV rms |  | 0.1092 / 0.1059 |  |  | 0.3908, 0.3941 | +1 % |
| dac_settle | <= 20 ns |  | 13.06 / 12.75 | 11.36 / 11.15 |  | 6.936, 7.251 | +5 % |
| supply_current | <= 200 uA | 28.06 / 30.47 |  |  |  | 171.9, 169.5 | -1 % |
| convert | <= 3 LSB | 0.429 / 0.714 |  |  |  | 2.571, 2.286 | -11 % |
| dnl | <= 0.5 LSB | 0.1719 / 0.1406 | 0.125 / 0.1562 | 0.1405 / 0.1406 | 0.1562 / 0.1718 | 0.3281, 0.3282 | +0 % |
| sfdr | >= 70 dB | 81.49 / 80.34 | 80.12 / 78.68 | 81.47 / 81.38 | 80.82 / 78.53 | 10.12, 8.535 | -16 % |
| numerics | <= 0.1 LSB | 0.0162 / 0.0342 |  |  |  | 0.0838, 0.0658 | -21 % |
| cmp_noise_budget | <= 0.3 mV rms | 0.1478 / 0.1438 |  | 0.1696 / 0.1628 | 0.1833 / 0.1784 | 0.1167, 0.1216 | +4 % |
| step_err | <= 0.25 LSB | 0.033 / 0.0337 | 0.0207 / 0.0179 | 0.0201 / 0.0191 | 0.0797 / 0.0769 | 0.1703, 0.1731 | +2 % |
| sampler_sfdr | >= 72 dB | 87.03 / 88.02 | 87.61 / 88.51 | 90.27 / 89.97 | 86.51 / 88.34 | 14.51, 16.02 | +10 % |
| tg_stress | <= 2.0 V |  |  |  | 2.058 / 2.046 | -0.058, -0.046 |  |
| hold_drift | <= 0.25 LSB | 0.4958 / 0.0371 | 0.4712 / 0.1122 | 0.4712 / 0.1121 | 0.5041 / 0.0896 | -0.2541, 0.1378 |  |
| weights_in_range | <= 5 % | 0.1829 / 0.2262 | 0.1617 / 0.147 | 0.1245 / 0.2272 | 0.2361 / 0.372 | 4.764, 4.628 | -3 % |
| weights_in_range_corners | <= 5 % | 0.1829 / 0.2262 | 0.1617 / 0.147 | 0.1245 / 0.2272 | 0.2361 / 0.372 | 4.764, 4.628 | -3 % |
| werr_0 | >= -24 to <= 24 units | -0.05874 / -0.09366 | -0.06136 / -0.0845 | -0.04289 / -0.0715 | -0.06133 / -0.1016 | 23.94, 23.9 | -0 % |
| werr_1 | >= -12.8 to <= 12.8 units | 0.02315 / 0.03361 | 0.02329 / 0.03235 | 0.0176 / 0.02509 | 0.02516 / 0.0365 | 12.77, 12.76 | -0 % |
| werr_2 | >= -6.8 to <= 6.8 units | 0.0187 / 0.02706 | 0.01876 / 0.02415 | 0.01412 / 0.02045 | 0.01972 / 0.02962 | 6.78, 6.77 | -0 % |
| werr_3 | >= -3.6 to <= 3.6 units | 0.01106 / 0.01619 | 0.01097 / 0.01413 | 0.00829 / 0.01207 | 0.01163 / 0.01718 | 3.588, 3.583 | -0 % |
| werr_4 | >= -2 to <= 2 units | 0.00659 / 0.01001 | 0.00646 / 0.00837 | 0.00493 / 0.00754 | 0.007 / 0.01161 | 1.993, 1.988 | -0 % |
| werr_5 | >= -1.1 to <= 1.1 units | -0.01395 / -0.01175 | -0.01005 / -0.00854 | -0.01111 / -0.00978 | -0.01873 / -0.0159 | 1.081, 1.084 | +0 % |
| werr_6 | >= -0.6 to <= 0.6 units | -0.00888 / -0.00704 | -0.00651 / -0.00532 | -0.00718 / -0.00566 | -0.01178 / -0.00996 | 0.5882, 0.59 | +0 % |
| werr_7 | >= -0.3 to <= 0.3 units | 0.00962 / 0.01126 | 0.0078 / 0.00882 | 0.00723 / 0.00868 | 0.01215 / 0.01393 | 0.2878, 0.2861 | -1 % |
| werr_8 | >= -0.2 to <= 0.2 units | 0.00573 / 0.00776 | 0.00481 / 0.00536 | 0.00429 / 0.00576 | 0.00741 / 0.0094 | 0.1926, 0.1906 | -1 % |
| werr_9 | >= -0.1 to <= 0.1 units | 0.00317 / 0.00287 | 0.00272 / 0.00289 | 0.00226 / 0.003 | 0.00407 / 0.00391 | 0.09593, 0.09609 | +0 % |
| werr_10 | >= -0.05 to <= 0.05 units | 0.00172 / 0.00145 | 0.00162 / 0.00114 | 0.00122 / 0.0021 | 0.00235 / 0.00162 | 0.04765, 0.0479 | +1 % |
| werr_11 | >= -0.05 to <= 0.05 units | 0.00183 / 0.00226 | 0.00149 / 0.00115 | 0.00125 / 0.00227 | 0.00236 / 0.00372 | 0.04764, 0.04628 | -3 % |
| sndr_untrimmed | >= 55 dB | 60.16 / 60.29 | 60.21 / 60.16 | 60.14 / 60.12 | 60.15 / 60.3 | 5.141, 5.121 | -0 % |
| wake_long | <= 3 LSB |  | 0 / 0 |  | 0.67 / 0.17 | 2.33, 2.83 | +21 % |

hold_drift fails with schematic leaves: the core's cancellation capacitors take out the drawn
switch's 2.17 fF of input-to-output coupling, which the schematic switch lacks. The rows whose
margin moved by more than 10 % have their causes in Design failures, note 30.

### 5.4 Before trim (specification, Part 2)

From RUN, model bench (its parameter decks on zeboc_core):
- Comparator offset in the converter: 3 sigma about the mean over the 30 draws 8.24 mV (row
  cmp_offset, 12 mV); at the corners -0.016 (tt), -0.027 (ss_cold), -0.035 (ss_hot), -0.000
  (ff_hot) mV without mismatch. The extracted comparator alone has a systematic offset of
  0.012 mV at tt (its own row, 0.3 mV).
- Each weight's error against its nominal, worst of the 30 draws, units: 480: -0.140, 256:
  +0.090, 136: +0.090, 72: +0.050, 40: +0.064, 22: -0.044, 12: -0.024, 6: +0.021, 4: +0.016, 2:
  +0.010, 1: +0.006, 1: +0.008 (rows werr_0 to werr_11); the largest relative error 0.85 % over the
  draws, 0.37 % at the corners.
- Offset halves: A 63.52 and B 64.02 units at tt in the trim's units (P's half A has 63 units).
- SNDR before trim (nominal words): 60.29 (tt), 60.16 (ss_cold), 60.12 (ss_hot), 60.30 (ff_hot)
  dB; 59.99 to 60.36 dB over the 30 draws (row sndr_untrimmed). The measured weights lie within
  0.15 unit of their nominals, so the trim words come out at or one word step from the nominal
  words, and in every run the SNDR after trim equals the SNDR before trim to three decimals.

### 5.5 Parameters the model used (F1, F10, R3)

The model took these parameters from RUN's parameter decks on the extracted core at each corner.

| corner | Ct/Cu | hold gain | hold offset (mV) | cmp offset (mV) | cmp noise (mV rms) | sampling noise (mV rms) | sampler HD2 / HD3 (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 1228.54 | 0.99881 | 0.026 | -0.016 | 0.141 | 0.045 | -115.1 / -89.1 |
| ss_cold | 1213.83 | 0.99867 | 0.016 | -0.027 | 0.103 | 0.035 | -115.0 / -87.9 |
| ss_hot | 1214.02 | 0.99905 | 0.016 | -0.035 | 0.158 | 0.044 | -115.5 / -91.5 |
| ff_hot | 1248.36 | 0.99904 | 0.042 | -0.000 | 0.174 | 0.055 | -120.0 / -90.8 |

One code is 2 Vref / (Ct/Cu): 1.628 mV at tt, 1.648 at ss_cold and ss_hot, 1.602 at ff_hot, so
+-516 codes reach +-0.840, +-0.850, +-0.850 and +-0.827 V.

### 5.6 Power and figure of merit

RUN's power bench (tt, 1 MS/s, the gate netlist with zeboc_core, one warm-up and one measured
conversion): VDD 30.47 uA, of which the analog core 7.67 and the logic 22.80; VREFP 9.85 uA. So
the macro takes 1.8 V x 30.47 uA + 1.0 V x 9.85 uA = 64.7 uW (54.8 uW from VDD). In power-down
with the clock running, at ff_hot: 1.308 uA (logic 0.812, analog 0.496, VREFP 0.0006). The
Walden figure of merit P / (2^ENOB fs) at tt (ENOB 9.722, the model after trim) is 76.6 fJ/step
with the reference's power, 64.9 fJ/step from VDD alone.

With the trim engine's input cells on VDDT held at 0 V (design review E2), TRIM, the clean-clone
run of 68b60f9, gave VDD 30.485 uA (the logic 22.815, the analog core 7.670) and VREFP 9.853 uA.
That is 0.015 uA more than RUN, the charge of the engine's input gates on D and VALID. The
power-down current stayed at 1.30829 uA to every printed digit. The current out of VDDT was
-0.007 and -0.003 uA in those runs. The engine's own current while it learns is not measured:
ngspice cannot hold its gate netlist on the kit's models in this machine's memory (Design
failures, note 35).

### 5.7 Trim search on chip

zeboc_trim (rtl/zeboc_trim.sv, architecture section 8) learns the twelve words from the trim
mode's codes by LMS over exactly 32768 used pairs, and it refuses a part by the trim script's
rules. The step size falls from 2^-4 to 2^-13 in a gear over the learn. The arithmetic keeps 16
fraction bits, rounds its shifts and saturates. Synthesis gives 613 flip-flops and 4256 kit
cells (the Yosys recipe of tb/synth_check.sh on rtl/zeboc_trim.sv, run outside CI on the tree of
43927d8), against the roughly 400 flip-flops that the architecture estimates.

Its engine bench (`make trim_tb`, the bench trim_tb) feeds it records in Verilator. They come from
the trim tests' generator and from the model's ODC run, the latter once at the design's values
and once with the synthetic part below. The table gives its figures from `python3
tb/run_trim_tb.py` on the tree of commit ce18f9a. TRIM, the clean-clone run of 68b60f9, gave the
same figures.

| figure | value | row |
|---|---|---|
| self-checks failed (learn length, freeze, bit-exact reference, refusals as the script, PD restart, no unknown output after PD) | 0 | trim_engine, at most 0 |
| words 0 to 9 against the true weights, records the script accepts | 0.0625 unit | trim_engine_words, at most 0.1 |
| word 10 against its true weight, same records | 0.0456 unit | trim_engine_word10, at most 0.05 |
| engine against the script's words, same records | 0.0625 unit (one word step) | |
| the model's two ODC records: engine against the script | 0 and 0.0625 unit | |
| forty parts (weights within 1.5 %, 0.3 LSB of comparator noise): refused | 0 | stretch |
| forty parts: words against the true weights, largest | 0.0908 unit | |
| forty parts: word 10, largest | 0.0733 unit | stretch, 0.05 (missed) |

Word 10 misses E1's budget on the forty parts because its Q10.4 rounding takes 0.031 unit of
the 0.05, and the fit's equation biases it by about -0.034 unit at that noise. The trim script's
least squares shows the same bias on the same records (Design failures, note 34).

The model bench runs the engine on the model at every corner and mismatch draw, with the logic in
trim mode and LEARN = 1, and a triangle over +-0.7 V with 16 sweeps. The table gives the figures
of `signoff sim signoff/zeboc.toml model -j 3` on the tree of commit ce18f9a, which TRIM
repeated to every digit. Word errors are
against the model's weights, scaled so that words 0 to 10 sum to 1031 units and word 11 is 1.

| row | limit | tt | ss_cold | ss_hot | ff_hot | draws at tt | margin |
|---|---|---|---|---|---|---|---|
| learn_accepted (TFAIL) | 0 | 0 | 0 | 0 | 0 | 0 (30) | met |
| learn_words, words 0 to 9 | <= 0.1 unit | 0.0342 | 0.0326 | 0.0257 | 0.0374 | 0.0121 to 0.0423 (30) | 0.058 |
| learn_word10 | <= 0.05 unit | 0.0014 | 0.0011 | 0.0021 | 0.0016 | 0.0003 to 0.0059 (30) | 0.044 |
| sndr_learned, SNDR with the learned words | >= 55 dB | 60.289 | 60.160 | 60.121 | 60.305 | 59.985 to 60.359 (30) | 4.99 |

The engine's words equal the script's at ss_cold and ss_hot and differ by one word step (1/16
unit) in two words at tt and four at ff_hot. Over the 30 draws they differ by at most one step,
in 14 of the draws (TRIM's logs). The SNDR with the learned words equals the SNDR with the
script's words at every corner and draw.
It stays above architecture section 4's 59 dB target.

A synthetic part shows what the trim is for (design review R9). The kit's mismatch leaves every
weight within 0.2 unit of its nominal, so on the real draws the trim changes no figure. The
synthetic part is the model at tt with fixed weight errors of 1.5 to 2.5 % on decisions 0 to 10
(tests/cases/synthetic_part.txt, drawn once with seed 29 by tests/cases/make_synthetic_part.py).
The table gives its figures from the same run.

| synthetic part | SNDR (dB) | DNL (LSB) | words 0 to 9, largest error | word 10 error | row |
|---|---|---|---|---|---|
| before trim (nominal words) | 38.48 | 1.12 | | | |
| trim script's words | 57.37 | 1.03 | 0.041 unit | 0.040 unit | synthetic_sndr_script, at least 55 dB |
| engine's words | 57.43 | 1.06 | 0.041 unit | 0.023 unit | synthetic_sndr_engine, at least 55 dB |

The trim lifts the synthetic part's SNDR by 19 dB. It stays 2.9 dB below the real part's
60.3 dB, and its DNL stays near 1 LSB with both sets of words. The code density with the script's
words has no missing code, but codes 89, 409, 920 and 960 are nearly empty (DNL -0.95) and codes
62, 629, 650 and 933 about twice as wide (+0.97 to +1.03). The search's bins take their widths
from the part's own weights, and the words move where a bin lands, not how wide it is.

## 6. Layout

Every leaf of the analog core is drawn, one flat Magic Tcl script a leaf (layout/) on the kit's
device generators with its wires drawn by the script, and signed off alone by a configuration
of kind analog: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match with the
xschem netlist, extraction of capacitance only, and one row on the extracted leaf. The whole
converter's benches simulate the four extractions. The core that places the leaves
(cells/zeboc_core.spice) is not drawn, so its wires between leaves are estimates, each given
with its reason in that file (12 fF on each top plate, 5 fF on each bottom-plate net, 20 fF on
TRKB, 10 fF on each comparator output). The table lists the leaves.

| leaf | size (um) | layout | its own row |
|---|---|---|---|
| zeboc_tg | 58.5 x 29.9 | one row of devices; MN, MB4, MB5 and MPWTN in p-well PW inside a deep n-well on VDD, MG2 in p-well MID in its own deep n-well, MB2/MB3 on n-well CT, MP and MWTP on n-well NW; the 10 x 10 um bootstrap capacitor over the devices on G; IN and OUT strapped on opposite halves of the switch fingers | sampler_sfdr, 72 dB at ss_cold |
| zeboc_cdac | 175.6 x 148.7 | 2320 units of 1 um cap_mim_m3_1 in 58 columns by 40 rows, P rows in two blocks round the N block, units in pairs mirrored through the centre, a dummy ring, a met2 VSS sheet under the top plates | wiring_err, 0.05 unit |
| zeboc_drv | 5.9 x 6.4 | pre-driver and output stage of one unit, the lvt pull-up's n-well on VREFP apart from the VDD n-well; placed 1 to 30 times a group | drv_edge, 12 ns at ss_cold |
| zeboc_cmp | 15.8 x 30.8 | the input pair as a common-centroid ABBA quad of four fingers each with dummy fingers at both ends; M3/M4, M5/M6, MC1/MC2, the precharge devices and the latch mirrored about the centre line; DP/DN and LP/LN routed as mirror images; a p+ guard ring on VSS and an n+ ring on VDD; CLK on met4 down the centre line, the outputs leaving at the top | cmp_offset_sys, 0.3 mV at tt |

The drawn switch couples its input to its held top plate through 2.17 fF of finger wiring, which
the schematic does not have. The core cancels it with three of the kit's smallest metal finger
capacitors (cap_vpp_01p8x01p8_m1m2_noshield) from each input to the other side's top plate, so
the charge arrives differentially (Design failures, note 26). The isolated p-wells PW and MID
extract as nets of their own, and every device's body terminal matches the schematic.

### 6.1 The trim engine's hard block

zeboc_trim is a digital hard block of its own on VDDT, made by the OpenROAD flow scripts on
sky130_fd_sc_hd (flow/trim/, `make trim-flow`) with the logic's corners, margins and 5 % derate.
Its n-wells sit on VDDT, apart from the VDD domain. Each input from the VDD domain ends on one
cell's transistor gates (a delay buffer on D, POL, VALID, PD, TRIM and LEARN, and on CLK the
reset synchroniser and the clock gate), so with VDDT at 0 V the VDD domain sees gate capacitance
only (flow/trim_ports.py checks it). The table gives the final layout's figures from TRIM, the
clean-clone run of commit 68b60f9 (README, Run time), as the bench trim_flow read them from
build/trim_flow/report.txt. A run of the same configuration alone gave the same layout.

| figure | value |
|---|---|
| die | 350 x 350 um, core 330 x 330 um, 45 % used |
| kit cells (fill and tap cells left out) | 5100, of them 613 flip-flops, 194 clock buffers, 55 hold buffers and 6 antenna diodes |
| worst setup slack, slow corner | 2.279 ns (row trim_setup, at least 0) |
| worst hold slack, fast corner | 0.240 ns (row trim_hold, at least 0) |
| timing, slew, capacitance, fanout, routing DRC and antenna violations | 0 (row trim_violations) |
| flow time | 1423 CPU-seconds and 1673 s wall in TRIM beside the sign-off; 1252 CPU-seconds run alone; one thread |

## 7. Plots

Made by `make plots` (tools/plots.py) from RUN's folders, in doc/plots/ (the layouts by
layout/plot_cdac.py and layout/plot_leaf.py from RUN's build/layout):
- model_spectrum.png: the model's spectrum after trim at the corner with the lowest SNDR.
- model_dnl_inl.png: the model's DNL and INL after trim by code density at the corner with the
  largest DNL.
- ramp_tt.png: the transfer on transistors at tt after trim (the 8-level ramp and +-0.8 V) and
  each level's distance from the endpoint line.
- conversion_tt.png: one conversion on transistors at tt: top-plate difference, CMPCK, CMPP, TRK.
- wake_ss_cold.png: the wake sequence on transistors at ss_cold (PD, TRK, VALID).
- settle_ss_cold.png, sampler_spectrum.png: DAC settling on the extracted array, the sampler's
  spectrum.
- layout_cdac.png: the drawn array (the unit of P's half A on VSS in magenta).
- layout_zeboc_tg.png, layout_zeboc_drv.png, layout_zeboc_cmp.png: the other drawn leaves.

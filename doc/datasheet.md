# ZEBOC datasheet

ZEBOC is a 10-bit, 1 MS/s, differential sub-binary SAR ADC hard macro on SKY130 (1.8 V core
devices, cap_mim_m3_1 array), for the I/Q baseband of a duty-cycled low-power radio receiver.
Each conversion makes twelve decisions on unit weights 480, 256, 136, 72, 40, 22, 12, 6, 4, 2,
1, 1 and corrects them with twelve static trim words, found once at production test by offset
double conversion (ODC: trim mode and the trim script trim/odc_trim.tcl). A power-down pin
gates the clock and holds the sampling switches off; release goes straight into converting.

## Pins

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

## Timing (CLK 16 MHz, T = 62.5 ns)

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

## Operation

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

Trim at production test: with TRIM = 1 the macro converts a slow ramp over +-0.7 V (the central
7/8 of full scale), each held sample twice with about +-1/16 FS injected (+63.5 and -64
units: P's half A has 63 units and N's 64, so that the injection, 127.5 units, is not a whole
number and the record determines the weight-1 word; Design failures, note 19); the decisions
of each pair
go, one line a sample, to `tclsh trim/odc_trim.tcl RECORD WORDS` (trim/README.md), which solves
the weights by least squares and writes the twelve words for W, or refuses the part with a
message.

## Results

Every figure in this section comes from one run (RUN below): `bash .ci/run` on a clean clone of
commit cac1287, empty HOME, which exited 0 (the array SIGNOFF PASS; the whole converter SIGNOFF
OPEN, 60 items passed, 0 failed, 2 open on the pending list); the same check on a clean clone
of commit 067c49d gave the same value in every row. The transistor rows run on the
schematics of zeboc_tg, zeboc_drv and zeboc_cmp and on the extraction (capacitance only) of the
drawn array zeboc_cdac; the power and power-down rows add the logic's gate netlist from the
flow (ORFS, sky130_fd_sc_hd) on the kit's cell SPICE, elsewhere the logic runs in d_cosim. The
model rows run on the real-number model with parameters that each run measured on that same
core at its corner and mismatch draw, and trim words from the trim script run on the model's
ODC record. Draws are mismatch draws at tt with signoff's fixed seeds; signoff judges the rows
with draws (sndr, inl, model_agreement) on them, and the corner figures of those rows marked *
are the corner runs' own. Margin is the worst judged value's distance from the limit. The
README's table lists the project's own rows too.

| row | limit | tt | ss_cold | ss_hot | ff_hot | draws at tt | status |
|---|---|---|---|---|---|---|---|
| SNDR after trim, model, 489.99 kHz, -1 dBFS | >= 55 dB | 60.25* | 60.29* | 59.95* | 60.14* | 59.79 to 60.30 (30) | met, margin 4.79 |
| INL after trim, transistors, 8-level ramp | <= 3 LSB | 1* | 0.429* | 0.429* | 0.857* | 0 to 0.857 (10) | met, margin 2.14 |
| model against transistors | <= 2 LSB | 1* | 1* | 1* | 1* | 0 to 1 (10) | met, margin 1 |
| comparator resolve, 0.78 mV | <= 12 ns |  | 4.195 |  |  |  | met, margin 7.8 |
| comparator noise | <= 0.5 mV rms |  | 0.109 |  |  |  | met, margin 0.39 |
| DAC settling (extracted) | <= 20 ns |  | 12.96 | 11.36 |  |  | met, margin 7.0 |
| wake time | <= 2 us |  | 1.174 |  |  |  | met, margin 0.83 |
| wake error | <= 3 LSB |  | 0.5 |  |  |  | met, margin 2.5 |
| supply current (VDD), logic included | <= 200 uA | 27.42 |  |  |  |  | met, margin 172.6 |
| power-down current (VDD + VREFP), logic included, clock running | <= 5 uA |  |  |  | 1.306 |  | met, margin 3.69 |
| DNL after trim, model (stretch) | <= 0.5 LSB | 0.156 | 0.125 | 0.125 | 0.141 | 0.125 to 0.328 (30) | met (reported) |
| SFDR after trim, model (stretch) | >= 70 dB | 81.1 | 78.0 | 81.1 | 81.5 | 72.7 to 82.8 (30) | met (reported) |

The trim script gave words at every corner and every draw: its fitted injection, 127.48 to 127.61
units, and its residual, 0.46 to 0.47 LSB rms at the corners (limit 0.8). With the array's
earlier 64-unit halves (128.04 units) it refused about one part in ten (Design failures, note 19).

Project rows of RUN beside them: ENOB after trim 9.67 (ss_hot) to 9.72 (ss_cold), 9.64 to 9.72
over the draws; every code 1 to 1022 hit by the model's code-density ramp at every corner (row
codes_hit); the trim mode on transistors agrees with the model's D+ - D- within 1 code at tt and
ss_cold (row odc_delta_err, 2 LSB); +-0.8 V converts unsaturated at every corner (codes 23 and
999 at tt, row range_ok); sampler SFDR 85.55 to 89.01 dB over the corners (row sampler_sfdr,
72 dB); the first code after a 100 us power-down within 0.5 code of the steady code (row
wake_long, ss_cold and ff_hot); largest voltage across two terminals of a switch device 2.059 V
at ff_hot (row tg_stress, 2.0 V: open, Design failures, note 10); the logic's final layout: 408
kit cells (row logic_cells, 350 from design review F11: open, note 20), setup slack 4.75 ns and
hold slack 0.061 ns over the slow and fast corners with extracted parasitics, no violations, and
both conversions of the power bench on the gate netlist correct (DOUT 574 for D = 578 units).

### Before trim (specification, Part 2)

From RUN, model bench (its parameter decks on zeboc_core):
- Comparator offset in the converter: 3 sigma about the mean over the 30 draws 7.94 mV (row
  cmp_offset, 12 mV); at the corners -0.021 (tt), -0.031 (ss_cold), -0.030 (ss_hot), -0.007
  (ff_hot) mV without mismatch.
- Each weight's error against its nominal, worst of the 30 draws, units: 480: -0.176, 256:
  +0.133, 136: +0.066, 72: +0.055, 40: +0.039, 22: -0.054, 12: -0.025, 6: +0.033, 4: +0.021, 2:
  +0.011, 1: +0.008, 1: +0.009 (rows werr_0 to werr_11); the largest relative error 0.94 % over the
  draws, 0.24 % at the corners.
- Offset halves: A 63.5 and B 64.0 units in the trim's units (P's half A has 63 units).
- SNDR before trim (nominal words): 60.25 (tt), 60.29 (ss_cold), 59.95 (ss_hot), 60.14 (ff_hot)
  dB; 59.79 to 60.30 dB over the 30 draws (row sndr_untrimmed). The measured weights lie within
  0.2 unit of their nominals, so the trim words come out at or one word step from the nominal
  words, and in every run the SNDR after trim equals the SNDR before trim to three decimals.

### Parameters the model used (F1, F10, R3)

| corner | Ct/Cu | hold gain | hold offset (mV) | cmp offset (mV) | cmp noise (mV rms) | sampling noise (mV rms) | sampler HD2 / HD3 (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 1220.14 | 0.99939 | 0.020 | -0.021 | 0.144 | 0.045 | -117.0 / -87.2 |
| ss_cold | 1207.15 | 0.99894 | 0.013 | -0.031 | 0.108 | 0.035 | -122.0 / -86.4 |
| ss_hot | 1207.28 | 0.99944 | 0.014 | -0.030 | 0.165 | 0.044 | -120.3 / -89.9 |
| ff_hot | 1237.69 | 0.99995 | 0.033 | -0.007 | 0.178 | 0.056 | -117.3 / -86.7 |

One code is 2 Vref / (Ct/Cu): 1.639 mV at tt, 1.657 at ss_cold and ss_hot, 1.616 at ff_hot, so
+-516 codes reach +-0.846, +-0.855, +-0.855 and +-0.834 V.

### Power and figure of merit

RUN's power bench (tt, 1 MS/s, the gate netlist with zeboc_core, one warm-up and one measured
conversion): VDD 27.42 uA, of which the analog core 5.76 and the logic 21.66; VREFP 9.63 uA. So
the macro takes 1.8 V x 27.42 uA + 1.0 V x 9.63 uA = 59.0 uW (49.4 uW from VDD). In power-down
with the clock running, at ff_hot: 1.306 uA (logic 0.810, analog 0.496, VREFP 0.0006). The
Walden figure of merit P / (2^ENOB fs) at tt (ENOB 9.716, the model after trim) is 70.1 fJ/step
with the reference's power, 58.7 fJ/step from VDD alone.

## Plots

Made by `make plots` (tools/plots.py) from RUN's folders, in doc/plots/ (the layout by
layout/plot_cdac.py from RUN's build/layout):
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

# ZEBOC

ZEBOC is a 10-bit, 1 MS/s, differential sub-binary SAR ADC hard macro on SKY130 (1.8 V), for the
I/Q baseband of a duty-cycled low-power radio receiver. Each conversion makes twelve decisions
on unit weights 480, 256, 136, 72, 40, 22, 12, 6, 4, 2, 1, 1 and corrects them with twelve
static trim words, set once at production test by offset double conversion (ODC) with the trim
script in trim/. The analog core is transistor-level SPICE on the kit's devices, with its leaf
cells in xschem; all four leaves (the sampling switch, the capacitor array, the bottom-plate
driver and the comparator) are drawn in Magic Tcl, each signed off alone, and every bench
simulates their extractions; the conversion logic is synthesisable SystemVerilog.

**Status: the whole converter on its four drawn and extracted leaves, trimmed at every corner
and mismatch draw, with the trim search on chip as a hard block of its own; sign-off OPEN.**
Each leaf ends SIGNOFF PASS alone, and every specification row is met with all four extracted.
The logic has the ODC trim mode and goes through the OpenROAD flow scripts (5 % derate) to a
gate netlist on sky130_fd_sc_hd, which the power and power-down benches simulate on the kit's
cell SPICE with the transistor core. The real-number model (model/) runs the product logic on
parameters measured on the transistor core at each corner and mismatch draw. The trim script
turns the model's ODC record into the trim words that the transistor ramp then uses. The trim
search on chip (rtl/zeboc_trim.sv) learns the same words inside the macro by LMS. It runs in its
own bench against the trim script, learns in the model at every corner and draw, trims a
synthetic part with 2 % weight errors from 38.5 to 57.4 dB, and goes through its own flow to a
hard block on the supply VDDT. The datasheet is doc/datasheet.md. Open (signoff/pending, each
with its reason): the device-stress row of the sampling switch (2.046 V against 2.0 V at
ff_hot), the logic's cell count (416 kit cells against design review F11's 350), and word 10 of
the trim search on forty generated parts (0.073 unit against design review E1's 0.05), each
after three recorded attempts; and the trim search's learn-mode current, which ngspice cannot
hold in this machine's memory. Sign-off ends SIGNOFF OPEN.

## Block diagram

```
            50 ohm                       zeboc_core (cells/zeboc_core.spice, not drawn)
 VINP ──/\/\──┬── zeboc_tg ──┬─ TOPP ──────────┬────────────────────┐
              │   (drawn;    │                 │                    │
 VINN ──/\/\──┼ bootstrapped ┼─ TOPN ──────┐   │            zeboc_cmp (drawn; StrongARM
              │  NMOS gate,  │             │   │             + SR latch) ──► CMPP/CMPN
              │  switched    │   feedthrough cancellation: 3 x cap_vpp from each input
              │  wells)      │   to the other side's top plate
              │      zeboc_cdac (drawn): 2 x (1032 + 64 + 64) units of 1 um cap_mim_m3_1
              │      groups 480 256 136 72 40 22 12 6 4 2 1 1, offset halves A, B
              │      (one unit of P's half A on VSS: a 127.5-unit ODC injection)
              │              │ BP[11:0] BPA BPB   │ BN[11:0] BNA BNB
              │      28 x zeboc_drv (drawn unit placed m = 1 to 30 times: VDD pre-driver,
              │      VREFP/VREFN output, lvt pull-up on its own VREFP n-well)
              │              ▲ X[11:0] (P side through inverters), XA, XB
   TRK ───────┘              │
          zeboc_sar (rtl/; gates on sky130_fd_sc_hd by the flow in flow/): sequencer
          (normal mode 16 cycles, ODC trim mode 32 cycles a sample), SAR register, serial
          correction S = sum d_k W_k, reset synchroniser and clock gate ◄── CLK, PD, TRIM,
          W[167:0]
          ──► DOUT[9:0], D[11:0], VALID, POL
                 │ D, POL, VALID
                 ▼
          zeboc_trim (rtl/; its own hard block on VDDT, flow/trim/): the trim search on chip,
          LMS on the trim mode's pairs over 32768 used pairs ◄── CLK, PD, TRIM, LEARN
          ──► WL[167:0], TDONE, TFAIL
```

Top-plate sampling (TRK high for 3.5 of 16 clock cycles), complementary two-level switching
(x_k = 1 puts the P-side bottom plate on VREFN and the N-side one on VREFP), one decision a
16 MHz cycle: the DAC takes its trial at the rising edge, the comparator evaluates in the low
half, the next edge registers the decision. DOUT = clamp(((S + 8) >> 4) - 4, 0, 1023), code 512
at 0 V. One code is 2u = 2 Vref Cu / Ct; on the drawn array Ct/Cu is about 1220 at tt, so one
code is about 1.64 mV (not FS/1024) and the range is +-516 codes, about +-0.85 V.

The sampling switch (zeboc_tg) is the brief's nfet_01v8_lvt in parallel with pfet_01v8; a
capacitor charged to VDD while holding lifts the NMOS gate to IN + 0.85 VDD while tracking, so
its on-resistance does not follow the input (design review R3). In power-down TRK is low: the
switches are off and the bootstrap capacitors stay charged; release starts the first track phase
(R5).

Trim at production test: with TRIM = 1 each held sample is converted twice, with the offset
half A switched (+63.5 units) and then half B (-64 units); `tclsh trim/odc_trim.tcl RECORD WORDS`
fits the weights to the pairs and writes the twelve words for W, or refuses the part. One unit of
P's half A has its bottom plate on VSS so that the injection, 127.5 units, is not a whole number:
with 128 the record left the weight-1 word undetermined at this comparator's low noise and the
script refused about one part in ten (Design failures, note 19).

All four leaves are drawn: each is one flat Magic Tcl script on the kit's device generators
with its wires drawn by the script, and each has its own configuration of kind analog (DRC in
KLayout and Magic, LVS against the xschem netlist, extraction of capacitance only, one row on
the leaf). The datasheet's Layout section lists them with their sizes and rows. The wires
between the leaves are estimates in cells/zeboc_core.spice, each with its reason, since the core
that places the leaves is not drawn. Two additions came with the drawings: the drawn switch
couples its input to its output by 2.17 fF of finger wiring, which three of the kit's smallest
metal finger capacitors from each input to the other side's top plate cancel (Design failures,
note 26); and the core calls each kit MOS subcircuit of the drivers once with an explicit m,
without which ngspice simulated the multiplied extracted driver as one copy (note 23).

## Results

Every figure below comes from one run (RUN): `bash .ci/run` on a clean clone of commit acc03c4
with the specification's shared folder beside it and an empty HOME, timed by `/usr/bin/time -v`.
It exited 0: SIGNOFF PASS for each drawn leaf alone (tg, cdac, drv, cmp: DRC, LVS, extraction
and its row), SIGNOFF OPEN for the whole converter, 79 items passed, 0 failed, 2 open on
signoff/pending, the five planted faults each caught. The clean-clone runs of 7a9ed3c (M2, Run
time below) and 43927d8 (FIN) gave the same 49 figures: the later commits change how the runs are
shared and scheduled, and add the trim search's engine and its bench, whose figures are in the
datasheet (Trim search on chip).

Every transistor row runs on the extractions (capacitance only) of all four drawn leaves, with
the wires between them estimated in cells/zeboc_core.spice and, for power and power-down, the
logic's gate netlist from the flow on the kit's cell SPICE; elsewhere the logic runs in
ngspice's d_cosim. The model rows run on the real-number model with parameters that each run
measured on that core at its corner and draw, and trim words from the trim script run on the
model's ODC record. "Draws" are mismatch draws at tt with signoff's fixed seeds; signoff judges
a row with draws on its draws, and a figure marked * is the corner run's own. The datasheet
(doc/datasheet.md) has the figures before trim, the model's parameters, power and the figure of
merit. Printed by `python3 tools/results.py` from RUN's folders (here shortened):

| row | limit | tt | ss_cold | ss_hot | ff_hot | draws (worst of N) | status |
|---|---|---|---|---|---|---|---|
| sndr (model, after trim) | >= 55 dB | 60.29* | 60.16* | 60.12* | 60.30* | 59.98 of 30 | met |
| inl (transistors, after trim) | <= 3 LSB | 0.714* | 0.571* | 0.571* | 0.714* | 0.714 of 10 | met |
| model_agreement | <= 2 LSB | 1* | 1* | 1* | 1* | 1 of 10 | met |
| cmp_resolve | <= 12 ns | | 4.503 | | | | met |
| cmp_noise | <= 0.5 mV rms | | 0.106 | | | | met |
| dac_settle | <= 20 ns | | 12.75 | 11.15 | | | met |
| wake_time | <= 2 us | | 1.174 | | | | met |
| wake_error | <= 3 LSB | | 0 | | | | met |
| supply_current (logic included) | <= 200 uA | 30.47 | | | | | met |
| pd_current (logic included) | <= 5 uA | | | | 1.308 | | met |
| dnl (stretch) | <= 0.5 LSB | 0.141 | 0.156 | 0.141 | 0.172 | | reported |
| sfdr (stretch) | >= 70 dB | 80.3 | 78.7 | 81.4 | 78.5 | | reported |
| tg_stress (project, R4) | <= 2.0 V | | | | 2.046 | | open: missed |
| logic_cells (project, F11) | <= 350 | 416 | | | | | open: missed |

The project's other rows, all met in RUN: convert 0.714 LSB (untrimmed words, tt), range_ok at
every corner, numerics 0.034 LSB (tt, design review R11), cmp_noise_budget 0.178 mV rms
(ff_hot), cmp_offset 8.24 mV (3 sigma of 30 draws), step_err 0.077 LSB, sampler_sfdr 88.02 dB
(tt, the lowest), hold_drift 0.112 LSB (ss_cold), weights within 0.85 % of nominal (draws) and
0.37 % (corners), werr_0 to werr_11, codes_hit (every code at every corner), sndr_untrimmed
59.98 dB (stretch), sar_logic 0 failures, wake_sequence, trim_tests 0 failures, odc_delta_err 1
LSB (tt, ss_cold), wake_long 0.17 LSB (ff_hot), logic_setup 4.04 ns and logic_hold 0.146 ns with
the 5 % derate, logic_violations 0, logic_converts 0 (both conversions of the gate netlist
correct), logic_valid_count 2. The leaves' own rows: wiring_err 0.029 unit (zeboc_cdac),
cmp_offset_sys 0.012 mV (zeboc_cmp, tt), drv_edge 7.48 ns (zeboc_drv, ss_cold), sampler_sfdr
88.27 dB (zeboc_tg, ss_cold).

The rows of the trim search on chip come from TRIM, the clean-clone run of commit 68b60f9 timed in
Run time below. That run gave every figure above the same values, apart from supply_current,
30.485 uA against 30.470: the trim engine's input cells now load the logic's outputs with VDDT
at 0 V (design review E2). All of these rows are met. In the model, at every corner and the 30
draws, zeboc_trim accepts every part (learn_accepted). Its words 0 to 9 lie within 0.042 unit of
the model's weights (learn_words, 0.1) and word 10 within 0.006 unit (learn_word10, 0.05). SNDR
with its words is 59.98 dB at the worst draw (sndr_learned, 55 dB), the same as with the
script's words. The synthetic part with 2 % weight errors (design review R9) goes from 38.48 dB
before trim to 57.37 dB with the script's words and 57.43 dB with the engine's
(synthetic_sndr_script and synthetic_sndr_engine, 55 dB). The engine bench gives trim_engine
0 failures, trim_engine_words 0.0625 unit and trim_engine_word10 0.0456 unit. The engine's hard
block has trim_setup 2.279 ns, trim_hold 0.240 ns and trim_violations 0 with 5100 kit cells.
The stretch row trim_engine_parts_word10 (0.073 unit against 0.05) is missed (Design failures,
note 34). The datasheet's section 5.7 has the tables.

The two open rows, with their three recorded attempts (Design failures, notes 10 and 20): the
switch's largest device voltage exceeds VDD + 20 mV by about 46 mV for a fraction of a
nanosecond at the fastest corner (2.046 V against the project's 2.0 V on the extracted switch,
2.058 V on its schematic); the logic's final layout has 416 kit cells against the 350 of design
review F11, whose purpose, the power-down current, is met (1.31 uA of 5 at ff_hot).

Plots (doc/plots/, made by `make plots` from RUN's folders, and the layouts by
layout/plot_cdac.py and layout/plot_leaf.py; see doc/plots/README.md): the model's spectrum and
its DNL and INL after trim at the worst corner, the transfer and one conversion on transistors
at tt, the wake sequence at ss_cold, the DAC settling at ss_cold, the sampler's spectrum at tt
and ss_cold, and the four leaves' layouts.

### Schematic and extracted leaves

The table sets the corner figures of every row with schematic leaves (SCH: `signoff sim` of the
same benches at their rows' corners, no draws, on the tree of commit acc03c4 with the three new
leaves' layout keys taken out of signoff/zeboc.toml, the array still extracted) beside RUN's,
printed by `python3 tools/side_by_side.py signoff/zeboc.toml SCH/values.csv RUN/values.csv`.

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

Each cell reads SCH / RUN; the margin is the worst corner value's distance from the limit
(the draws are not compared). Rows not listed gave the same corner figures in both: wake_time,
wake_error, pd_current, range_ok, codes_hit, wake_sequence, odc_delta_err and the logic's rows.
hold_drift fails with schematic leaves, as it should: the core's cancellation capacitors take
out the drawn switch's 2.17 fF of input-to-output coupling, which the schematic switch lacks,
so on the schematic they inject the opposite charge. The rows whose margin moved by more than 10 %
(convert, numerics, sfdr, sampler_sfdr, wake_long) have their causes in Design failures, note 30.

### Run time

The two runs below were timed in one session on clean clones, each with the shared folder
beside it and an empty HOME, by /usr/bin/time on all of `.ci/run`. The machine was otherwise
quiet, apart from helpers' short Verilator and ngspice runs during the first.

| run | commit | exit | CPU-minutes | wall, minutes |
|---|---|---|---|---|
| before this issue's changes (T0) | 3c13720 | 0 | 243.0 (14423 s user, 159 s system) | 40.2 |
| the trim search on chip added (TRIM) | 68b60f9 | 0 | 250.0 (14800 s user, 197 s system) | 40.1 |

TRIM takes 1.03 times T0's CPU time, within design review E3's 1.10 times and 45 minutes on 8
cores. Its new costs are the trim engine's flow, 23.7 CPU-minutes in that run
(build/trim_flow/time.log), and the model's learns and synthetic part, about 3. The logic's flow
now runs with jemalloc as its allocator, which gives the same netlist and report byte for byte
and cut it from 9.5 to 7.3 CPU-minutes. The converter's sign-off took 212.9 CPU-minutes against
T0's 227.2 (tools/timed.py). The same machine gives one tree CPU times up to 20 to 30 % apart on
different runs, so the ratio of one pair of runs is only a coarse figure. On a 2-core machine
TRIM's CPU time would need about 125 minutes against CI's 120, an estimate from the CPU time,
not a run. Design failures, notes 29 and 36 have the causes and each cut.

## Pins

The table lists the macro's pins; the datasheet's section 2 gives each one's levels and timing.

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFP, VREFN | reference | 1.00 V and 0 V |
| VINP, VINN | analog in | +-0.8 V differential, common mode 0.9 V |
| CLK | in | 16 MHz, 16 cycles a conversion |
| PD | in | power-down and reset; hold it high through power-up |
| TRIM | in, static | 1: ODC trim mode |
| W[167:0] | in, static | twelve Q10.4 trim words |
| DOUT[9:0], D[11:0], VALID, POL | out | corrected code, raw decisions, new-code strobe, trim-mode polarity |
| VDDT | supply | the trim search on chip alone: 1.62 to 1.98 V while it learns, else 0 V |
| LEARN | in, static | 1 with TRIM = 1: the trim search on chip learns the words |
| WL[167:0] | out | learned words in W's format, the nominal words when TFAIL = 1 |
| TDONE, TFAIL | out | the learn has ended; the part is refused by the trim script's rules |

Raise VDDT only while PD is high, since PD resets the trim search on chip. While VDDT is off,
WL, TDONE and TFAIL are undriven.

## Set-up and use

Needs, on the machine: `signoff` (the project's sign-off command, on PATH), ngspice 45 with
XSPICE d_cosim and Icarus Verilog (iverilog, vvp, and ngspice's ivlng), Verilator (the model's
build) with a C++ compiler, xschem, Magic, Netgen and KLayout (for the leaves' layouts and their
checks), Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` (the logic's gate
netlist), tclsh, Python 3 with NumPy, GNU make, /usr/bin/time, and the SKY130 kit (sky130A) under
`PDK_ROOT`. `.ci/run` installs make, Python, NumPy, Tcl, g++ and time from Debian where they are
missing and stops if another tool is absent.

After a fresh clone, two commands do everything:

```
make ramp    # the main job: draws the leaves, builds the model, then at typical measures the
             # model's parameters on the transistor core, trims on the model with the trim
             # script, and converts the 8-level ramp and +-0.8 V on transistors (leaves
             # extracted) with those words (about 6 minutes on this machine); prints each
             # level's code, the model's, and the figures
make test    # what CI runs: netlists, the four layouts and the model rebuilt, then
             # `signoff run signoff/zeboc.toml` (every bench at its corners on the extracted
             # leaves, mismatch draws, planted faults) with the logic's and the trim
             # engine's flows (make flow, make trim-flow: ORFS) and each drawn leaf's own
             # sign-off (signoff/tg.toml, cdac.toml, drv.toml,
             # cmp.toml: DRC, LVS, extraction, its row) running beside it; the run's wall and
             # CPU time, each bench's wall time, the open list (about 40 minutes on 8 cores)
```

`make test` ends with signoff's verdicts, one a configuration. **Only SIGNOFF PASS is signed
off.** Today each drawn leaf alone ends SIGNOFF PASS and the whole converter SIGNOFF OPEN:
everything that fails is on signoff/pending, with its reason.

Other targets: `make netlists` (regenerate the committed netlists after editing a schematic),
`make layout` (the four leaves' GDS in build/layout, a few seconds), `make model` (the model's
Verilator build in build/model, about 20 s, which the benches share), `make sar_tb` (logic bench), `make synth`
(Yosys cell count and a leakage estimate), `make flow` (ORFS on the logic: build/flow/report.txt
and the gate netlist on the kit's cell SPICE, build/flow/zeboc_sar.spice; about 6 minutes),
`make gates` (copies that netlist to the committed flow/zeboc_sar.spice after an edit of rtl/ or
flow/; the flow bench fails while the two differ), `make trim-flow` and `make trim-gates` (the
same for the trim engine's hard block: build/trim_flow, flow/zeboc_trim.spice and its input
cells flow/zeboc_trim_inputs.spice; the trim_flow bench fails while they differ),
`make plots`. One bench at one corner:
`signoff sim signoff/zeboc.toml BENCH --corner tt --samples 0 -j 1` (rows with mismatch draws
otherwise bring their draws along). The results table above is printed by `python3
tools/results.py` from a run's folders. The trim script alone: `tclsh trim/odc_trim.tcl RECORD
WORDS` (trim/README.md).

## Files

| folder | what |
|---|---|
| cells/ | xschem leaves (zeboc_tg, zeboc_cdac, zeboc_drv, zeboc_cmp) with their generated netlists, the hand-written core zeboc_core.spice, cells/netlist.sh |
| layout/ | one Magic Tcl script a drawn leaf (zeboc_tg.tcl, zeboc_cdac.tcl, zeboc_drv.tcl, zeboc_cmp.tcl; `make layout` draws them into build/layout), plot_cdac.py and plot_leaf.py (the layout plots) |
| rtl/ | zeboc_sar.sv (normal and trim mode), zeboc_ckgate.sv; zeboc_trim.sv (the trim search on chip, a hard block of its own on VDDT) |
| flow/ | the logic's flow: ORFS configuration (config.mk, corners.mk), constraints (constraint.sdc), clock-gate binding and clock-tree settings, the report script, v2spice.py (gate netlist to the kit's cell SPICE), flow.mk (`make flow`), zeboc_sar.spice (the gate netlist, generated by v2spice.py and committed by `make gates`); the trim engine's flow: trim/ (its configuration and constraints), trim.mk (`make trim-flow`), zeboc_trim.spice (its gate netlist, committed by `make trim-gates`), trim_ports.py and zeboc_trim_inputs.spice (the engine's input cells, which the power and pd benches load with VDDT at 0 V) |
| model/ | the real-number model: zeboc_core_rnm.sv (the core as its equations), zeboc_model_tb.sv (its top with the product logic and the trim engine), README.md |
| tb/ | the logic bench, the synthesis check, the engine bench of zeboc_trim (zeboc_trim_tb.sv, run_trim_tb.py; `make trim_tb`) and word10_scan.py (word 10's error against gears, noise and input; not in CI) |
| benches/ | ngspice decks and command benches, with the d_cosim top (zeboc_cosim.sv, zeboc_adc.spice), the model's parameter decks (core_params.py, which runs the weights' measuring code weights_meas.py) and the model's runner and analysis (zeboc_model.py) |
| trim/ | odc_trim.tcl (production trim by ODC least squares), its description and record format (README.md), tests/ (record generator, 22 cases, and scan_length.py, which measures the record length a healthy part needs) |
| signoff/ | zeboc.toml (whole converter), one configuration a drawn leaf (tg.toml, cdac.toml, drv.toml, cmp.toml: DRC, LVS, extraction and the leaf's own row), the locked zeboc.limits.toml, pending |
| tests/faults/ | planted bugs for signoff's faults check |
| tests/cases/ | the model bench's synthetic part (synthetic_part.txt) and its generator |
| doc/ | datasheet.md, review.md (design-review findings and their tests), design_review.rst (second review's cases), failures.md, plots/ |
| tools/ | timed.py (run wall and CPU time, bench wall times), results.py (results table), side_by_side.py (two runs' corner figures a row, with the change of margin), plots.py |

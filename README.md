# ZEBOC

ZEBOC is a 10-bit, 1 MS/s, differential sub-binary SAR ADC hard macro on SKY130 (1.8 V), for the
I/Q baseband of a duty-cycled low-power radio receiver. Each conversion makes twelve decisions
on unit weights 480, 256, 136, 72, 40, 22, 12, 6, 4, 2, 1, 1 and corrects them with twelve
static trim words, set once at production test by offset double conversion (ODC) with the trim
script in trim/. The analog core is transistor-level SPICE on the kit's devices, with its leaf
cells in xschem; the capacitor array is drawn (Magic Tcl) and simulated from its extraction; the
conversion logic is synthesisable SystemVerilog.

**Status: the whole converter, trimmed at every corner and mismatch draw; sign-off OPEN on two
rows.** The logic has the ODC trim mode and goes through the OpenROAD flow scripts to a gate
netlist on sky130_fd_sc_hd, which the power and power-down benches simulate on the kit's cell
SPICE with the transistor core; the real-number model (model/) runs the product logic on
parameters measured on the transistor core at each corner and mismatch draw; the trim script
turns the model's ODC record into the trim words that the transistor ramp then uses. The
datasheet is doc/datasheet.md. Open (signoff/pending, each with its reason and its three
recorded attempts): the device-stress row of the sampling switch (2.059 V against 2.0 V at
ff_hot) and the logic's cell count (408 kit cells against design review F11's 350). Sign-off
ends SIGNOFF OPEN.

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

## Results

Every figure below comes from one run (RUN): `bash .ci/run` on a clean clone of commit cac1287
with the specification's shared folder beside it, empty HOME. It exited 0: SIGNOFF PASS for the
array (DRC, LVS, extraction, its wiring row), SIGNOFF OPEN for the whole converter, 60 items
passed, 0 failed, 2 open on signoff/pending. Time: 37.8 minutes wall for all of `.ci/run`; the
whole converter's sign-off run took 32.8 minutes wall and 206.5 CPU-minutes on 8 cores (tools/
timed.py), the logic's flow 4.4 minutes wall and 9.5 CPU-minutes (build/flow/time.log), the
array's checks about 25 s; beside it the machine ran only two runs of the model's own self-test
(about a minute each). The commits after cac1287 change only README, the datasheet, the plots
and their printers (tools/results.py, layout/plot_cdac.py), model/README.md, the review table and
the pending list's wording, nothing that a bench, the flow or signoff's checks read. The same
check on a clean clone of commit 067c49d (empty HOME, an otherwise idle machine) exited 0 with
the same verdicts and counts and the same value in every row (values.csv equal line for line):
33.3 minutes wall and 180.9 CPU-minutes for all of `.ci/run` (/usr/bin/time), of which the whole
converter's sign-off run 28.8 minutes wall and 172.1 CPU-minutes on 8 cores.

The transistor rows run on the schematics of zeboc_tg, zeboc_drv and zeboc_cmp, the extraction
(capacitance only) of the drawn array, and, for power and power-down, the logic's gate netlist
from the flow on the kit's cell SPICE; elsewhere the logic runs in ngspice's d_cosim. The model
rows run on the real-number model with parameters that each run measured on that core at its
corner and draw, and trim words from the trim script run on the model's ODC record. "Draws" are
mismatch draws at tt with signoff's fixed seeds; signoff judges a row with draws on its draws,
and a figure marked * is the corner run's own. The datasheet (doc/datasheet.md) has the figures
before trim, the model's parameters, power and the figure of merit. Printed by
`python3 tools/results.py` from RUN's folders (here shortened):

| row | limit | tt | ss_cold | ss_hot | ff_hot | draws (worst of N) | status |
|---|---|---|---|---|---|---|---|
| sndr (model, after trim) | >= 55 dB | 60.25* | 60.29* | 59.95* | 60.14* | 59.79 of 30 | met |
| inl (transistors, after trim) | <= 3 LSB | 1* | 0.429* | 0.429* | 0.857* | 0.857 of 10 | met |
| model_agreement | <= 2 LSB | 1* | 1* | 1* | 1* | 1 of 10 | met |
| cmp_resolve | <= 12 ns | | 4.195 | | | | met |
| cmp_noise | <= 0.5 mV rms | | 0.109 | | | | met |
| dac_settle (extracted) | <= 20 ns | | 12.96 | 11.36 | | | met |
| wake_time | <= 2 us | | 1.174 | | | | met |
| wake_error | <= 3 LSB | | 0.5 | | | | met |
| supply_current (logic included) | <= 200 uA | 27.42 | | | | | met |
| pd_current (logic included) | <= 5 uA | | | | 1.306 | | met |
| dnl (stretch) | <= 0.5 LSB | 0.156 | 0.125 | 0.125 | 0.141 | 0.328 of 30 | reported |
| sfdr (stretch) | >= 70 dB | 81.1 | 78.0 | 81.1 | 81.5 | 72.7 of 30 | reported |
| tg_stress (project, R4) | <= 2.0 V | | | | 2.059 | | open: missed |
| logic_cells (project, F11) | <= 350 | 408 | | | | | open: missed |

The project's other rows, all met in RUN: convert 1 LSB (untrimmed words, tt), range_ok at every
corner, cmp_noise_budget 0.183 mV rms (ff_hot), cmp_offset 7.94 mV (3 sigma of 30 draws),
step_err 0.088 LSB, sampler_sfdr 85.55 dB (ff_hot), hold_drift 0.0006 LSB, weights within 0.94 %
of nominal (draws) and 0.24 % (corners), werr_0 to werr_11, codes_hit (every code at every
corner), sndr_untrimmed 59.79 dB (stretch), sar_logic 0 failures, wake_sequence, trim_tests 0
failures, odc_delta_err 1 LSB (tt, ss_cold), wake_long 0.5 LSB (ss_cold), logic_setup 4.75 ns,
logic_hold 0.061 ns, logic_violations 0, logic_converts 0 (both conversions of the gate netlist
correct), logic_valid_count 2; the array's wiring_err 0.029 unit. The planted faults (5) are each
caught.

The two open rows, with their three recorded attempts (Design failures, notes 10 and 20): the
switch's largest device voltage exceeds VDD + 20 mV by about 60 mV for a fraction of a
nanosecond at the fastest corner (2.059 V against the project's 2.0 V); the logic's final layout
has 408 kit cells against the 350 of design review F11, whose purpose, the power-down current,
is met (1.31 uA of 5 at ff_hot).

The array: 2320 units of 1 um cap_mim_m3_1 in 58 columns by 40 rows (P rows 0-9 and 30-39, N rows
10-29), each group's units in pairs mirrored through the centre, one P-side unit of half A on
VSS, a ring of dummy units, a met2 VSS sheet between the bottom-plate tracks and the top plates;
175.6 x 148.7 um. `make layout` takes 3 s and signoff's extraction 4 s.

Plots (doc/plots/, made by `make plots` from RUN's folders, and the layout by
layout/plot_cdac.py; see doc/plots/README.md): the model's spectrum and its DNL and INL after
trim at the worst corner, the transfer and one conversion on transistors at tt, the wake
sequence at ss_cold, the DAC settling at ss_cold on the extracted array, the sampler's spectrum
at tt and ss_cold, and the array's layout.

## Set-up and use

Needs, on the machine: `signoff` (the project's sign-off command, on PATH), ngspice 45 with
XSPICE d_cosim and Icarus Verilog (iverilog, vvp, and ngspice's ivlng), Verilator (the model's
build) with a C++ compiler, xschem, Magic, Netgen and KLayout (for the array's layout and its
checks), Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` (the logic's gate
netlist), tclsh, Python 3 with NumPy, GNU make, /usr/bin/time, and the SKY130 kit (sky130A) under
`PDK_ROOT`. `.ci/run` installs make, Python, NumPy, Tcl, g++ and time from Debian where they are
missing and stops if another tool is absent.

After a fresh clone, two commands do everything:

```
make ramp    # the main job: draws the array, builds the model, then at typical measures the
             # model's parameters on the transistor core, trims on the model with the trim
             # script, and converts the 8-level ramp and +-0.8 V on transistors (array
             # extracted) with those words (about 6 minutes on this machine); prints each
             # level's code, the model's, and the figures
make test    # what CI runs: netlists, layout, model and the logic's gate netlist (make flow,
             # ORFS) rebuilt, `signoff run signoff/cdac.toml` (the array: DRC, LVS,
             # extraction, its wiring row), `signoff run signoff/zeboc.toml` (every bench at its
             # corners, mismatch draws, planted faults), the run's wall and CPU time and each
             # bench's wall time, the open list (33 to 38 minutes on 8 cores)
```

`make test` ends with signoff's verdicts. **Only SIGNOFF PASS is signed off.** Today the array
alone ends SIGNOFF PASS and the whole converter SIGNOFF OPEN: everything that fails is on
signoff/pending, with its reason.

Other targets: `make netlists` (regenerate the committed netlists after editing a schematic),
`make layout` (the array's GDS in build/layout, 3 s), `make model` (the model's Verilator build in
build/model, about 20 s, which the benches share), `make sar_tb` (logic bench), `make synth`
(Yosys cell count and a leakage estimate), `make flow` (ORFS on the logic: build/flow/report.txt
and the gate netlist on the kit's cell SPICE, build/flow/zeboc_sar.spice; about 4.5 minutes),
`make plots`. One bench at one corner:
`signoff sim signoff/zeboc.toml BENCH --corner tt --samples 0 -j 1` (rows with mismatch draws
otherwise bring their draws along). The results table above is printed by `python3
tools/results.py` from a run's folders. The trim script alone: `tclsh trim/odc_trim.tcl RECORD
WORDS` (trim/README.md).

## Files

| folder | what |
|---|---|
| cells/ | xschem leaves (zeboc_tg, zeboc_cdac, zeboc_drv, zeboc_cmp) with their generated netlists, the hand-written core zeboc_core.spice, cells/netlist.sh |
| layout/ | zeboc_cdac.tcl (Magic Tcl: the array, drawn by `make layout`), plot_cdac.py |
| rtl/ | zeboc_sar.sv (normal and trim mode), zeboc_ckgate.sv |
| flow/ | the logic's flow: ORFS configuration (config.mk, corners.mk), constraints (constraint.sdc), clock-gate binding and clock-tree settings, the report script, v2spice.py (gate netlist to the kit's cell SPICE), flow.mk (`make flow`) |
| model/ | the real-number model: zeboc_core_rnm.sv (the core as its equations), zeboc_model_tb.sv (its top with the product logic), README.md |
| tb/ | the logic bench and the synthesis check |
| benches/ | ngspice decks and command benches, with the d_cosim top (zeboc_cosim.sv, zeboc_adc.spice), the model's parameter decks (core_params.py, which runs the weights' measuring code weights_meas.py) and the model's runner and analysis (zeboc_model.py) |
| trim/ | odc_trim.tcl (production trim by ODC least squares), its description and record format (README.md), tests/ (record generator and 19 cases) |
| signoff/ | zeboc.toml (whole converter), cdac.toml (the array alone), the locked zeboc.limits.toml, pending |
| tests/faults/ | planted bugs for signoff's faults check |
| doc/ | datasheet.md, review.md (design-review findings and their tests), design_review.rst (second review's cases), failures.md, plots/ |
| tools/ | timed.py (run wall and CPU time, bench wall times), results.py (results table), plots.py |

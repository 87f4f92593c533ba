# ZEBOC

ZEBOC is a 10-bit, 1 MS/s, differential sub-binary SAR ADC hard macro on SKY130 (1.8 V), for the
I/Q baseband of a duty-cycled low-power radio receiver. Each conversion makes twelve decisions
on unit weights 480, 256, 136, 72, 40, 22, 12, 6, 4, 2, 1, 1 and corrects them with twelve
static trim words; the words are meant to be set once at production test by offset double
conversion (ODC). The analog core is transistor-level SPICE on the kit's devices, with its leaf
cells in xschem; the conversion logic is synthesisable SystemVerilog.

**Status: first cut of the whole circuit.** The converter converts on transistors at every
corner with nominal words. The ODC trim mode, the real-number model, the trim script, the array
layout and the logic's gate netlist are not built yet: signoff/pending lists them, with every
open row. Sign-off ends SIGNOFF OPEN.

## Block diagram

```
            50 ohm                       zeboc_core (cells/zeboc_core.spice)
 VINP ──/\/\──┬── zeboc_tg ──┬─ TOPP ──────────┬────────────────────┐
              │   (switched  │                 │                    │
 VINN ──/\/\──┼── wells) ────┼─ TOPN ──────┐   │            zeboc_cmp (StrongARM
              │              │             │   │             + SR latch) ──► CMPP/CMPN
              │      zeboc_cdac: 2 x (1032 + 64 + 64) units of 1 um cap_mim_m3_1
              │      groups 480 256 136 72 40 22 12 6 4 2 1 1, offset halves A, B
              │              │ BP[11:0] BPA BPB   │ BN[11:0] BNA BNB
              │      28 x zeboc_drv (VDD pre-driver, VREFP/VREFN output, lvt pull-up)
              │              ▲ X[11:0] (P side through inverters), XA, XB
   TRK ───────┘              │
          zeboc_sar (rtl/): sequencer, SAR register, serial correction S = sum d_k W_k,
          reset synchroniser and clock gate ◄── CLK, PD, TRIM, W[167:0]
          ──► DOUT[9:0], D[11:0], VALID, POL
```

Top-plate sampling (TRK high for 3.5 of 16 clock cycles), complementary two-level switching
(x_k = 1 puts the P-side bottom plate on VREFN and the N-side one on VREFP), one decision a
16 MHz cycle: the DAC takes its trial at the rising edge, the comparator evaluates in the low
half, the next edge registers the decision. DOUT = clamp(((S + 8) >> 4) - 4, 0, 1023), code 512
at 0 V. One code is 2u = 2 Vref Cu / Ct, about 1.68 mV (not FS/1024), and the range is +-516
codes, about +-0.86 V.

## Results

Schematic netlists (no layout extracted yet), nominal trim words. Every figure below comes from
one run: `bash .ci/run` (that is `make test`, which runs `signoff run signoff/zeboc.toml`) on a
fresh clone of commit fb599f4; earlier runs of the same circuits (`make test` at 876aae1,
`bash .ci/run` at c47a27b) gave the same figures. Each figure names its bench and corner.
"Open" rows are in signoff/pending with their reasons. The run took 13.1 minutes on 8 cores and
ended SIGNOFF OPEN (21 items passed, 6 open, none failed off the list).

| row | figure | limit | result | corner |
|---|---|---|---|---|
| cmp_resolve | cmp.t_resolve_ns | <= 12 ns | 4.20 ns, met | ss_cold |
| cmp_noise | cmp_noise.noise_mv | <= 0.5 mV rms | 0.109 mV, met | ss_cold |
| cmp_noise_budget (project, F10) | cmp_noise.noise_mv | <= 0.3 mV rms | 0.148 / 0.170 / 0.183 mV, met | tt / ss_hot / ff_hot |
| cmp_offset (project, F5 range) | cmp.offset_mv, 3 sigma of 20 draws | <= 12 mV | 8.78 mV, met | tt |
| dac_settle | dac_settle.t_settle_ns | <= 20 ns | 6.03 / 5.03 ns, met (schematic array, 40 fF wiring estimate) | ss_cold / ss_hot |
| wake_time | wake.t_first_code_us | <= 2 us | 1.174 us, met | ss_cold |
| wake_error | wake.first_code_err_lsb | <= 3 LSB | 0 LSB, met | ss_cold |
| convert (project) | adc_ramp.inl_untrimmed_lsb | <= 3 LSB | 0.000 LSB, met (10 mismatch draws: 0 to 0.857; 0.429 at the other corners) | tt |
| range_ok (project, F5) | adc_ramp.range_ok | = 1 | 1 at every corner, met | all |
| step_err (project, F6) | track.step_err_lsb | <= 0.25 LSB | 0.0009 / 0.0002 / 0.0008, met | tt / ss_cold / ss_hot |
| sampler_sfdr (project, F6) | track.sampler_sfdr_db | >= 72 dB | 77.44 / **49.33** / **64.01** dB, open | tt / ss_cold / ss_hot |
| hold_drift (project, review case 1) | track.hold_drift_lsb | <= 0.25 LSB | 0.0088 LSB worst, met | all (worst ss_cold) |
| sar_logic (project, F3 F4 F7) | sar_tb.failures | 0 | 0, met | (logic) |
| inl | adc_ramp.inl_lsb | <= 3 LSB | open: needs trim words from the model | all |
| model_agreement | adc_ramp.model_err_lsb | <= 2 LSB | open: no model yet | all |
| sndr | model.sndr_db | >= 55 dB | open: no model yet | all |
| supply_current | power.idd_ua | <= 200 uA | open: needs the logic on kit cells; analog part 5.15 uA VDD, 2.94 uA VREFP | tt |
| pd_current | pd.ipd_ua | <= 5 uA | open: needs the logic on kit cells; analog part 0.43 uA | ff_hot |
| dnl, sfdr (stretch) | model.* | | not built | |

Reported before trim: the comparator offset, 3 sigma 8.78 mV about the mean over 20 mismatch
draws at tt (row cmp_offset, recorded by the goal spec.cmp_offset). Each weight's error and the untrimmed SNDR wait for the model and the array layout.

Plots (doc/plots/, made by `make plots` from the run's folders; see doc/plots/README.md):
one conversion at tt, the ramp at tt, the DAC settling at ss_cold and the sampler's spectrum at
tt and ss_cold.

## Set-up and use

Needs, on the machine: `signoff` (the project's sign-off command, on PATH), ngspice 45 with
XSPICE d_cosim and Icarus Verilog (iverilog, vvp, and ngspice's ivlng), xschem, Yosys, Python 3
with NumPy, GNU make, and the SKY130 kit (sky130A) under `PDK_ROOT`. `.ci/run` installs make,
Python and NumPy from Debian where they are missing and stops if another tool is absent.

After a fresh clone, two commands do everything:

```
make ramp    # the main job: the whole converter on transistors converts the 8-level ramp and
             # +-0.8 V at typical (3 minutes on this machine) and prints each level's code
make test    # what CI runs: netlists rebuilt, `signoff run signoff/zeboc.toml` (every bench at
             # its corners, mismatch draws, planted faults), each bench's wall time, the open list
```

`make test` ends with signoff's verdict. **Only SIGNOFF PASS is signed off.** Today the last
line is SIGNOFF OPEN: everything that fails is on signoff/pending, with its reason.

Other targets: `make netlists` (regenerate the committed netlists after editing a schematic),
`make sar_tb` (logic bench), `make synth` (Yosys cell count and a leakage estimate),
`make plots`. One bench at one corner: `signoff sim signoff/zeboc.toml BENCH --corner tt`.

## Files

| folder | what |
|---|---|
| cells/ | xschem leaves (zeboc_tg, zeboc_cdac, zeboc_drv, zeboc_cmp) with their generated netlists, the hand-written core zeboc_core.spice, cells/netlist.sh |
| rtl/ | zeboc_sar.sv, zeboc_ckgate.sv |
| tb/ | the logic bench and the synthesis check |
| benches/ | ngspice decks and command benches, with the d_cosim top (zeboc_cosim.sv, zeboc_adc.spice) |
| signoff/ | zeboc.toml, the locked zeboc.limits.toml, pending |
| tests/faults/ | planted bugs for signoff's faults check |
| trim/ | the trim script's description (not built yet) |
| doc/ | review.md (design-review findings and their tests), design_review.rst (second review's cases), failures.md, plots/ |
| tools/ | timed.py (bench wall times), plots.py |

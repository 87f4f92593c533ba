# Review table

Each finding of the design review of the plan (F1 to F12, "ZEBOC design review of the plan"), each
case of the second review of the plan ("Cases from a second review of the plan", cases 1 and 2;
"Second review of the plan: cases that held") and each finding of the review of the first cut
(R3 to R6, "Review of the first cut") and of the review of the finished brief (R7 to R11, E1 to
E3) is listed with the test or run that shows it and its status. "Built" means that the test or
run exists and runs in `make test`; a figure it gives is in the README's table or the datasheet,
with its run. "Partly" and "pending" mean that a part of the test is not built or not met; that
part is on signoff/pending with its reason.

| id | finding (short) | test or run that shows it | status |
|---|---|---|---|
| F1 | model gain leaves out switch and comparator load and injection | row model_agreement (adc_ramp.model_err_lsb, every corner and 10 draws: model and transistors, same trim words, model noise off); the model bench and adc_ramp measure Ct/Cu, the hold step's gain and offset and the comparator offset on zeboc_core itself (benches/core_params.py) and print them | built: run in `make test`; model_err at most 1 LSB at every corner and draw (README's table, with its run); the trim script gives words at every corner and draw since the offset injection is 127.5 units (Design failures, note 19) |
| F2 | model parameters from other decks than the transistor run | every parameter deck and the transistor run instantiate the same zeboc_core netlist in the same order under the same seed; adc_ramp and odc_levels print the comparator input device's delvto from both and fail if they differ; the parameter decks check it among themselves | built |
| F3 | first trial not defined against the sampled state | sar_tb (DAC word sequence over every decision path, targets at all thresholds of decisions 1 to 5); adc_ramp levels | built: sar_tb and adc_ramp run in `make test` |
| F4 | output formula ignored Q10.4; all-ones words could wrap | sar_tb: DOUT against a reference sum with nominal, +-10 %, random, all-zero and all-ones words | built |
| F5 | one code is 2u, not FS/1024; range moves with cap corners | row range_ok (adc_ramp converts +-0.8 V unsaturated at every corner; at the draws Ct/Cu moves by 0.01 %, so they convert the ramp only); adc_ramp prints lsb_mv; row codes_hit (the model's code-density ramp, 5 % beyond the converter's own range, hits every code 1 to 1022 after trim) | built and met at every corner (README's table, with its run) |
| F6 | transmission-gate dead band and Ron variation at ss_cold | track bench: rows step_err (0.25 LSB) and sampler_sfdr (72 dB) at all four corners | built; met since the bootstrapped gate (R3) |
| F7 | power-down not a defined reset; runt clock | wake bench (PD mid-conversion, PD in the VALID cycle, input changed in PD, releases at odd phases); sar_tb from random initial states; planted fault pd_keeps_done (power-down no longer clears the whole-conversion flag), caught by sar_logic (513 failures in sar_tb), and by wake_error in every CI run that aimed it there, the last on commit 2126be6 | built |
| F8 | plain pfet pull-up near threshold at ss_cold | dac_settle at ss_cold and ss_hot, every group, both directions, on the extracted array | built |
| F9 | trim script refused too little | trim tests (bench trim_tests, row trim_tests, 22 cases: synthetic weights, flipped sign, truncated record, no and half injection, and more); a planted fault drops the truncation check; sar_tb checks the trim mode (both conversions' DAC word sequences, XA and XB in every cycle, POL, power-down in either half) and a planted fault flips the ODC polarity (odc_polarity_flipped, caught by sar_logic); bench odc_levels converts four ramp levels in trim mode on transistors at tt and ss_cold against the model's D+ - D- (row odc_delta_err, 2 LSB); the offset halves inject 127.5 units (P's half A has 63 units), so the trim script determines the weight-1 word (Design failures, note 19) | built |
| F10 | SNDR budget open at hot corners | row cmp_noise_budget (0.3 mV at tt, ss_hot, ff_hot); row wiring_err of signoff/cdac.toml (0.05 unit); the model bench prints the comparator and sampling noise it uses at each corner and draw (cmp_noise_mv, samp_noise_mv, from .noise on zeboc_core) | built |
| F11 | logic size cap left no power-down margin | row pd_current: the pd bench runs the logic's gate netlist from the flow (ORFS, flow/) on the kit's cell SPICE with zeboc_core, clock running; the flow bench prints the cell count (row logic_cells, 350), slack and violations (rows logic_setup, logic_hold, logic_violations); the power bench shows the gates converting (rows logic_converts, logic_converts_warmup, logic_valid_count) | built; pd_current met (figure in the README with its run); logic_cells missed, 408 against 350 after three attempts (Design failures, note 20; signoff/pending) |
| F12 | CI run time near its limit | .ci/run prints the whole run's wall and CPU time and each bench's wall time (tools/timed.py); each bench states its simulated length in its header; adc_ramp and wake run at a 0.5 ns maximum step, wake_long's step follows the truncation error (before and after in their headers); power has one warm-up and one measured conversion (minutes = 45) | built; the whole run's time is in the README with its run (Design failures, note 22) |
| R1 | input movement during hold couples into the top plates (second review, case 1) | switched wells in zeboc_tg (on the input in track, on the rails in hold); the cross-coupled always-off copies were built, measured and removed ("Design failures", note 6); row hold_drift (track bench, 490 kHz input moving through the hold, 0.25 LSB at every corner); the drawn switch couples IN to OUT by 2.17 fF of finger wiring, which three cross-coupled metal finger capacitors in zeboc_core cancel ("Design failures", note 26) | built; met on the extracted switch (README's table, with its run) |
| R2 | trim refusal rules reject healthy parts (second review, case 2) | the trim script fixes the last word and exempts it, residual limit 0.8 LSB; trim test "delta = 128.5 with 0.19 LSB noise" gets twelve words | built |
| R3 | plain gate cannot sample 490 kHz at ss_cold; the SNDR row would not see it | bootstrapped NMOS gate in zeboc_tg; rows sampler_sfdr (72 dB), step_err, hold_drift at all four corners; the model bench measures the sampler's HD2 and HD3 at 489.99 kHz on zeboc_core (8 held samples at the 8 phases of the sine) and prints them with the polynomial it applies to the sine (sampler_hd2_dbc, sampler_hd3_dbc, sampler_h2_per_v, sampler_h3_per_v2) | built and met |
| R4 | a device on the boosted node can see more than VDD | track bench prints tg_stress_v, the largest voltage across two terminals of any MOS device of zeboc_tg over its run; project row tg_stress, 2.0 V at ff_hot | built; open at 2.046 V on the extracted switch (2.058 V on its schematic) after three recorded attempts ("Design failures", note 10; signoff/pending) |
| R5 | power-down held TRK high: a bootstrapped gate droops, a weak first sample | zeboc_sar holds TRK low in power-down and release starts the track phase; sar_tb checks TRK = 0 in power-down and until the synchroniser's release (planted fault trk_on_in_pd); bench wake_long (100 us power-down, clock held, row wake_long 3 LSB at ss_cold and ff_hot) | built |
| R6 | review table and case notes describe switch copies that were removed | this table's R1 line and "Second review of the plan: cases that held", case 1, now say what was built and measured | fixed; to be read once more at the next review |
| R7 | the lock lacked the rows of the main function at typical, the logic's bench and its slack | signoff/zeboc.limits.toml is the specification's locked file, which now holds convert, sar_logic, logic_setup, logic_hold and logic_violations; the project's own definitions of them are gone; signoff's lock check compares the copy on every CI run | built: lock check passed in the clean-clone run of acc03c4 (the README's results) |
| R8 | the logic's timing had no 5 % derate and a thin hold slack | set_timing_derate -early 0.95 and -late 1.05 in flow/constraint.sdc (written into the flow's final SDC, which the report reads), HOLD_SLACK_MARGIN 0.15 ns in flow/config.mk; rows logic_setup, logic_hold, logic_violations (now locked) on the flow bench | built: setup 4.04 ns, hold 0.146 ns, no violations, 416 cells in the clean-clone run of acc03c4 |
| R11 | device bypass moved a moving input's conversion | bypass dropped from the whole-converter decks (zeboc_run.deck_head, power, pd) and the harmonics deck; bench numerics: 16 open-loop conversions of a 437.5 kHz -1 dBFS sine on zeboc_core at the benches' settings against reltol 1e-5 without bypass, the largest difference of the top-plate difference at the sample and before each decision, project row numerics at 0.1 LSB (tt); with bypass the same bench reads 0.108 to 0.125 LSB (Design failures, note 27) | built: row met, 0.034 LSB in the clean-clone run of acc03c4 |
| E3 | CI time over its budget, and .ci/run counted two verdicts | .ci/run expects one SIGNOFF verdict a configuration (every signoff/*.toml but the lock); CPU time measured side by side with the code before the change, in one session, on clean clones with an empty HOME (/usr/bin/time on all of .ci/run) | met: 250.0 CPU-minutes and 40.1 minutes wall for 68b60f9 (TRIM) against 243.0 and 40.2 for 3c13720 (T0) in one session, 1.03 times (README, Run time); before that, 186.9 for 7a9ed3c against 234.5 for e0a9b81 (0.80 times); one verdict a configuration in both |
| R10 | a record too short for the weight-1 word was refused as if the part were bad | trim_tests: short_record (a healthy record of 1000 held samples) refused as "record too short: 1000 used pairs, at least 2000 needed"; unwritable_words and words_is_directory give exit status 4 with their own message (trim/README.md, exit status and refusal rules); trim/tests/scan_length.py measures the length a healthy record needs | built: trim_tests in `make test`, failures 0 in the clean-clone run of 43927d8 |
| E1 | word 10 carries all the learned words' noise, and a coarse gear refuses healthy parts | engine bench trim_tb (rtl/zeboc_trim.sv in Verilator on generated records and on the model's ODC records, against the script, the true weights and a bit-exact reference of its arithmetic): rows trim_engine (failures 0), trim_engine_words (0.1 unit), trim_engine_word10 (0.05 unit); stretch rows trim_engine_refused (of forty parts at 0.3 LSB of noise) and trim_engine_parts_word10; planted fault trim_engine_sign_flipped; the model bench's learn at every corner and draw, rows learn_accepted, learn_words (0.1 unit) and learn_word10 (0.05 unit); tb/word10_scan.py (word 10 against gears, noise and input) | partly met: 0 of 40 parts refused; the model's learns hold words 0 to 9 within 0.042 unit and word 10 within 0.006 at every corner and draw (`signoff sim signoff/zeboc.toml model -j 3` on the tree of ce18f9a, and TRIM, the clean-clone run of 68b60f9); word 10 on the forty generated parts is 0.073 unit against 0.05 after three recorded attempts (signoff/pending, E1; Design failures, note 34) |
| R9 | the trim corrects nothing that this kit's mismatch makes, so no row shows what it is for | the model bench's synthetic part (the model at tt with fixed weight errors of 1.5 to 2.5 %, tests/cases/synthetic_part.txt, seed 29): SNDR and DNL before trim, with the trim script's words and with the engine's; rows synthetic_sndr_script and synthetic_sndr_engine (55 dB) | built and met: 38.48 dB before trim, 57.37 dB with the script's words and 57.43 dB with the engine's (`signoff sim signoff/zeboc.toml model -j 3` on the tree of ce18f9a; datasheet section 5.7) |
| E2 | the engine's flops would eat the power-down budget | zeboc_trim is a hard block of its own on VDDT (flow/trim/, bench trim_flow with its cell and flop count); pd and power hold VDDT at 0 V with the engine's input cells on it (flow/zeboc_trim_inputs.spice, made by flow/trim_ports.py from the engine's gate netlist), rows pd_current and supply_current | partly built: with VDDT off, pd_current is unchanged to every printed digit (1.30829 uA) and supply_current moves by 0.015 uA (30.470 to 30.485) from the clean-clone run of 3c13720 to that of 68b60f9 (T0 and TRIM, README, Run time); the engine's block routes clean with 5100 cells and 613 flops (trim_flow in TRIM); the learn-mode current on the gate netlist is not measured, since ngspice needs about 35 GB for the engine's 53 134 devices on the kit's models (signoff/pending, learn_current) |

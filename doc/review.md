# Review table

Each finding of the design review of the plan (F1 to F12, "ZEBOC design review of the plan") and
each case of the second review of the plan ("Cases from a second review of the plan", cases 1 and
2; doc/design_review.rst) with the test or run that shows it and its status. "Built" means the
test or run exists and runs in `make test`; a figure it gives is in the README's table with its
run. "Pending" means the part that brings the test is not built yet; its row is in
signoff/pending.

| id | finding (short) | test or run that shows it | status |
|---|---|---|---|
| F1 | model gain leaves out switch and comparator load and injection | row model_agreement (adc_ramp.model_err_lsb at every corner); the model bench prints Ct/Cu and the hold gain | pending: the model is not built; the adc_ramp bench already measures one code (lsb_mv) and the hold offset on the whole converter |
| F2 | model parameters from other decks than the transistor run | adc_ramp prints one device's delvto in both runs and fails if they differ | pending: the model is not built |
| F3 | first trial not defined against the sampled state | sar_tb (DAC word sequence over every decision path, targets at all thresholds of decisions 1 to 5); adc_ramp levels | built: sar_tb and adc_ramp run in `make test` |
| F4 | output formula ignored Q10.4; all-ones words could wrap | sar_tb: DOUT against a reference sum with nominal, +-10 %, random, all-zero and all-ones words | built |
| F5 | one code is 2u, not FS/1024; range moves with cap corners | row range_ok (adc_ramp converts +-0.8 V unsaturated at every corner); adc_ramp prints lsb_mv; model DNL ramp | built for range_ok; the DNL part waits for the model (pending) |
| F6 | transmission-gate dead band and Ron variation at ss_cold | track bench: rows step_err (0.25 LSB) and sampler_sfdr (72 dB) at tt, ss_cold, ss_hot | built |
| F7 | power-down not a defined reset; runt clock | wake bench (PD mid-conversion, PD in the VALID cycle, input changed in PD, releases at odd phases); sar_tb from random initial states | built |
| F8 | plain pfet pull-up near threshold at ss_cold | dac_settle at ss_cold and ss_hot, every group, both directions | built (on the schematic; the extracted array is pending) |
| F9 | trim script refused too little | trim tests: synthetic weights, flipped sign, truncated record, no and half injection; adc_ramp's ODC levels against the model's delta | pending: trim script and ODC mode not built |
| F10 | SNDR budget open at hot corners | row cmp_noise_budget (0.3 mV at tt, ss_hot, ff_hot); the model bench prints the noise it uses | built for the comparator; the model part is pending |
| F11 | logic size cap left no power-down margin | row pd_current with the logic's gate netlist; the flow prints the cell count | pending: the gate netlist and flow are not built; the pd bench prints the analog part (ipd_analog_ua); the synthesis check prints the cell count and a leakage estimate from the kit's tables |
| F12 | CI run time near its limit | .ci/run prints each bench's wall time (tools/timed.py); each bench states its simulated length in its header | built |
| R1 | input movement during hold couples into the top plates (second review, case 1) | always-off cross-coupled switch copies in zeboc_core; row hold_drift (track bench, 490 kHz input moving through the hold, 0.25 LSB at every corner) | built |
| R2 | trim refusal rules reject healthy parts (second review, case 2) | the rule is in the trim script's description (trim/README.md); its tests come with the script | pending: trim script not built |

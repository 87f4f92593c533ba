# odc_trim: production trim by offset double conversion (not built yet)

This folder will hold the production trim script, trim/odc_trim.tcl, and its tests. Until they
exist, this description is what they must do; signoff/pending lists them as unbuilt.

What it reads: the ODC record of a slow ramp over the central seven-eighths of full scale
(+-0.7 V differential), each held sample converted twice, with +1/16 FS (POL = 1) and -1/16 FS
(POL = 0) injected; one line a pair with the twelve raw decisions of each conversion.

What it does: drops pairs in which either code saturates, then solves
sum_k (d+_k - d-_k) * w_k = delta by least squares over all pairs, with sum_k w_k = 1032, and
writes twelve unsigned Q10.4 words (16 * w_k).

When it refuses (a clear message and no words at all; review finding F9):
- a truncated record (a pair with fewer than twelve decisions on either side, or an odd line);
- delta < 0 (a flipped offset sign), or delta outside 128 +- 15 %;
- a decision, other than the last, with too few pairs in which d+ differs from d-;
- a residual rms above 0.8 LSB;
- a word, other than the last, outside +-10 % of its nominal or outside Q10.4.

The last decision (the final unit of weight 1) is fixed at its nominal word and is exempt from
the pair-count and +-10 % rules (second review of the plan, case 2): without noise it is 1 only
when all others are, at a sum of 1032, which the trim ramp plus its offset (about 1021) never
reaches, and with the comparator's budgeted noise least squares gives it only 0.5 to 0.6 unit.
The residual limit of 0.8 LSB sits above quantization (a healthy part with delta = 128.5 gives
differences alternating between 128 and 129, 0.5 LSB rms before any noise) plus the permitted
comparator noise.

Tests it comes with: synthetic weights recovered; a flipped offset sign refused; a truncated
record refused; no injection and half injection refused; a healthy record with delta = 128.5
and the budgeted noise accepted with twelve words.

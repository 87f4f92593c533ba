# odc_trim: production trim by offset double conversion

trim/odc_trim.tcl is ZEBOC's production trim (architecture, section 5). It reads the ODC record of
a slow ramp over the central seven-eighths of full scale (+-0.7 V differential), each held sample
converted twice, with +1/16 FS (POL = 1) and -1/16 FS (POL = 0) of offset injected. It drops the
pairs in which either code saturates, solves the twelve weights by least squares with
sum_k w_k = 1032 and the last weight fixed at its nominal 1 (refined by each code's half-bin
term, "The fit" below), and writes twelve unsigned Q10.4 words (16 * w_k) for the pins
W[167:0]. It refuses a part that fails any rule below, with a message and no words at all
(design review, finding F9). Plain Tcl 8.6, no package.

    tclsh trim/odc_trim.tcl RECORD WORDS

The exit status tells the caller whose the outcome is: the part's (1), the caller's (2 and 4) or
the script's (3).

| exit status | meaning |
|---|---|
| 0 | twelve words written to WORDS |
| 1 | refused: one line `odc_trim: refused: ...` on stderr for each rule that failed, then `odc_trim: no words written` |
| 2 | usage error (not two arguments) |
| 3 | a fault of the script itself (`odc_trim: fault of the script ...` and the Tcl trace on stderr) |
| 4 | WORDS cannot be written (`odc_trim: cannot write WORDS (PATH): REASON`, then `odc_trim: no words written`): WORDS names a directory, or opening, writing, closing or renaming the words file failed, as in a missing or read-only directory. An input/output error of the caller, not a fault of the part or of the script |

After exit status 1, 3 or 4, no words file WORDS exists: a file of that name left by an earlier
run is removed (and stderr says so), so stale words are never taken for this part's. A directory
named WORDS is left alone. An earlier file that cannot be removed (a read-only location) is the
one exception: stderr says `odc_trim: cannot remove the earlier PATH, which is not this part's:
REASON`, and the exit status is 4. The words are written to WORDS.tmp and renamed to WORDS only
when complete; a directory named WORDS is caught before the record is read, any other write error
when the words are written.

## The record

A text file of lines, each ending in a line feed (LF, no carriage return), the last line
included. Every line is one of three kinds; any other line (an empty line too) is refused.

- A comment: its first character is `#`. Ignored.
- A data line, one held sample: `+ P - M` or `+ P - M LEVEL`, fields separated by one space, no
  space before the first or after the last. P is the twelve raw decisions of the conversion with
  +63.5 units injected (POL = 1), M those of the conversion with -64 units (POL = 0) of the same
  held sample; each is exactly twelve characters `0` or `1`, decision 0 (the 480 group) first,
  decision 11 (the last unit) last. LEVEL, optional, is the ramp level of the sample in volts
  (differential), a decimal number as `[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?`; the script only
  reports the range of the levels it used.
- The end line: `end N`, N the number of data lines in the record (decimal). It must be the last
  line.

A record is complete only if it has the end line, N matches the data lines, and the file ends
with the end line's line feed: that is how a truncated record is caught, besides a malformed
line. Example (three pairs):

    # ODC record: the first three pairs of the tests' record healthy_128_5
    + 001001001010 - 000001100010 -0.700000
    + 001001001010 - 000001100010 -0.699650
    + 001001010000 - 000001100001 -0.699300
    end 3

The trim mode of the logic (zeboc_sar, TRIM = 1) produces the "+" conversion first and the "-"
one 16 cycles later on the same charge (architecture, section 3); the bench that will record it
(not built: the trim mode is pending) is to write one data line a held sample, POL = 1 code
first.

## The fit

Units are nominal LSB: one step of a weight-1 group. For pair i, e_ik = d+_ik - d-_ik. With
correct weights, sum_k e_ik w_k = delta for every pair, delta being about 127.5 (the two
injections, 63.5 + 64: the drawn array's half-integer injection, which leaves the weight-1
decision different between the two conversions of a pair; an integer delta would leave w_10
undetermined, see "Limits of the method" below). A pair is dropped as saturated when either
conversion's twelve decisions are all 1 or all 0. The unknowns are w_0 .. w_9 and delta; w_11 = 1 (nominal, exempt: second review of the
plan, case 2) and w_10 = 1031 - sum_{k<10} w_k (the sum rule).

1. First pass: the plain equation sum_k e_ik w_k = delta by least squares (normal equations,
   Gaussian elimination with partial pivoting in double). Printed on stdout.
2. Half-bin passes. A code D = sum_k d_k w_k stands for the bin [D, U) of sampled values that a
   search on weights w gives it, U = min over the decisions with d_k = 0 of
   (sum_{j<k} d_j w_j + w_k); the mean of a slow ramp's samples in that bin is D + s/2, s = U - D,
   not D: a slow ramp spreads its samples evenly over the bin. The fitted equation is therefore

       sum_k e_ik w_k + (s+_i - s-_i) / 2 = delta

   where s depends linearly on the weights once the bounding decision is known. Each pass takes
   the bins from the previous pass's weights and solves sum_i a_i ((a_i + b_i) . x - y_i') = 0
   (a_i the plain equation's row, b_i the half-bin term's), until no weight moves by more than
   1e-6 unit, at most 20 passes. A pattern that only noise gives (U <= D) gets s = 0.
3. Residual: rms over the used pairs of the fitted equation's left side minus delta, in LSB.
4. Words: round(16 * w_k).

Why the half-bin term: the plain equation leaves each pair's quantization error, which is
correlated with the low decisions, in its residual, so least squares is biased by a few
hundredths of a unit (big weights high, the 4 and 2 groups low). On the tests' record
`saturated` (below) the first cut, with the plain equation alone, missed the 0.1-unit bound:
its word for decision 8 came out 0.110 unit low; with the half-bin passes, 0.048.

## Refusal rules

In the order applied. The record rules and the length rule stop at the first failure; the pair
rule stops before any solving; the rules on the fit are all checked and all that fail are
reported. The length rule reports alone: the fit of a shorter record says too little about the
part, and its messages would blame the part for the record's length.

| rule | limit | catches |
|---|---|---|
| record unreadable, empty, not ending in a line feed, a line of no kind above, a line after the end line, no end line, or N not the number of data lines | | a truncated or damaged record |
| used pairs (after the saturation drop) | at least 2000 | a record too short to determine the weight-1 word (below); the model bench's records hold 4000 |
| pairs in which d+_k != d-_k, each decision k = 0 .. 10 (after the saturation drop) | at least 100 | no or too little injection, a dead group, too narrow a ramp. The tests' accepted records (4000 samples) give 360 or more for every decision but the last; no injection gives 1 for decision 0 |
| the least-squares system singular (a pivot below 1e-9 of the largest entry) | | pairs that do not determine the weights |
| the half-bin passes do not settle | 20 passes, 1e-6 unit | an undecided fit |
| delta < 0 | | a flipped offset sign (+ and - injection swapped) |
| delta outside 128 +- 15 % | 108.8 to 147.2 | wrong, half or no injection |
| residual rms | at most 0.8 LSB | quantization plus the permitted comparator noise (second review, case 2), not a broken search |
| each word k = 0 .. 10 within +-10 % of 16 * nominal | abs(word - 16 w_nom) <= 0.1 * 16 w_nom | a group far off its design; for the weight-1 decision 10 this is +-0.1 unit (words 15 to 17) |
| each word within Q10.4 | 0 to 16383 | an unwritable word (implied by the +-10 % rule except for the last word, which is 16) |

The last decision (the final unit of weight 1) is fixed at its nominal word 16 and is exempt from
the pair-count and +-10 % rules (second review of the plan, case 2): without noise it is 1 only
when all others are, at a sum of 1032, which the trim ramp plus its offset (about 1000 units)
never reaches; with comparator noise it toggles only after an earlier decision misread low, and
least squares would give it about half a unit. The residual limit of 0.8 LSB sits above
quantization (a healthy part with nominal weights and delta = 128.5 gives differences alternating
between 128 and 129, 0.5 LSB rms before any noise) plus the permitted comparator noise. On the
tests' records it accepts 0.30 LSB rms of comparator noise (the specification's 0.5 mV) at 0.49
LSB of residual and refuses 1.0 LSB rms at 1.05.

The minimum of 2000 used pairs was measured on the tests' generator with
`python3 trim/tests/scan_length.py` (about an hour on one core). For each count of held samples it
writes 444 healthy records over +-0.7 V (nominal weights and five parts within +-4 % of nominal;
delta 127.5 and 128.5; comparator noise 0, 0.09, 0.19 and 0.30 LSB rms, twelve seeds for each
noisy setting; a comparator offset within +-3 units) and runs the script on them with the minimum
lowered to 1. The table gives, for the 432 noisy records of each count, the refusals and the
error of the fitted w_10 against its true value (words 15 to 17, the ones accepted, hold w_10
from 0.906 to 1.094).

| used pairs | noisy records refused | largest w_10 error (unit) | standard deviation of the w_10 error at 0.30 LSB (unit) |
|---|---|---|---|
| 500 | 432, all by the pair-count rule (decision 0 differs in 76 or 77 pairs) | | |
| 750 | 27 | 0.139 | 0.049 |
| 1000 | 9 | 0.176 | 0.042 |
| 1250 | 5 | 0.116 | 0.041 |
| 1500 | 2 | 0.114 | 0.036 |
| 1750 | 0 | 0.095 | 0.035 |
| 2000 | 0 | 0.093 | 0.035 |
| 2500 | 1 | 0.113 | 0.032 |
| 3000 | 0 | 0.081 | 0.027 |
| 4000 | 1 | 0.099 | 0.026 |

From 750 pairs up every refusal is word 10's. Below 1750 pairs the refusals grow as the record
shortens; from 1750 up they stay at the 0 or 1 in 432 that 4000 pairs give too, which comes from
the narrow window of word 10, not from the length ("Limits of the method"). 2000 sits one step
above the first count at that floor, and at half the 4000 held samples of the model bench's
records, so such a record may drop up to half its pairs as saturated and still pass.

## Output

WORDS, text, LF line ends: a first comment line
`# generated by trim/odc_trim.tcl from RECORD: twelve Q10.4 weight words (16 * w), decision 0
(the 480 group) first; do not edit` (one line), a second comment line with delta, the residual
and the pairs used, then twelve lines of one unsigned decimal integer each, decision 0 first:
word k goes to W[14k+13:14k].

stdout: the pair counts (total, dropped as saturated, used), the ramp levels used, the pairs in
which each decision differs, the first pass's weights, the number of half-bin passes,
`delta = X LSB`, `residual_rms = X LSB`, each fitted weight with its nominal, error and word, and
the words written.

## Tests

    python3 trim/tests/run_tests.py

trim/tests/gen_records.py models an ideal differential sub-binary SAR in units (1 unit = 1.68 mV
of differential input): trial k takes the part's real w_k off the residue and keeps it while the
residue plus the comparator's noise (gaussian, drawn for each decision) is >= 0; the sampled
state puts 0 V at the sum of the true 480, 22, 12 and 2 groups; each held sample of a slow linear
ramp (4000 samples over +-0.7 V, about +-417 units, unless the case says otherwise) is converted
with +inj and -inj units added. Seeds are fixed. The runner writes the records to
build/trim_tests/ (not committed), runs the script on each (a stale words file is put in place
first: a refusal must remove it), prints one line a case, `pass` or `MISS` with what was seen,
and `failures = N`. It exits 2 when a case could not run (tclsh missing, the script faulted, an
exit status other than 0 and 1 where a verdict on the part is expected, or exit status 1 without
a refusal message), else 0; the figure is the verdict. A refused case passes only if the rule
expected is among the messages.

The cases are listed in the order run, with their records and the outcome each must give.

| case | record | expected |
|---|---|---|
| weights | w_0..w_10 each within +-4 % of nominal (uniform draw, seed 1, scaled to 1031), w_11 = 1; delta 131.84 (+3 %); noise 0.19 LSB rms | words within 0.1 unit of the true weights, last word 16, delta within 0.1 |
| transfer | case weights' words on a noiseless fine ramp over the whole range | the trim's added rms error about the best line (in quadrature) within the SNDR budget's trim residue, 0.1 LSB |
| numpy_cross_check | case weights' record | the script's fitted weights within 1e-3 unit of the same fit written again with numpy |
| flipped_sign | case weights' part, + and - injection swapped | refused: flipped offset sign |
| truncated_mid_line, truncated_at_line, line_lost, short_pair, half_pair | case weights' record cut inside a line; cut at a line end; one data line removed; one pair with eleven decisions on its - side; one pair without its - conversion | refused: truncated or damaged |
| no_injection | injection 0 | refused: too few pairs (decision 0) |
| half_injection | injection +-32 | refused: delta outside 128 +- 15 % |
| healthy_128_5 | nominal weights, delta 128.5, noise 0.19 LSB rms | accepted, words within 0.1 unit |
| noise_at_limit | as healthy_128_5 with 0.30 LSB rms (0.5 mV) | accepted, words within 0.1 unit |
| noiseless_nominal | nominal weights, delta 128.5, no noise | accepted, words within 0.1 unit, and the last decision differs in no pair (second review, case 2) |
| noiseless_synthetic | weights within +-4 % (seed 2), delta 128, no noise | accepted, words within 0.1 unit |
| saturated | case weights' part, ramp +-0.9 V (beyond the range), comparator offset +5 LSB | saturated pairs dropped, words within 0.1 unit |
| word_out_of_range | the 72 group at 80 (+11 %), the 480 group at 472 | refused: word 3 outside +-10 % |
| noisy | nominal weights, noise 1.0 LSB rms | refused: residual rms |
| dead_group | the 22 group at weight 0 | refused: too few pairs (decision 5) |
| short_record | as healthy_128_5 with 1000 held samples (seed 113) | refused: record too short (design review, finding R10) |
| unwritable_words | healthy_128_5's record, WORDS in a directory that does not exist | exit status 4, `odc_trim: cannot write WORDS`, no WORDS and no WORDS.tmp |
| words_is_directory | healthy_128_5's record, WORDS an existing empty directory | exit status 4, `odc_trim: cannot write WORDS`, the directory left empty |

The sign-off bench trim_tests runs the same command (signoff/zeboc.toml), judged by the project
row trim_tests (failures at most 0). The planted fault tests/faults/trim_drops_truncation_check.patch
removes the end-line requirement; the tests must then fail.

## Limits of the method

- A record with no noise, exactly integer weights and a delta of exactly 128 is refused: decision
  10 (weight 1) then takes the same value in both conversions of every pair (the two samples lie
  exactly 128 units apart), so nothing in the record determines its weight. A real part has
  comparator and sampling noise and weights off the integers; a model run used for the trim
  should keep its noise on. With 64-unit halves on both sides the delta was 128.04, and with this
  design's small comparator noise (0.09 LSB) the fitted w_10 spread from 0.80 to 1.09 and the
  script refused about one part in ten (Design failures, note 19). The drawn array therefore has
  63 units in P's half A (delta 127.5).
- The residual limit does not hold the comparator to its noise limit: with nominal weights,
  delta 128.5 and seed 7 (`gen_records.py --inj 64.25 64.25 --seed 7 --noise N`), the residual
  was 0.649 LSB at 0.5 LSB rms of noise, 0.734 at 0.6 (accepted) and 0.813 at 0.7 (refused, word
  10 at 18 refused too), against the specification's 0.5 mV (0.30 LSB). The comparator's noise
  is held by its own rows (cmp_noise, cmp_noise_budget).
- Word 10's window (words 15 to 17: w_10 from 0.906 to 1.094) is narrow for the fit even on 4000
  pairs. In the length scan ("Refusal rules") 1 of 432 healthy noisy records was refused for word
  10 at 2500 pairs and 1 at 4000, both at 0.30 LSB rms, and one noiseless part (weights within
  +-4 %, seed 5, true w_10 0.998, delta 128.5) was refused at every count from 2000 to 4000, its
  w_10 fitted at 0.895 to 0.904. The minimum of used pairs does not change this.

## Runs

Run in the project's work tree with the trim files of commit 50abeaf, and again by `bash .ci/run`
on a clean clone of commit 21a135e (the same 19 cases, the same figures, the fault caught):

| command | result |
|---|---|
| `python3 trim/tests/run_tests.py` | failures = 0, all 19 cases pass; about 20 s |
| `signoff sim signoff/zeboc.toml trim_tests` | trim_tests tt: failures=0; row trim_tests met, 0 (at most 0); about 22 s |
| the project copied to /tmp, `patch -p1 < tests/faults/trim_drops_truncation_check.patch`, then the runner and `signoff sim signoff/zeboc.toml trim_tests` | failures = 1: truncated_at_line MISS (accepted with words); row trim_tests missed |

Figures of those runs: case weights, largest word error -0.036 unit (decision 4), delta 131.834
against 131.840, residual 0.419 LSB; transfer, 0.2873 LSB rms trimmed against 0.2850 with the
true weights and 4.7575 with nominal words (0.037 LSB added); healthy_128_5, largest word error
+0.062 unit, residual 0.448 LSB; noiseless_nominal, residual 0.500 LSB, the last decision
differing in no pair; saturated, 643 pairs dropped, largest word error -0.048 unit.

With the length rule and exit status 4 (design review, finding R10), the tests were run in the
project's work tree on the trim script and runner of commit 43927d8, and by the bench trim_tests
in the clean-clone run of that commit. The figures above did not move.

| command | result |
|---|---|
| `python3 trim/tests/run_tests.py` | failures = 0, all 22 cases pass; about 22 s |
| the trim folder copied to /tmp, `patch -p1 < tests/faults/trim_drops_truncation_check.patch`, then the runner | failures = 1: truncated_at_line MISS (refused as too short, 1999 used pairs, not for the missing end line) |

With the planted fault, the length rule now refuses truncated_at_line's record (half of the 4000
pairs) before the fit, so the case misses on the rule expected rather than on accepted words.

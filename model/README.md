# model: the real-number model of ZEBOC

The model is the product logic zeboc_sar (rtl/, unchanged) with zeboc_core_rnm in place of the
transistor core zeboc_core (architecture, sections 1, 2 and 5), and the trim engine zeboc_trim
(rtl/, unchanged) reading the logic's D, POL and VALID as on chip (architecture, section 8).
benches/zeboc_model.py builds and runs it and analyses its codes; the benches call that file's
functions.

## 1. Files

The model is made of three files, two here and the runner among the benches.

| file | what |
|---|---|
| zeboc_core_rnm.sv | the analog core as its equations: hold step and sampler polynomial, charge redistribution on the twelve groups and the offset halves, comparator with offset and noise. Analog pins real, digital pins as zeboc_core's |
| zeboc_model_tb.sv | the model's top: zeboc_sar, zeboc_core_rnm and zeboc_trim, a 16 MHz clock, PD released at 100.3 ns, TRIM, LEARN and W from plusargs, an input source (DC levels, slow ramp, coherent sine, triangle); one line a VALID to a file, and in a learn the words at TDONE |
| ../benches/zeboc_model.py | build (Verilator by default, or Icarus), runs, the ODC record and the trim script, the learn, SNDR / SFDR / ENOB / DNL / INL, a Python recomputation of the equations |

## 2. Equations

With v_in = VINP - VINN at TRK's falling edge, c = 2 (VREFP - VREFN) / (Ct/Cu), and the sampled
state s = X 1000_0110_0100, XA = 1, XB = 0:

    v_held = g v_in + o + h2 v_in^2 + h3 v_in^3 + sn n1
    v_td   = v_held - c ( sum_k (x_k - s_k) w_k + (XA - 1) wa + XB wb )
    CMPP   = (v_td + cn n2 > vos), taken at each rising CMPCK edge, out 1 ns later, held

n1 and n2 are standard normal draws (one a hold, one an evaluation) when noise is on. Decision k
drives X[11 - k]. XA 1 -> 0 adds c wa (the "+" injection of trim mode), XB 0 -> 1 takes c wb.

## 3. Parameter file

Written by the runner for each run, named by `+rnm_params=FILE`, read at time 0. One `name value`
a line; lines starting with `#` are comments. All 24 names, each once, no other, else `$fatal`:

    g 1.0          hold-step gain
    o 0.0          hold-step offset, V
    h2 0.0         sampler polynomial, 1/V (0 except for the sine)
    h3 0.0         sampler polynomial, 1/V^2
    sn 5e-05       sampling noise, V rms differential
    ct_cu 1220.0   Ct/Cu of one side
    w0 480.0       ... w11 1.0: weights of decisions 0 .. 11, units
    wa 63.5        offset half A, units (63 on P, 64 on N: the drawn array)
    wb 64.0        offset half B, units
    vos 0.0        comparator offset, V
    cn 0.00019     comparator noise, V rms
    noise 1        1 on, 0 off
    seed 1         $dist_normal seed (integer)

VREFP, VREFN and the input common mode are pins, given to the harness as plusargs.

## 4. Runner

The benches call the runner's functions as below.

    import zeboc_model as zm           # benches/ on sys.path
    p = zm.nominal_params()            # or the corner's measured values
    zm.run_levels(run_dir, p, words, [-0.7, ..., 0.7], noise=False)   # DOUT codes
    zm.odc_record(run_dir, p, "odc.rec", seed=11)   # trim mode, +-0.7 V, 4000 held samples
    words = zm.trim(run_dir, "odc.rec")            # tclsh trim/odc_trim.tcl; stops on refusal
    le = zm.learn(run_dir, p, seed=404)            # the engine: le["words"], le["tfail"]
    zm.word_errors(le["words"], p)                 # words 0..10 against zm.true_words(p)
    codes = zm.sine(run_dir, p, words)             # 4096 codes, 2007 cycles, 0.713 V peak
    zm.sndr_db(codes), zm.sfdr_db(codes), zm.enob(codes)
    d = zm.density(run_dir, p, words)              # ramp 5 % beyond the range, 64 hits a code
    zm.dnl_lsb(d), zm.inl_lsb(d)

Normal runs and the ODC record hold LEARN at 0, so the engine stays idle and the codes are those
of the logic and core alone. `zm.configure(sim="icarus")` selects Icarus;
`zm.configure(build_dir=DIR)` shares one build (named by a hash of its sources, tool and flags,
made once) among many run folders. Every failure (a missing tool, a `$fatal`, a missing or
unparsed code, a refusal of the trim script, a learn that misses a check of section 5) stops the
caller with a message and a non-zero exit.

The sine is 2007 cycles in 4096 samples at 1 MS/s: 2007/4096 MHz = 489.99 kHz (the
specification's "490 kHz").

## 5. The learn

In a learn the logic runs in trim mode (TRIM = 1) with LEARN = 1 and nominal words on W; the
engine pairs each "+" code with the "-" code after it, skips a pair in which either code's
decisions are all 0 or all 1, and after 32768 used pairs raises TDONE, with TFAIL when one of
its refusal rules fails (architecture, section 8). The input is a triangle of 0.7 V peak
differential, one sweep from -0.7 to +0.7 V or back every 2048.06 held samples (122.07 Hz at
2 us a held sample), so that 32768 held samples hold 16 sweeps. The period is an eighth of a
sample longer than 4096 samples, so the held levels of successive periods interleave instead of
repeating. The run stops 16 held samples after TDONE.

Every learn is checked as it ends, and a miss stops the caller with a message.

| check | rule |
|---|---|
| length | TDONE rises 1 to 64 rising edges after the edge that registers the "-" code of the 32768th used pair, counted on the codes of the run (the engine bench's bound); a pair missed or counted twice moves TDONE by 32 edges |
| frozen | WL, TDONE and TFAIL unchanged at every VALID after TDONE |
| room | TDONE and the 16 held samples after it within 40 960 held samples, the room for saturated pairs |

learn() returns the twelve words as WL shows them (the nominal words when TFAIL = 1), TFAIL,
the latency and every code of the run; with trace=True also the engine's words and delta every
64 used pairs, from a build of its own with the define ZEBOC_MODEL_TRACE. Only that build reads
the engine's registers by name, so a change inside zeboc_trim cannot break the benches' build
as long as its pins stay.

The words are compared with the true weights as the trim tests and the engine bench define
them: the model's w0 to w10 scaled so that they sum to 1031, and w11 = 1, the sum rule that the
script and the engine solve with. A word's error is word / 16 minus that weight, in units.

## 6. The model bench

The bench model (benches/model.py; architecture, section 5) measures the model's parameters on
zeboc_core at its corner and draw, prints the figures before trim, trims with the script and
prints the figures after trim, then runs the learn on the same parameters (noise on, seed 404)
and prints the figures of the engine's words.

| figure | what |
|---|---|
| engine_tfail | TFAIL at TDONE, 0 or 1 |
| engine_words_err_max_units | largest error of words 0 to 9 against the true weights, units |
| engine_word10_err_units | error of word 10, magnitude, units |
| sndr_engine_db | SNDR of the coherent sine (the sndr row's sine, seed 202) with the learned words |

When the engine refuses the part (TFAIL = 1), the bench prints that as a comment and leaves the
three figures on the learned words out, so that their rows fail as not measured; the same holds
for the script's figures when the script refuses.

## 7. The synthetic part

The kit's mismatch leaves every weight within a fraction of a unit of nominal, so the trim has
little to correct on the real draws (design review R9). The bench therefore also trims one
synthetic part, in the run at tt with no mismatch draw only (SIGNOFF_CORNER = tt and
SIGNOFF_SEED empty): the model's parameters of that run with the weights of decisions 0 to 10
multiplied by 1 + e_k. The errors e_k are fixed in tests/cases/synthetic_part.txt, generated
once by `python3 tests/cases/make_synthetic_part.py --seed 29`: magnitudes uniform within 1.5
to 2.5 %, signs drawn.

| decision | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| e_k, % | -1.550 | +2.006 | +2.019 | +1.765 | -1.629 | +1.521 | +1.894 | +1.880 | -1.523 | -1.738 | -2.288 |

The synthetic part is converted three times, each with the sine and the code-density ramp of
the bench's own figures: with nominal words, with the trim script's words (its own ODC record,
seed 101) and with the engine's words (its own learn, seed 404). Every figure and comment of it
carries "synthetic" in its name.

| figure | what |
|---|---|
| synthetic_sndr_untrimmed_db, synthetic_dnl_untrimmed_lsb | nominal words |
| synthetic_sndr_script_db, synthetic_dnl_script_lsb | the trim script's words |
| synthetic_sndr_engine_db, synthetic_dnl_engine_lsb | the engine's words |
| synthetic_script_words_err_max_units, synthetic_script_word10_err_units | the script's words against the synthetic part's true weights |
| synthetic_engine_words_err_max_units, synthetic_engine_word10_err_units, synthetic_engine_tfail | the same for the engine, and its TFAIL |

## 8. Runs

`python3 benches/zeboc_model.py selftest --dir build/model_selftest` (Verilator 5.046, one thread,
the machine shared; on commit cac1287): 37 s of wall time and 31 s of CPU, the build included.
Nominal parameters are g = 1, o = 0, Ct/Cu = 1220, nominal weights, wa = 63.5, wb = 64, vos = 0,
cn = 0.19 mV, sn = 0.05 mV, noise on, seed 1. "Perturbed" moves every weight by +-3 % (signs drawn with seed 3: 494.40 248.32 131.92
69.84 38.80 22.66 12.36 6.18 3.88 1.94 0.97 0.97).

| figure | value |
|---|---|
| codes against the Python recomputation, noise off: 8 levels nominal, 309 levels with every term off nominal (g, o, h2, h3, vos, Ct/Cu, weights, words), normal and trim mode (951 codes) | 0 differ |
| 8 levels -0.7 .. +0.7 V, nominal | 84 207 328 450 573 695 816 938 |
| nominal: SNDR, SFDR, ENOB | 60.00 dB, 82.66 dB, 9.675 |
| nominal: DNL, INL by code density (70 272 samples) | 0.203, 0.130 LSB |
| perturbed, nominal words: SNDR, SFDR, DNL | 33.31 dB, 36.86 dB, 1.639 LSB |
| perturbed, trim mode record (seed 11) through the trim script: delta, residual | 127.46 LSB, 0.374 LSB rms |
| perturbed, trimmed words' largest error against the true weights (scaled to 1032) | -0.035 unit |
| perturbed, trimmed: SNDR, SFDR, ENOB, DNL, INL | 57.23 dB, 73.97 dB, 9.214, 0.968, 0.695 LSB |
| perturbed, ideal words (16 w rounded): SNDR, SFDR | 57.27 dB, 75.22 dB |

Under Icarus 13 (`--sim icarus`) the same command gave the same figures and the same codes in
7 min (419 s of CPU), with wa = 64 (before the drawn array's half A went to 63.5 units; not run
again since): the trim record and the density codes compare equal byte for byte; the
sine's input values differ in their last digit (each simulator's own sin), its codes do not.

With weights off nominal, the trimmed SNDR is within 0.1 dB of that of ideal words: what is left below the
nominal 60.0 dB is the re-quantization of S to ten bits when the weights are not whole units
(architecture, section 4: 0.29 LSB rms), and the same re-quantization sets DNL near 1 LSB.
`python3 benches/zeboc_model.py sweep` (Verilator, 46 s of CPU, the build already made; commit
cac1287, offset half A 63.5 units):

| weights | trimmed: SNDR, SFDR, DNL, INL | ideal words: SNDR, SFDR, DNL, INL |
|---|---|---|
| +-0.5 % | 57.02 dB, 69.37 dB, 1.031, 0.607 LSB | 57.10 dB, 71.68 dB, 0.891, 0.601 LSB |
| +-1 % | 57.18 dB, 72.65 dB, 1.015, 0.567 LSB | 57.23 dB, 72.09 dB, 1.015, 0.590 LSB |
| +-3 % | 57.23 dB, 73.97 dB, 0.968, 0.695 LSB | 57.27 dB, 75.22 dB, 0.936, 0.723 LSB |

With the engine in the model, `python3 benches/zeboc_model.py selftest` (Verilator 5.046, the
build made before by `python3 benches/zeboc_model.py build` into the same folder; on commit
3c13720 with the files of this change) took 23.7 to 31.3 s of CPU in three runs, the machine
shared. Every code of its runs was byte for byte that of the same command on commit 3c13720
without the engine, and the figures of its table above did not move. It adds the learn on the perturbed part (noise seed 11), 65 572
codes in 2.9 to 4.1 s of CPU:

| figure | value |
|---|---|
| TFAIL; TDONE after the 32768th used pair | 0; 50 rising edges |
| learned words | 7908 3972 2110 1117 621 363 198 99 62 31 15 16, the trim script's words |
| words 0 to 9, largest error against the true weights (true_words: w0..w10 scaled to 1031) | +0.033 unit |
| word 10, error | -0.032 unit |
| the codes of the learn through the engine bench's bit-exact reference of zeboc_trim (tb/run_trim_tb.py) | the same words and TFAIL |
| learned words: SNDR, SFDR, ENOB | 57.23 dB, 73.97 dB, 9.214 |

The learn alone under Icarus 13 (the perturbed part, seed 11) wrote a codes file equal byte for
byte to Verilator's, the tdone and frozen lines included, in 202 s of CPU; the whole selftest
under Icarus was not run again with the learn.

`signoff sim signoff/zeboc.toml model --corner tt --samples 0` (the run at tt with no mismatch
draw; on commit 3c13720 with the files of this change, in a copy of the project with the model
built beforehand) printed the figures below, and the same figures before the learn, and the same
codes, as the command on commit 3c13720 alone. A second run, after the engine's trace went
behind its define (section 5), printed the same figures. The learn stopped in held sample
32 786, TDONE 50 rising edges after the 32768th used pair, with no pair saturated.

| figure | value |
|---|---|
| sndr_db (trim script's words) | 60.289 dB |
| engine_tfail | 0 |
| engine_words_err_max_units, engine_word10_err_units | 0.0342, 0.0014 unit |
| sndr_engine_db | 60.289 dB |
| synthetic_sndr_untrimmed_db, synthetic_dnl_untrimmed_lsb | 38.477 dB, 1.1214 LSB |
| synthetic part, the script's delta and residual | 127.3371 LSB, 0.3454 LSB rms |
| synthetic_script_words_err_max_units, synthetic_script_word10_err_units | 0.0405, 0.0395 unit |
| synthetic_sndr_script_db, synthetic_dnl_script_lsb | 57.373 dB, 1.0278 LSB |
| synthetic_engine_tfail | 0 |
| synthetic_engine_words_err_max_units, synthetic_engine_word10_err_units | 0.0405, 0.0230 unit |
| synthetic_sndr_engine_db, synthetic_dnl_engine_lsb | 57.434 dB, 1.0590 LSB |

On the synthetic part the engine's words equal the script's but for word 10 (16 against 15);
both trims lift SNDR by 19 dB, to 57.4 dB. What is left below the 60.3 dB of the part itself
is the re-quantization of S when the weights are not whole units, as in the selftest's and the
sweep's trimmed and ideal-word figures above (57.0 to 57.3 dB), not the words.

The first run took 88.8 s of CPU against 68.3 s for the command on commit 3c13720 alone, both
in copies of the project run side by side, two cores, the model built beforehand (20.2 and
21.4 s of CPU for the two builds): 20.5 s more, of which the synthetic part's model runs were
14.8 s and the learn with its sine 4.2 s. The second run took 108.1 s, its parameter decks 73 s
against 50 s in the first, the machine's load moving the decks most (the learn and its sine
3.4 s, the synthetic part's runs 14.8 s).

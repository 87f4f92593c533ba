# model: the real-number model of ZEBOC

The model is the product logic zeboc_sar (rtl/, unchanged) with zeboc_core_rnm in place of the
transistor core zeboc_core (architecture, sections 1, 2 and 5). benches/zeboc_model.py builds and
runs it and analyses its codes; the benches call that file's functions.

| file | what |
|---|---|
| zeboc_core_rnm.sv | the analog core as its equations: hold step and sampler polynomial, charge redistribution on the twelve groups and the offset halves, comparator with offset and noise. Analog pins real, digital pins as zeboc_core's |
| zeboc_model_tb.sv | the model's top: zeboc_sar and zeboc_core_rnm, a 16 MHz clock, PD released at 100.3 ns, TRIM and W from plusargs, an input source (DC levels, slow ramp, coherent sine); one line a VALID to a file |
| ../benches/zeboc_model.py | build (Verilator by default, or Icarus), runs, the ODC record and the trim script, SNDR / SFDR / ENOB / DNL / INL, a Python recomputation of the equations |

## Equations

With v_in = VINP - VINN at TRK's falling edge, c = 2 (VREFP - VREFN) / (Ct/Cu), and the sampled
state s = X 1000_0110_0100, XA = 1, XB = 0:

    v_held = g v_in + o + h2 v_in^2 + h3 v_in^3 + sn n1
    v_td   = v_held - c ( sum_k (x_k - s_k) w_k + (XA - 1) wa + XB wb )
    CMPP   = (v_td + cn n2 > vos), taken at each rising CMPCK edge, out 1 ns later, held

n1 and n2 are standard normal draws (one a hold, one an evaluation) when noise is on. Decision k
drives X[11 - k]. XA 1 -> 0 adds c wa (the "+" injection of trim mode), XB 0 -> 1 takes c wb.

## Parameter file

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

## Runner

    import zeboc_model as zm           # benches/ on sys.path
    p = zm.nominal_params()            # or the corner's measured values
    zm.run_levels(run_dir, p, words, [-0.7, ..., 0.7], noise=False)   # DOUT codes
    zm.odc_record(run_dir, p, "odc.rec", seed=11)   # trim mode, +-0.7 V, 4000 held samples
    words = zm.trim(run_dir, "odc.rec")            # tclsh trim/odc_trim.tcl; stops on refusal
    codes = zm.sine(run_dir, p, words)             # 4096 codes, 2007 cycles, 0.713 V peak
    zm.sndr_db(codes), zm.sfdr_db(codes), zm.enob(codes)
    d = zm.density(run_dir, p, words)              # ramp 5 % beyond the range, 64 hits a code
    zm.dnl_lsb(d), zm.inl_lsb(d)

`zm.configure(sim="icarus")` selects Icarus; `zm.configure(build_dir=DIR)` shares one build
(named by a hash of its sources, tool and flags, made once) among many run folders. Every
failure (a missing tool, a `$fatal`, a missing or unparsed code, a refusal of the trim script)
stops the caller with a message and a non-zero exit.

The sine is 2007 cycles in 4096 samples at 1 MS/s: 2007/4096 MHz = 489.99 kHz (the
specification's "490 kHz").

## Runs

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

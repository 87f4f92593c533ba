Second review of the plan: cases that held
==========================================

Cases from the second review of the plan ("Cases from a second review of the plan"), entered
here where they held for the plan, with what the project does about each. Both were checked on
the plan itself: case 1 by simulation on the transistors, case 2 by the SAR search's arithmetic.

Case 1: the input couples into the held top plates
--------------------------------------------------

After TRK falls the sampling switches are off, but each still couples its input to its top plate
through its off capacitance: the drain overlap of both devices and, with the PMOS well on the
input, the PMOS drain-to-well junction. A 490 kHz, -1 dBFS input keeps moving by up to 0.7 V
through the twelve decisions, so the held difference drifts by a fraction of a percent of that
swing, which is several codes by the last decisions. An early decision taken just above its
threshold cannot be undone by the later ones, so the code errs near the thresholds. No row saw
it: the ramp and wake benches hold their inputs still, the model takes its hold step from DC
levels, and the track bench read its held values at one fixed time.

What the project built and measured: the sampling switch zeboc_tg switches both of its wells,
on the input while tracking and on the rails while holding, so the held top plate no longer
meets the moving input through a well junction. The two always-off cross-coupled switch copies
that this case suggested (VINP to TOPN, VINN to TOPP) were built, measured and removed: with the
wells switched they changed the drift by nothing measurable and added 10 fF to each top plate;
with the PMOS well on the input they made it worse (1.94 LSB without copies, 8.47 LSB with them),
because a copy's drain then sits a whole differential input away from its well and the junction
forward-biases ("Design failures", notes 3, 5 and 6). zeboc_core has no copies. The track bench keeps the
490 kHz input moving through the hold and prints hold_drift_lsb, the largest change of the held
difference from just after TRK falls to the last decision; the project's row hold_drift holds it
to 0.25 LSB at every corner. Once the switch was drawn, its extraction coupled IN to OUT by 2.17
fF of finger wiring and the drift rose to 0.36 LSB at ss_cold. Switch copies cancelled it again
(0.0012 LSB) but would add 56 devices to every core deck, so zeboc_core carries three of the
kit's smallest metal finger capacitors from each input to the other side's top plate instead
("Design failures", note 26).

Case 2: the trim script's refusal rules reject healthy parts
------------------------------------------------------------

With exact arithmetic the SAR search leaves less than two units after the decision of weight 2,
so the last decision (weight 1) can only be 1 when every decision before it was, at a sum of
1032: in a sweep of the search over 0 to 1035 units it is 1 only above 1032. The trim ramp with
its injected offset reaches about 516 + 0.7 V / 1.68 mV + 64, about 996 units, so the last
decision never toggles, and a rule asking for flipping pairs on every decision refuses every
part. With comparator noise it toggles only after an earlier decision misread low, and least
squares then gives it about half a unit, which the +-10 % word rule refuses. Separately, a good
part with a delta of 128.5 gives pair differences alternating between 128 and 129, a residual of
0.5 LSB rms before any noise, which the 0.5 LSB residual rule refuses.

What the project does: the trim script (trim/odc_trim.tcl) fixes the last word at its nominal
value and exempts it from the pair-count and +-10 % rules, and sets the residual limit at 0.8
LSB, above quantization plus the permitted comparator noise. Its tests (bench trim_tests, row
trim_tests) include a healthy record with delta = 128.5 and the budgeted 0.19 LSB of comparator
noise, which gets twelve words.

"""weights: each group's and each offset half's weight, and Ct/Cu, measured on zeboc_core from
DC charge steps: the weight errors reported before trim (ZEBOC specification, Part 2).

Simulates zeboc_core alone (switches, array, 28 drivers, comparator held in reset) with X, TRK
and CMPCK from sources, inputs at 0 V differential and CM 0.9 V through 50 ohm: one transient
of 3.4 us, maximum time step 2 ns (the method and its numerics: benches/weights_meas.py, which
the model bench runs too, through benches/core_params.py). A run takes 30 s of ngspice at one
thread on the extracted array (12 s on the schematic array), 33 to 38 s through `signoff sim`
(tt, ss_cold, ff_hot). This bench holds the corners (row weights_in_range_corners); the 30
mismatch draws of the rows weights_in_range and werr_K are read from the model bench's runs,
which measure the same draws with this code for the model's parameters.

Prints, with weights in units normalised so that the twelve groups sum to 1032, as the trim
script normalises; decision k = 0 is the 480 group (X11), k = 11 the last 1 (X0):
  werr_K_units         weight of decision K minus its nominal, units (K = 0 .. 11)
  werr_max_pct         largest |error| / nominal of the twelve groups, %
  wa_units, wb_units   offset halves A and B, same units (nominal 63.5 and 64)
  ct_cu                Ct/Cu = 2 Vref 1032 / (sum of the twelve steps), Vref = VREFP - VREFN
  code_mv              one code 2u, mV
  swing_err_pct        full swing (the twelve groups from all 0 to all 1) against the sum of
                       the twelve steps, %: the second-order nonlinearity of the top plates
  step_mismatch_units  largest difference between a pin's toggling and return edge, units
  delvto_v             delvto of the core's TRKB inverter NMOS, V (the draw's fingerprint, F2)
and each weight as a comment. Exits non-zero when ngspice fails, a file or line is missing, or
a level has not settled (its last two 20 ns means differ by over SETTLE_PPM of its step).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import weights_meas as wm  # noqa: E402
import zeboc_run as zr  # noqa: E402

# 0.1 % of a step, a fiftieth of the weights_in_range row's 5 %; about 20 to 40 ppm is seen.
SETTLE_PPM = 1000


def main():
    c = zr.Corner()
    r = wm.measure(c)
    if not r["settle_ppm"] <= SETTLE_PPM:
        zr.die(f"a level moved by {r['settle_ppm']:.1f} ppm of its step between its last two "
               f"20 ns means (limit {SETTLE_PPM}): not settled, no figures")
    errs = [w - n for w, n in zip(r["weights"], wm.UNITS)]
    for k, (w, n) in enumerate(zip(r["weights"], wm.UNITS)):
        print(f"# decision {k:2d} ({wm.GROUP_PINS[k]:>3}): {w:9.4f} units, nominal {n}")
    print(f"# offset halves: A {r['wa']:.4f}, B {r['wb']:.4f} units, nominal "
          f"{wm.HALF_NOMINAL['A']:g} and {wm.HALF_NOMINAL['B']:g}")
    print(f"# held top-plate difference {r['held_mv']:.4f} mV; levels settled to "
          f"{r['settle_ppm']:.1f} ppm of their steps")
    for k, e in enumerate(errs):
        print(f"werr_{k}_units = {e:.4f}")
    print(f"werr_max_pct = {max(100 * abs(e) / n for e, n in zip(errs, wm.UNITS)):.4f}")
    print(f"wa_units = {r['wa']:.4f}")
    print(f"wb_units = {r['wb']:.4f}")
    print(f"ct_cu = {r['ct_cu']:.2f}")
    print(f"code_mv = {r['code_mv']:.5f}")
    print(f"swing_err_pct = {r['swing_err_pct']:.4f}")
    print(f"step_mismatch_units = {r['step_mismatch_units']:.5f}")
    print(f"delvto_v = {r['delvto_v']:.6e}")


if __name__ == "__main__":
    main()

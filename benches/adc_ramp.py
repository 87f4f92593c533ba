"""adc_ramp: the whole converter on transistors (zeboc_core) with its logic in d_cosim,
converting the 8-level ramp (-0.7, -0.5, ..., +0.7 V differential) and the two ends +-0.8 V,
one conversion a level, each after the input has settled. Input common mode 0.9 V, each input
through 50 ohm.

Simulated: power-down for 100 ns, release, one warm-up conversion at 0 V, then the 10 levels:
about 12.2 us of transient in one ngspice run (one thread), maximum time step T_MAX = 0.5 ns.
Before and after (signoff sim signoff/zeboc.toml adc_ramp --corner tt --samples 0 -j 1, extracted
array, on the tree of the commit that sets it, the machine shared with other runs):
  0.1 ns: 13.4 CPU-minutes; 0.5 ns: 4.3 CPU-minutes. The codes agree at 8 of the 11 levels and
  differ by one code at 0 V and +-0.1 V, which lie within a fraction of a code of a threshold
  (offset -0.5 code): inl_untrimmed_lsb 0.571 at 0.1 ns, 0.429 at 0.5 ns. A DC level does not
  care where its sample instant falls, which moves by up to 0.4 ns at 0.5 ns; a sine would.

Trim words: nominal (16 * w) until the model and the trim script exist; so this bench prints
inl_untrimmed_lsb (the project's row `convert`) and not yet inl_lsb or model_err_lsb.

Prints: inl_untrimmed_lsb (largest distance of a ramp level's corrected code from the line
through the codes of the first and last levels), range_ok (1 when -0.8 V and +0.8 V convert
unsaturated and in order), lsb_mv (one code, from the +-0.7 V codes), offset_lsb (the 0 V-
interpolated code against 512, from the endpoint line) and each level's code as a comment.
Writes adc_ramp.dat (top-plate difference, CMPCK, CMPP, TRK, VALID) in the run folder for the
datasheet's plots.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import zeboc_run as zr  # noqa: E402

RAMP = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]
LEVELS = [0.0, -0.8] + RAMP + [0.8]          # the first is the warm-up conversion
T_PD = 100.3e-9                                # PD falls between the edges at 62.5 and 125 ns
CM = 0.9
T_MAX = 0.5e-9     # maximum time step (see the header)


def main():
    c = zr.Corner()
    zr.compile_logic(c.dir)
    # Conversion n tracks in [t0 + n*T_CONV, t0 + n*T_CONV + 3.5 T_CLK); the input changes in
    # the previous conversion's hold phase, 479.7 ns before the next track starts (off the
    # clock edges, so that no source breakpoint meets a logic event).
    # t0 (the first conversion's start) is read back from the logic's report and checked.
    t_first = first_conversion_start()
    pts_p, pts_n = [(0.0, CM)], [(0.0, CM)]
    for n, v in enumerate(LEVELS):
        t_change = t_first + n * zr.T_CONV - 479.7e-9 if n else 0.0
        if n:
            pts_p += [(t_change, pts_p[-1][1]), (t_change + 1e-9, CM + v / 2)]
            pts_n += [(t_change, pts_n[-1][1]), (t_change + 1e-9, CM - v / 2)]
        else:
            pts_p, pts_n = [(0.0, CM + v / 2)], [(0.0, CM - v / 2)]
    t_stop = t_first + len(LEVELS) * zr.T_CONV + 2.5 * zr.T_CLK
    deck = zr.deck_head(c, "adc_ramp: whole converter, 8-level ramp and +-0.8 V")
    deck += "\n".join([
        f"Vpd pd 0 pwl(0 {{vdd}} {T_PD:.5e} {{vdd}} {T_PD + 0.2e-9:.5e} 0)",
        f"Vsp srcp 0 {zr.pwl(pts_p)}",
        f"Vsn srcn 0 {zr.pwl(pts_n)}",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        ".control",
        "set num_threads=1",
        "save v(valid) v(trk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.cmpck) v(xadc.cmpp)",
        f"tran 0.1n {t_stop:.4e} 0 {T_MAX:.1e}",
        # a few nodes for the datasheet's conversion plot (tools/plots.py)
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata adc_ramp.dat v(xadc.xcore.topp)-v(xadc.xcore.topn) v(xadc.cmpck) v(xadc.cmpp)"
        " v(trk) v(valid)",
        ".endc",
        ".end",
    ]) + "\n"
    text = zr.run_ngspice(c, deck, "adc_ramp.sp", "adc_ramp.log")
    codes = zr.parse_codes(text)
    if len(codes) != len(LEVELS):
        zr.die(f"expected {len(LEVELS)} codes, the logic printed {len(codes)}")

    # Each code's sample must fall in its own level's settled window.
    for n, (code, v) in enumerate(zip(codes, LEVELS)):
        start = t_first + n * zr.T_CONV
        if not start + 3.0 * zr.T_CLK < code["t_sample"] < start + 4.0 * zr.T_CLK:
            zr.die(f"conversion {n} sampled at {code['t_sample']*1e9:.1f} ns, "
                   f"expected about {(start + 3.5 * zr.T_CLK)*1e9:.1f} ns")
        print(f"# level {v:+.2f} V: DOUT {code['dout']:4d}  D {zr.raw_sum(code['d']):4d}  "
              f"(sampled at {code['t_sample']*1e9:.1f} ns)")
    by_level = {v: code for v, code in zip(LEVELS[1:], codes[1:])}
    ramp_codes = [by_level[v]["dout"] for v in RAMP]
    c0, c1 = ramp_codes[0], ramp_codes[-1]
    slope = (c1 - c0) / (RAMP[-1] - RAMP[0])
    inl = max(abs(code - (c0 + slope * (v - RAMP[0]))) for v, code in zip(RAMP, ramp_codes))
    lo, hi = by_level[-0.8], by_level[0.8]
    range_ok = int(0 < zr.raw_sum(lo["d"]) < zr.raw_sum(hi["d"]) < 1032
                   and 0 < lo["dout"] < c0 and c1 < hi["dout"] < 1023)
    lsb_mv = 1e3 / slope if slope > 0 else float("nan")
    offset = (c0 + slope * (0.0 - RAMP[0])) - 512
    print(f"inl_untrimmed_lsb = {inl:.3f}")
    print(f"range_ok = {range_ok}")
    print(f"lsb_mv = {lsb_mv:.4f}")
    print(f"offset_lsb = {offset:.2f}")


def first_conversion_start():
    """The first conversion after PD release starts two clock edges after release (the reset
    synchroniser) on the next rising edge: PD falls at 100 ns, between the edges at 62.5 and
    125 ns, so the synchroniser's output rises at 187.5 ns and cycle 0 begins at that edge.
    main() checks every sample time against this frame and fails if the logic differs."""
    edge_after_pd = (int(T_PD / zr.T_CLK) + 1) * zr.T_CLK
    return edge_after_pd + 1 * zr.T_CLK


if __name__ == "__main__":
    main()

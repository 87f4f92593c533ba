"""Figures of the track bench (benches/track.sp), from track.dat in $SIGNOFF_DIR.

One code 2u is measured on the array: the held difference falls by 2u*40 when X7 (40 units)
is set in conversion 2. The held difference is read 21.25 ns after TRK falls (TRK at 50 %
at 218.75 ns; TRKB has risen and both devices are off by then).

  step_err_lsb     conversion 1: input steps from -0.8 V to 0 V at the start of its track
                   phase; |held difference - 0 V| (an ideal sampler holds 0 V), in codes.
  sampler_sfdr_db  conversions 3..34: 15 cycles of a -1 dBFS sine in 32 samples (coherent);
                   DFT of the 32 held differences, no window; fundamental over the largest
                   other bin, DC excluded.
  hold_drift_lsb   the same conversions: largest |held difference(t) - held difference at the
                   read point| for t from the read point to 950 ns (cycle 15, last decision).
  sampler_hd2_dbc, sampler_hd3_dbc
                   the second and third harmonics of the same DFT against the fundamental, in
                   dBc (bins 2*15 and 3*15 folded into 32 samples: 2 and 13). The model takes
                   them (design review R3).
  lsb_mv           the measured code 2u.
  tg_stress_v      from stress.dat: the largest voltage across any two terminals (drain, gate,
                   source, body) of any MOS device of zeboc_tg (the P-side switch XSWP) over the
                   whole run, with the device and terminals that set it (design review R4). The
                   devices and their nodes are read from the cell's netlist, cells/zeboc_tg.spice;
                   a node that the deck did not save fails the bench.
"""
import os
import re
import sys

import numpy as np

TCV = 1e-6            # one conversion
T_READ = 240e-9       # read point in a conversion, 21.25 ns after TRK falls
T_LAST = 950e-9       # last decision (cycle 15)
N_SINE, FIRST_SINE, CYCLES = 32, 3, 15


def fail(message):
    print(f"track_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "track.dat")
    if not os.path.exists(path):
        fail(f"{path} is missing: the deck did not write its vectors")
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name.lower(): data[:, i] for i, name in enumerate(names)}
    try:
        t = column["time"]
        vd = column["v(xcore.topp)"] - column["v(xcore.topn)"]
    except KeyError as missing:
        fail(f"track.dat has no column {missing}; it has {names}")
    if t[-1] < (FIRST_SINE + N_SINE) * TCV * 0.999:
        fail(f"the run ends at {t[-1] * 1e6:.3f} us, short of {FIRST_SINE + N_SINE} conversions")

    def at(time):
        return float(np.interp(time, t, vd))

    two_u = (at(2 * TCV + 450e-9) - at(2 * TCV + 600e-9)) / 40
    if not 1.0e-3 < two_u < 2.5e-3:
        fail(f"the measured code 2u = {two_u * 1e3:.4f} mV is not that of this array")

    step_err = abs(at(1 * TCV + T_READ)) / two_u
    settled = at(2 * TCV + T_READ) / two_u

    held, drift = [], 0.0
    for k in range(FIRST_SINE, FIRST_SINE + N_SINE):
        start = k * TCV
        h = at(start + T_READ)
        held.append(h)
        inside = (t >= start + T_READ) & (t <= start + T_LAST)
        drift = max(drift, float(np.max(np.abs(vd[inside] - h))), abs(at(start + T_LAST) - h))
    spectrum = np.abs(np.fft.rfft(np.array(held)))
    spectrum[0] = 0.0
    if int(np.argmax(spectrum)) != CYCLES:
        fail(f"the largest bin is {int(np.argmax(spectrum))}, not the signal's bin {CYCLES}")
    spur_bin = int(np.argmax(np.delete(spectrum, CYCLES)))
    spur_bin += spur_bin >= CYCLES
    sfdr = 20 * np.log10(spectrum[CYCLES] / spectrum[spur_bin])
    amplitude = 2 * spectrum[CYCLES] / N_SINE

    hd = {h: 20 * np.log10(spectrum[fold(h * CYCLES)] / spectrum[CYCLES]) for h in (2, 3)}

    print(f"lsb_mv = {two_u * 1e3:.5f}")
    print(f"step_err_lsb = {step_err:.4f}")
    print(f"step_settled_lsb = {settled:.4f}")
    print(f"sampler_sfdr_db = {sfdr:.2f}")
    print(f"sampler_spur_bin = {spur_bin}")
    print(f"sampler_amplitude_v = {amplitude:.5f}")
    print(f"hold_drift_lsb = {drift / two_u:.4f}")
    print(f"sampler_hd2_dbc = {hd[2]:.2f}")
    print(f"sampler_hd3_dbc = {hd[3]:.2f}")
    stress(folder)


def fold(k):
    """DFT bin of frequency bin k after sampling N_SINE points (aliased into 0..N/2)."""
    k %= N_SINE
    return min(k, N_SINE - k)


# Ports of zeboc_tg and the nodes the track bench connects them to (XSWP, the P side).
PORT_NODES = {"in": "v(vinp)", "out": "v(xcore.topp)", "trk": "v(trk)",
              "trkb": "v(xcore.trkb)", "vdd": "v(vdd)", "vss": None}


def stress(folder):
    """Largest voltage across any two terminals of any MOS device of zeboc_tg (R4)."""
    cell = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "cells", "zeboc_tg.spice")
    devices = []
    for line in open(cell):
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and len(fields) > 5:
            if not re.match(r"sky130_fd_pr__[np]fet", fields[5]):
                fail(f"unexpected model in {cell}: {line.strip()}")
            devices.append((fields[0], [f.lower() for f in fields[1:5]]))
    if not devices:
        fail(f"no MOS device found in {cell}")
    path = os.path.join(folder, "stress.dat")
    if not os.path.exists(path):
        fail(f"{path} is missing: the deck did not write the switch's nodes")
    with open(path) as stream:
        names = [n.lower() for n in stream.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, i] for i, name in enumerate(names)}
    zero = np.zeros(len(data))

    def wave(node):
        key = PORT_NODES.get(node, f"v(xcore.xswp.{node})")
        if key is None:
            return zero
        if key not in column:
            fail(f"stress.dat has no column {key} for node {node} of zeboc_tg")
        return column[key]

    worst = (0.0, "", "")
    terms = "dgsb"
    for name, nodes in devices:
        waves = [wave(n) for n in nodes]
        for i in range(4):
            for j in range(i + 1, 4):
                v = float(np.max(np.abs(waves[i] - waves[j])))
                if v > worst[0]:
                    worst = (v, name, terms[i] + terms[j])
    print(f"# largest voltage across two terminals: {worst[0]:.3f} V, {worst[1]} ({worst[2]})")
    print(f"tg_stress_v = {worst[0]:.3f}")


if __name__ == "__main__":
    main()

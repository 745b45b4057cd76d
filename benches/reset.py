#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import coef as coefm  # noqa: E402
import rings  # noqa: E402
import spicerun as sr  # noqa: E402

RESET_FIRST = 10
RESET_SEARCH = 2    # search's reset before a kick
RING = 3            # clocks of ringing
MIN_RING = 0.2      # FS, first ring's peak
# The rings' trap stopped on its step at ss_cold; gear at reltol 1e-4 finds no operating point there.
FALLBACK = "method=gear reltol=1e-3 klu"


def residues(t, x1, x2, kicks, min_ring=MIN_RING):
    """Largest |x1| and |x2| (FS) at the kick clocks and the first ring's peak |x1|; a dead ring raises."""
    if len(kicks) < 2:
        raise coefm.MeasureError("two kicks are needed: the second follows the search's reset")
    r1 = coefm.sample(t, x1, kicks)
    r2 = coefm.sample(t, x2, kicks)
    ring = coefm.sample(t, x1, np.arange(kicks[0] + 1, kicks[0] + 1 + RING))
    peak = float(np.max(np.abs(ring)))
    if peak < min_ring:
        raise coefm.MeasureError(f"dead ring: x1 reached {peak:.4f} of full scale after the kick")
    return dict(x1=float(np.max(np.abs(r1))), x2=float(np.max(np.abs(r2))), ring=peak,
                x1_each=r1.tolist(), x2_each=r2.tolist())


def whole(t, end):
    """A record that stops short of its end raises: a stopped transient writes what it has."""
    if t[-1] < end - 1e-9:
        raise coefm.MeasureError(f"the record ends at {t[-1]:.4e} s, before {end:.4e} s")


def stopped_on_step(folder):
    try:
        with open(os.path.join(folder, "reset.log")) as f:
            return "Timestep too small" in f.read()
    except OSError:
        return False


def run_ring(folder, header, netlist, fields, run=sr.run):
    """The ring deck with the rings' settings, and once more on gear if trap stopped on its step;
    the settings it ran with"""
    for options in (rings.OPTIONS, FALLBACK):
        fields["OPTIONS"] = options
        text = sr.deck("reset residue", header, netlist, sr.body("ring.sp", fields))
        try:
            run(folder, "reset", text, ["ring_done"])
            return options
        except sr.BenchError:
            if options == FALLBACK or not stopped_on_step(folder):
                raise


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    folder = sr.env("SIGNOFF_DIR")
    fields, kicks, last = rings.ring_schedule([16, 16], reset_first=RESET_FIRST,
                                              reset_next=RESET_SEARCH, ring=RING)
    fields["TMAX"] = rings.TMAX
    fields["TSTOP"] = f"{coefm.clock_time(kicks[-1]) + 1e-9:.4e}"
    fields["PRINT_DEVICE"] = ""
    if run_ring(folder, header, netlist, fields) == FALLBACK:
        print("reset: the rings' trap stopped on its step; this ring ran on gear")
    rec = sr.read_table(os.path.join(folder, "ring.txt"))
    whole(rec["time"], float(fields["TSTOP"]))
    r = residues(rec["time"], rec["x1"], rec["x2"], kicks)
    for i, (a, b) in enumerate(zip(r["x1_each"], r["x2_each"])):
        print(f"kick{i}_x1_fs = {a:+.5f}")
        print(f"kick{i}_x2_fs = {b:+.5f}")
    print(f"ring_peak_fs = {r['ring']:.4f}")
    print(f"residue_x1_fs = {r['x1']:.5f}")
    print(f"residue_x2_fs = {r['x2']:.5f}")
    print(f"residue_fs = {max(r['x1'], r['x2']):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, coefm.MeasureError) as e:
        print(f"reset: {e}", file=sys.stderr)
        sys.exit(1)

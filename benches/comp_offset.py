#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_blocks as mb  # noqa: E402
import spicerun as sr  # noqa: E402

INSTANCES = 16


def main():
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    out = mb.comparator_offset(sr.env("SIGNOFF_DIR"), header, netlist, n=INSTANCES)
    for k in ("mean_v", "sigma_v", "three_sigma_v", "draws"):
        print(f"{k} = {out[k]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.BenchError, mb.MeasureError) as e:
        print(f"comp_offset: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Logic bench: the calibration logic (rtl/leyra_cal.sv) against the model, clock by clock."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.logic_vectors import (CaseError, check, compare, load_cases, read_trace,  # noqa: E402
                                 simulate, write_vectors)

RTL = [ROOT / "rtl" / "leyra_cal.sv", ROOT / "rtl" / "tb_leyra_cal.sv"]
BUILD_TIMEOUT_S = 120
RUN_TIMEOUT_S = 120


class BenchError(RuntimeError):
    pass


def build(out_dir: Path, top: str = "tb_leyra_cal", sources=RTL) -> Path:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for f in sources:
        if not f.exists():
            raise BenchError(f"missing {f}")
    out_dir.mkdir(parents=True, exist_ok=True)
    vvp = out_dir / f"{top}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", top] + [str(f) for f in sources]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("iverilog timed out")
    if p.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed:\n{p.stdout}{p.stderr}")
    return vvp


def run_case(vvp: Path, vec: Path, out: Path) -> str:
    if out.exists():
        out.unlink()
    try:
        p = subprocess.run(["vvp", "-n", str(vvp), f"+vec={vec}", f"+out={out}"],
                           capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{vec.name}: vvp timed out")
    text = p.stdout + p.stderr
    if p.returncode != 0 or not re.search(r"^done$", text, re.M):
        raise BenchError(f"{vec.name}: bench did not finish (exit {p.returncode}):\n{text}")
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cases", default=str(ROOT / "tests" / "cases" / "logic_cases.json"))
    ap.add_argument("--build", default=str(ROOT / "build" / "logic"))
    ap.add_argument("--only", nargs="*", help="run these cases only")
    ap.add_argument("--strict", action="store_true", help="exit 1 when a case missed")
    args = ap.parse_args(argv)
    out_dir = Path(args.build)
    try:
        data = load_cases(args.cases)
        T = int(data.get("T", 2))
        vvp = build(out_dir)
        (out_dir / "vec").mkdir(exist_ok=True)
        cases = [c for c in data["cases"] if not args.only or c["name"] in args.only]
        if not cases:
            raise BenchError("no case to run")
        failures = 0
        for case in cases:
            name = case["name"]
            model = simulate(case, T)
            vec = out_dir / "vec" / f"{name}.vec"
            trace = out_dir / "vec" / f"{name}.rtl"
            write_vectors(model["lines"], vec)
            text = run_case(vvp, vec, trace)
            m = re.search(r"^mismatches = (\d+)$", text, re.M)
            if m is None:
                raise BenchError(f"{name}: no mismatch count from the bench")
            rtl = read_trace(trace, len(model["lines"]))
            miss = compare(model["lines"], rtl)
            if int(m.group(1)) and not miss:
                raise BenchError(f"{name}: bench counted {m.group(1)} mismatches, trace shows none")
            miss += check(case, rtl)
            miss += [f"model: {x}" for x in check(case, model["lines"])]
            if miss:
                failures += 1
                print(f"case {name}: miss: " + "; ".join(miss))
            else:
                print(f"case {name}: pass")
        print(f"failures = {failures}")
    except (BenchError, CaseError, OSError) as e:
        print(f"logic bench cannot run: {e}", file=sys.stderr)
        return 2
    return 1 if (args.strict and failures) else 0


if __name__ == "__main__":
    sys.exit(main())

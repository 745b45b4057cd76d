#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_TIMEOUT_S = 2400
STA_TIMEOUT_S = 300
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchError(RuntimeError):
    pass


def slacks(text: str) -> tuple:
    """(setup, hold) in ns from one corner's sta.tcl output."""
    if not re.search(r"^sta done$", text, re.M):
        raise BenchError("the timing script did not finish")
    setup = re.findall(r"^worst slack max (\S+)$", text, re.M)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise BenchError("no single worst setup and hold slack in the timing report")
    try:
        return float(setup[0]), float(hold[0])
    except ValueError:
        raise BenchError(f"unreadable slack {setup[0]!r} or {hold[0]!r}")


def violations(text: str) -> int:
    """The detailed router's last violation count in its log."""
    n = re.findall(r"Number of violations = (\d+)\.?$", text, re.M)
    if not n:
        raise BenchError("no violation count in the detailed routing log")
    return int(n[-1])


def worst(per_corner: dict) -> tuple:
    """(worst setup, its corner, worst hold, its corner) over {corner: (setup, hold)}."""
    s = min(per_corner, key=lambda c: per_corner[c][0])
    h = min(per_corner, key=lambda c: per_corner[c][1])
    return per_corner[s][0], s, per_corner[h][1], h


def run(cmd, timeout, env=None, cwd=None):
    try:
        return subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=env, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} timed out after {timeout} s")


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").exists():
            raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        work.mkdir(parents=True, exist_ok=True)
        p = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                 f"WORK_HOME={work}", f"LEYRA_ROOT={ROOT}"], FLOW_TIMEOUT_S)
        (work / "flow.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise BenchError(f"the flow failed (exit {p.returncode}); see {work / 'flow.log'}")
        res = work / "results" / "ihp-sg13g2" / "leyra_cal" / "base"
        log = work / "logs" / "ihp-sg13g2" / "leyra_cal" / "base" / "5_2_route.log"
        if not log.exists():
            raise BenchError(f"missing {log}")
        drc = violations(log.read_text())
        lib_dir = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
        per = {}
        for corner, lib in CORNERS.items():
            env = dict(os.environ, LEYRA_ODB=str(res / "6_final.odb"), LEYRA_SDC=str(res / "6_final.sdc"),
                       LEYRA_SPEF=str(res / "6_final.spef"), LEYRA_LIB=str(lib_dir / lib))
            q = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], STA_TIMEOUT_S, env=env)
            (work / f"sta_{corner}.log").write_text(q.stdout + q.stderr)
            if q.returncode != 0:
                raise BenchError(f"timing at {corner} failed (exit {q.returncode})")
            per[corner] = slacks(q.stdout)
            print(f"{corner}: setup {per[corner][0]:.4f} ns, hold {per[corner][1]:.4f} ns")
        s, sc, h, hc = worst(per)
        print(f"setup_slack_ns = {s:.4f}")
        print(f"hold_slack_ns = {h:.4f}")
        print(f"route_violations = {drc}")
    except (BenchError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

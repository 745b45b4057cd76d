#!/usr/bin/env python3
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, build  # noqa: E402
RTL = [ROOT / "rtl" / "leyra_cal.sv", ROOT / "rtl" / "tb_leyra_reset.sv"]
OUTPUTS = ["trim4", "trim3", "trim2", "trim1", "trim0", "cal_done", "cal", "rst", "kick", "mode_bp",
           "win_end", "win_ok", "v_seen"]
CLOCKS = 80
TIMEOUT_S = 120
LINE = re.compile(r"^out (\d+) ([01xz]{5}) ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz])$")


def unknown_bits(text: str, clocks: int = CLOCKS) -> set:
    """Output bits unknown on some line of one case; lines 0 .. clocks-1 in order, then 'done'."""
    lines = [x for x in text.splitlines() if x.startswith("out")]
    if not re.search(r"^done$", text, re.M):
        raise BenchError("the bench did not finish")
    if len(lines) != clocks:
        raise BenchError(f"{len(lines)} output lines, {clocks} expected")
    bad = set()
    for i, line in enumerate(lines):
        m = LINE.match(line.strip())
        if m is None or int(m.group(1)) != i:
            raise BenchError(f"unreadable output line {line!r}")
        bits = m.group(2) + "".join(m.group(k) for k in range(3, 11))
        bad |= {name for name, b in zip(OUTPUTS, bits) if b in "xz"}
    return bad


def run_case(vvp: Path, en: int, mode: int, tp: int) -> set:
    try:
        p = subprocess.run(["vvp", "-n", str(vvp), f"+en={en}", f"+mode={mode}", f"+tp={tp}"],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("vvp timed out")
    if p.returncode != 0:
        raise BenchError(f"vvp exited {p.returncode}:\n{p.stdout}{p.stderr}")
    return unknown_bits(p.stdout)


def main() -> int:
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    try:
        vvp = build(out_dir, "tb_leyra_reset", RTL)
        bad = set()
        for en, mode, tp in itertools.product((0, 1), repeat=3):
            b = run_case(vvp, en, mode, tp)
            bad |= b
            names = ", ".join(n for n in OUTPUTS if n in b) or "none"
            print(f"case en={en} mode={mode} trim_preset={tp}: unknown {names}")
        print(f"unknown_outputs = {len(bad)}")
    except (BenchError, OSError) as e:
        print(f"logic_reset: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

from model.leyra_model import (CODE_MAX, EXPECTED_SIGNS, F_IF, FS, CalLogic, Coefficients, Controls,
                               Loop, leak_from_gain, resonance_hz, window_length,
                               with_untrimmed_error)

PINS = ("rst_n", "en", "mode", "trim_preset")
OUTS = ("trim", "cal_done", "cal", "rst", "kick", "mode_bp", "win_end", "win_ok", "v_seen")
COLUMNS = ("ck",) + PINS + ("v",) + OUTS
TONE_HZ = 10.02e6          # -6 dBFS, shorted in cal
TONE_FS = 0.5


class CaseError(ValueError):
    """A case or a trace that cannot be used."""


# COMPARATORS

class Stuck:
    def __init__(self, value):
        if value not in (0, 1):
            raise CaseError("stuck comparator value must be 0 or 1")
        self.v = +1 if value else -1

    def clock(self, ctl, u=0.0):
        return self.v


class Alternating:
    """A comparator toggling every clock, whatever the ring does."""
    def __init__(self):
        self.v = -1

    def clock(self, ctl, u=0.0):
        self.v = -self.v
        return self.v


def window_with_changes(W: int, nch: int) -> list:
    """+1, then the ideal + - - + pattern, its tail held or alternated to exactly nch sign changes."""
    if not 0 <= nch <= W - 1:
        raise CaseError(f"{nch} sign changes impossible in {W} samples")
    ideal = [EXPECTED_SIGNS[j % 4] for j in range(W)]
    for p in range(W, 0, -1):
        for tail in ("hold", "alternate"):
            s = ideal[:p]
            while len(s) < W:
                s.append(s[-1] if tail == "hold" else -s[-1])
            if sum(1 for j in range(1, W) if s[j] != s[j - 1]) == nch:
                return s
    raise CaseError(f"cannot build {nch} sign changes in {W} samples")


def scripted_window(spec: dict, T: int) -> list:
    """One window's samples from a case: k (step), changes, flip (indices inverted), first (-1 at 0)."""
    if "k" not in spec:
        raise CaseError("scripted window needs its step k")
    W = window_length(int(spec["k"]), T)
    if "changes" in spec:
        s = window_with_changes(W, int(spec["changes"]))
    else:
        s = [EXPECTED_SIGNS[j % 4] for j in range(W)]
    for j in spec.get("flip", []):
        if not 0 <= j < W:
            raise CaseError(f"flip index {j} outside the window")
        s[j] = -s[j]
    if spec.get("first", +1) == -1:
        s[0] = -1
    unknown = set(spec) - {"k", "changes", "flip", "first", "about"}
    if unknown:
        raise CaseError(f"unknown window keys {sorted(unknown)}")
    return s


class ScriptedRing:
    """Answers each kick with a given window; kicks beyond the list and samples beyond a window ring ideally."""
    def __init__(self, windows):
        self.windows = windows
        self.prev = Controls()
        self.kicks, self.j, self.seq = 0, None, None
        self.v = -1

    def clock(self, ctl, u=0.0):
        p = self.prev
        if p.rst:
            self.j = None
        elif p.kick:
            self.seq = self.windows[self.kicks] if self.kicks < len(self.windows) else None
            self.kicks += 1
            self.j = 0
        elif self.j is not None:
            self.j += 1
        if self.j is None:
            self.v = -1
        elif self.seq is not None and self.j < len(self.seq):
            self.v = self.seq[self.j]
        else:
            self.v = EXPECTED_SIGNS[self.j % 4]
        self.prev = ctl
        return self.v


def ring_coefficients(spec: dict) -> Coefficients:
    """The model's loop at an untrimmed error, leaks from an OTA gain, offset as a fraction of the kick."""
    base = Coefficients()
    gain_db = float(spec.get("gain_db", 70.0))
    base = replace(base, leak1=leak_from_gain(gain_db, 2.8), leak2=leak_from_gain(gain_db, 1.0),
                   offset=float(spec.get("offset_of_kick", 0.0)) * base.a_dac)
    return with_untrimmed_error(float(spec["error_khz"]) * 1e3, base)


def make_comparator(spec: dict, T: int):
    kind = spec.get("kind")
    if kind == "ring":
        if "error_khz" not in spec:
            raise CaseError("ring comparator needs error_khz")
        return Loop(ring_coefficients(spec), int(spec.get("kick_sign", +1)),
                    float(spec.get("reset_residue", 0.0)))
    if kind == "stuck":
        return Stuck(spec.get("value"))
    if kind == "alternating":
        return Alternating()
    if kind == "windows":
        return ScriptedRing([scripted_window(w, T) for w in spec.get("windows", [])])
    raise CaseError(f"unknown comparator kind {kind!r}")


# CASES

def load_cases(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise CaseError(f"cannot read {path}: {e}") from e
    cases = data.get("cases")
    if not isinstance(cases, list) or not cases:
        raise CaseError(f"{path}: no cases")
    names = set()
    for c in cases:
        for key in ("name", "lines", "comparator", "expect"):
            if key not in c:
                raise CaseError(f"case {c.get('name', '?')}: missing {key}")
        if c["name"] in names:
            raise CaseError(f"case {c['name']} twice")
        names.add(c["name"])
    return data


def _segments(case):
    comp = case["comparator"]
    segs = comp if isinstance(comp, list) else [dict(comp, **{"from": 0})]
    if segs[0].get("from", 0) != 0:
        raise CaseError(f"case {case['name']}: the first comparator must start at line 0")
    return segs


def simulate(case: dict, T: int = 2) -> dict:
    """Run the model's logic against the case's comparator; returns the lines and the windows."""
    n_lines = int(case["lines"])
    events = {}
    for ev in case.get("events", []):
        if len(ev) != 3 or ev[1] not in PINS + ("clock",) or ev[2] not in (0, 1):
            raise CaseError(f"case {case['name']}: bad event {ev!r}")
        if not 0 <= ev[0] < n_lines:
            raise CaseError(f"case {case['name']}: event {ev!r} outside the run")
        events.setdefault(int(ev[0]), []).append((ev[1], ev[2]))
    segs = _segments(case)
    comps = {int(s.get("from", 0)): make_comparator(s, T) for s in segs}
    logic = CalLogic(T=T)
    pins = dict(rst_n=0, en=0, mode=0, trim_preset=0)
    clock_on = 1
    comp = comps[0]
    lines = []
    for n in range(n_lines):
        for name, val in events.get(n, []):
            if name == "clock":
                clock_on = val
            else:
                pins[name] = val
        if n in comps and n > 0:
            new = comps[n]
            new.prev = getattr(comp, "prev", Controls())
            comp = new
        v = 1 if comp.v > 0 else 0
        logic.set_pins(**pins)
        if clock_on:
            logic.edge(v)
            u = TONE_FS * math.sin(2 * math.pi * TONE_HZ / FS * n)
            comp.clock(logic.controls(), u)
        line = dict(ck=clock_on, v=v, **pins)
        line.update(logic.outputs())
        lines.append(line)
    return dict(lines=lines, windows=logic.windows)


def write_vectors(lines: list, path) -> None:
    with open(path, "w") as f:
        for ln in lines:
            f.write(" ".join(str(int(ln[c])) for c in COLUMNS) + "\n")


def read_trace(path, n_lines: int) -> list:
    """The RTL's outputs, one line per vector line; a missing, short or garbled trace raises."""
    path = Path(path)
    if not path.exists():
        raise CaseError(f"no RTL trace {path}")
    out = []
    for i, text in enumerate(path.read_text().split("\n")):
        if not text.strip():
            continue
        f = text.split()
        if len(f) != 1 + len(OUTS) or f[0] != str(len(out)):
            raise CaseError(f"{path}: garbled line {i + 1}: {text!r}")
        out.append({k: (int(x) if x.lstrip("-").isdigit() else x) for k, x in zip(OUTS, f[1:])})
    if len(out) != n_lines:
        raise CaseError(f"{path}: {len(out)} lines, {n_lines} expected")
    return out


# JUDGING

def compare(model_lines: list, rtl: list, limit: int = 3) -> list:
    """Lines where the RTL differs from the model (or is unknown)."""
    if len(model_lines) != len(rtl):
        return [f"RTL gave {len(rtl)} lines, model {len(model_lines)}"]
    miss = []
    for n, (m, r) in enumerate(zip(model_lines, rtl)):
        bad = [k for k in OUTS if r[k] != m[k]]
        if bad:
            miss.append(f"line {n}: " + ", ".join(f"{k} {r[k]} (model {m[k]})" for k in bad))
    if len(miss) > limit:
        miss = miss[:limit] + [f"... {len(miss) - limit} more lines differ"]
    return miss


def best_code(coef: Coefficients) -> int:
    return min(range(CODE_MAX + 1), key=lambda c: abs(resonance_hz(coef, c) - F_IF))


def check(case: dict, outs: list) -> list:
    """The case's own expectations on a trace of outputs (the RTL's or the model's)."""
    e = case["expect"]
    miss = []
    known = {"final", "rises", "windows_ok", "codes", "low", "high", "at", "same", "near_best", "about"}
    if set(e) - known:
        raise CaseError(f"case {case['name']}: unknown expectations {sorted(set(e) - known)}")
    last = outs[-1]
    for k, want in e.get("final", {}).items():
        if last[k] != want:
            miss.append(f"final {k} = {last[k]}, expected {want}")
    for k, want in e.get("rises", {}).items():
        got = [n for n in range(1, len(outs)) if outs[n][k] == 1 and outs[n - 1][k] == 0]
        if got != want:
            miss.append(f"{k} rises at lines {got}, expected {want}")
    ends = [n for n, o in enumerate(outs) if o["win_end"] == 1]
    if "windows_ok" in e:
        got = [outs[n]["win_ok"] for n in ends]
        if got != e["windows_ok"]:
            miss.append(f"window validity {got}, expected {e['windows_ok']}")
    if "codes" in e:
        got = [outs[n]["trim"] for n in ends]
        if got != e["codes"]:
            miss.append(f"codes after each window {got}, expected {e['codes']}")
    for level, key in ((0, "low"), (1, "high")):
        for k, spans in e.get(key, {}).items():
            for a, b in spans:
                bad = [n for n in range(a, b + 1) if outs[n][k] != level]
                if bad:
                    miss.append(f"{k} not {level} on lines {a}..{b} (first at {bad[0]})")
    for n, vals in e.get("at", {}).items():
        for k, want in vals.items():
            if outs[int(n)][k] != want:
                miss.append(f"line {n}: {k} = {outs[int(n)][k]}, expected {want}")
    for k, a, b in e.get("same", []):
        if outs[a][k] != outs[b][k]:
            miss.append(f"{k} on line {b} = {outs[b][k]}, line {a} had {outs[a][k]}")
    if e.get("near_best"):
        coef = ring_coefficients(_segments(case)[0])
        best = best_code(coef)
        if abs(last["trim"] - best) > 1:
            miss.append(f"final code {last['trim']}, best code {best}")
    return miss


def window_table(windows) -> str:
    return "; ".join(f"k{w.k} {w.code_before}->{w.code_after} m02 {w.m02} m13 {w.m13} nch {w.nch}"
                     f"{'' if w.valid else ' invalid'}" for w in windows)


if __name__ == "__main__":  # the model's windows, every case
    import sys
    data = load_cases(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/logic_cases.json")
    for case in data["cases"]:
        r = simulate(case, int(data.get("T", 2)))
        print(f"{case['name']}: {window_table(r['windows'])}")
        for m in check(case, r["lines"]):
            print(f"    model miss: {m}")

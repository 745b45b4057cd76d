import numpy as np

T_CLK = 25e-9
PHI1_RISE = 0.55e-9
READ_OUT = 20e-9
READ_BS = -0.3e-9
DIGITAL = ["bs", "v_seen", "win_end", "win_ok", "cal_done", "kick", "t4", "t3", "t2", "t1", "t0"]


class MeasureError(ValueError):
    pass


def digital_at(rec, name, times, vdd):
    y = np.interp(times, rec["time"], rec[name])
    mid = np.abs(y - vdd / 2) < 0.25 * vdd
    if np.any(mid):
        raise MeasureError(f"{name} sits between the rails at a read point ({y[mid][0]:.3f} V)")
    return (y > vdd / 2).astype(int)


def clocks_of(rec, vdd, first, last):
    """Per clock n in [first, last): the logic's outputs after edge n, and bs just before it."""
    for name in ["time", "x1", "x2"] + DIGITAL:
        if name not in rec:
            raise MeasureError(f"record has no column {name}")
    n = np.arange(first, last)
    t_edge = PHI1_RISE + n * T_CLK
    if t_edge[0] + READ_BS < rec["time"][0] or t_edge[-1] + READ_OUT > rec["time"][-1]:
        raise MeasureError("the record does not cover the clocks asked for")
    out = {k: digital_at(rec, k, t_edge + READ_OUT, vdd) for k in DIGITAL if k != "bs"}
    out["bs_before"] = digital_at(rec, "bs", t_edge + READ_BS, vdd)
    out["code"] = 16 * out["t4"] + 8 * out["t3"] + 4 * out["t2"] + 2 * out["t1"] + out["t0"]
    out["n"] = n
    return out


def windows(cl):
    """Windows in order: dict(clock, ok, code_before, code_after, decision, step)."""
    res = []
    step, retried = 0, False
    for i in np.where(cl["win_end"] == 1)[0]:
        if i == 0:
            raise MeasureError("a window ends at the first clock read: start the read earlier")
        before, after = int(cl["code"][i - 1]), int(cl["code"][i])
        ok = bool(cl["win_ok"][i])
        res.append(dict(clock=int(cl["n"][i]), ok=ok, code_before=before, code_after=after,
                        decision=int(np.sign(after - before)) if ok else 0, step=step))
        if ok:
            step, retried = step + 1, False
        elif not retried:
            retried = True
        else:
            break
    return res


def steps(wins):
    """The last window of each step (a retried step's second window), in step order."""
    out = {}
    for w in wins:
        out[w["step"]] = w
    return [out[k] for k in sorted(out)]


def decisions_matched(wins, model_windows, count=2):
    """How many of the first count steps end in a valid window with the model's decision."""
    ts = steps(wins)
    ms = steps([dict(step=w["k"], ok=w["valid"], decision=w["decision"]) for w in model_windows])
    matched = 0
    for k in range(count):
        if k < len(ts) and k < len(ms) and ts[k]["ok"] and ms[k]["ok"] and ts[k]["decision"] == ms[k]["decision"]:
            matched += 1
    return matched


def v_sampling_differences(cl, from_index=2):
    """Clocks at which the v that the logic registered differs from the latch's v before the edge."""
    return int(np.sum(cl["v_seen"][from_index:] != cl["bs_before"][from_index:]))


def peak_swing(rec, t_from, t_to):
    """Largest |x1| or |x2| between t_from and t_to: (peak V, which, peak x1, peak x2)."""
    sel = (rec["time"] >= t_from) & (rec["time"] <= t_to)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("no record in the conversion interval")
    p1 = float(np.max(np.abs(rec["x1"][sel])))
    p2 = float(np.max(np.abs(rec["x2"][sel])))
    return (p1, "x1", p1, p2) if p1 >= p2 else (p2, "x2", p1, p2)


def toggles(bits):
    return int(np.sum(np.abs(np.diff(np.asarray(bits)))))

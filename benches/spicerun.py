import os
import re
import subprocess
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["int1", "int2", "leyra_core"]
NGSPICE_TIMEOUT_S = 3 * 3600  # a hang fails

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this bench through the sign-off tool")
    return v


def spiceinit(folder):
    """ngspice start-up file: one thread, the kit's device models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, m)
        if not os.path.exists(path):
            raise BenchError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    # written whole and renamed: ngspice runs started side by side in one folder (the model bench)
    # must never read a file another run has just truncated
    path = os.path.join(folder, ".spiceinit")
    tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)


def body(name, params):
    """A bench body from benches/NAME.sp with {{KEY}} fields filled from params."""
    with open(os.path.join(ROOT, "benches", name)) as f:
        text = f.read()
    for k, v in params.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = re.findall(r"\{\{[A-Z0-9_]+\}\}", text)
    if left:
        raise BenchError(f"{name}: unfilled fields {sorted(set(left))}")
    return text  # $ROOT kept for inline()


_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.M | re.I)


def inline(text, depth=0):
    """Each `.include $ROOT/PATH` line as that file's text, and $ROOT as the project's root."""
    if depth > 4:
        raise BenchError("includes nested too deep")

    def one(m):
        path = os.path.join(ROOT, m.group(1))
        if not os.path.exists(path):
            raise BenchError(f"missing include {path}")
        return inline(open(path).read(), depth + 1)

    return _INCLUDE.sub(one, text).replace("$ROOT", ROOT)


def deck(title, header, netlist, text):
    """Whole deck: title, corner header, leaf cells, levels above, bench body."""
    cells = open(netlist).read()
    parts = [f"* {title}", open(header).read(), cells]
    for lv in LEVELS:
        # drawn level, extracted
        if re.search(rf"^\s*\.subckt\s+{lv}\s", cells, re.M | re.I):
            continue
        parts.append(open(os.path.join(ROOT, "cells", f"{lv}.sp")).read())
    parts.append(inline(text))
    return "\n".join(parts)


def run(folder, name, text, expect):
    """Run NAME.sp in folder; the echoed figures, each of expect required."""
    folder = os.path.abspath(folder)
    spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError as e:
        raise BenchError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{name}: ngspice timed out") from e
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(r.stdout + "\n--- stderr\n" + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {r.returncode}; see {name}.log")
    errs = [ln for ln in (r.stdout + r.stderr).splitlines()
            if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()]
    if errs:
        raise BenchError(f"{name}: ngspice reported: {errs[0]}")
    figs = parse(r.stdout)
    missing = [k for k in expect if k not in figs]
    if missing:
        raise BenchError(f"{name}: no figure for {missing}; see {name}.log")
    return figs


def parse(text):
    """'name = number' lines to a dict; a value that is not a number raises."""
    out = {}
    for ln in text.splitlines():
        m = _LINE.match(ln)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError as e:
            raise BenchError(f"unparsed figure line: {ln.strip()}") from e
    return out


def read_table(path, ncols=None):
    """wrdata output (header line of names with wr_vecnames, then rows): dict of column lists."""
    import numpy as np

    if not os.path.exists(path):
        raise BenchError(f"missing simulation output {path}")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise BenchError(f"{path}: unparsed row ({e})") from e
    if data.size == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape} rows for {len(names)} names")
    if ncols is not None and len(names) != ncols:
        raise BenchError(f"{path}: {len(names)} columns, {ncols} expected")
    return {n: data[:, i] for i, n in enumerate(names)}

"""The blocks part of bench/rafter_bench.py computed once for the same inputs.

signoff runs the `blocks` bench and the `lane` bench at the same corner side by side, and the
lane first does all that the blocks bench does (the fit of the model from the corner's block
decks, the model and Verilator builds, the training, the timing sweeps, the error rate and
GetWave checks, the short-channel front end): about 5.6 CPU minutes at tt. Here the first of
the two computes that part and stores its result; the other waits on a lock and reuses it.

The key is a SHA-256 of everything the blocks part depends on (key_inputs()):
- the text of $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the run folder's path and the comment
  lines taken out (signoff names the bench in the netlist's first comment), and
  the size and time of each file that the header includes (the corner's model cards);
- the corner's settings (corner, vdd, wire_th);
- every file under spice/ (the parents and the leaves), bench/, model/, rtl/ and tb/ (the code
  of the benches, the model, its fit and the logic), signoff/rafter.toml,
  signoff/rafter.limits.toml and tests/cases/model/ (read by bench/reach_frontend.py), by
  their path relative to the project's root and their bytes;
- the Python version and the tools that the part runs (ngspice, verilator, make, c++: path,
  size and time).
A planted fault (signoff patches a copy of the project) changes one of these files, so its run
misses the cache. The cache lives under build/blocks-cache/ of the root that the bench runs
from (a fault's copy has its own), is never committed, and holds a folder a key:
    result.json     the printed lines, the figures and the part's result (the loop)
    files/          the model (.ami, pulse file, library) and the training trace
    logic_build/    the logic's Verilator build (its binary and stamp; tb/logic_bench.py
                    reuses a build only where its stamp matches its sources)
    manifest.json   written last: the key and the SHA-256 of result.json and of each file.
A folder without a manifest, with another key, or whose files do not match it is broken: it is
removed and the part is computed again (a bad cache is never a pass). A part that fails stores
nothing. RAFTER_BLOCKS_CACHE=0 turns the cache off (the part is computed).
"""
import contextlib
import fcntl
import hashlib
import io
import json
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

VERSION = "rafter-blocks-cache-1"
KEY_DIRS = ("spice", "bench", "model", "rtl", "tb", os.path.join("tests", "cases", "model"))
KEY_FILES = (os.path.join("signoff", "rafter.toml"), os.path.join("signoff", "rafter.limits.toml"))
TOOLS = ("ngspice", "verilator", "make", "c++", "g++")
# the loop's files that the lane reads, stored under files/ and copied into the reusing run
LOOP_FILES = ("ami", "channel", "so", "trace")
# the scalars of the timing window (noise on) that the lane reads (lane_phase_in_window)
TIMING_KEYS = ("phase0", "errors0", "lo", "hi", "width", "step")


def cache_root(root=ROOT):
    return os.path.join(root, "build", "blocks-cache")


def _files(root):
    out = []
    for d in KEY_DIRS:
        top = os.path.join(root, d)
        if not os.path.isdir(top):
            raise OSError(f"no folder {top} (an input of the blocks part)")
        for base, dirs, files in os.walk(top):
            dirs[:] = sorted(x for x in dirs if x != "__pycache__" and not x.startswith("."))
            for f in sorted(files):
                if f.endswith((".pyc", ".pyo")) or f.startswith("."):
                    continue
                out.append(os.path.relpath(os.path.join(base, f), root))
    for f in KEY_FILES:
        if not os.path.isfile(os.path.join(root, f)):
            raise OSError(f"no file {os.path.join(root, f)} (an input of the blocks part)")
        out.append(f)
    return out


def _without_run(text, run_dir):
    """The text with the run folder's path taken out, and without its comment lines (signoff
    names the bench in the netlist's first line: `* The cells of bench blocks`)."""
    for p in {run_dir, os.path.abspath(run_dir), os.path.realpath(run_dir)}:
        text = text.replace(p.rstrip("/"), "<run>")
    return "\n".join(x for x in text.splitlines() if not x.lstrip().startswith("*"))


def _stat(path):
    st = os.stat(path)
    return f"{path} {st.st_size} {st.st_mtime_ns}"


def key_inputs(root, ctx):
    """(label, text or bytes) of each input of the blocks part (module docstring)."""
    items = [("version", VERSION)]
    for name in ("corner", "vdd", "wire_th"):
        items.append((f"setting {name}", repr(ctx[name])))
    for name in ("header", "netlist"):
        with open(ctx[name]) as f:
            text = f.read()
        items.append((name, _without_run(text, ctx["dir"])))
        if name == "header":
            for line in text.splitlines():
                parts = line.split()
                if len(parts) >= 2 and parts[0].lower() in (".include", ".lib"):
                    p = parts[1].strip("'\"")
                    items.append(("header include", _stat(p) if os.path.exists(p) else
                                  f"{p} missing"))
    for rel in _files(root):
        with open(os.path.join(root, rel), "rb") as f:
            items.append((f"file {rel}", f.read()))
    items.append(("python", sys.version))
    for t in TOOLS:
        p = shutil.which(t)
        items.append((f"tool {t}", _stat(os.path.realpath(p)) if p else "absent"))
    return items


def cache_key(root, ctx):
    h = hashlib.sha256()
    for label, value in key_inputs(root, ctx):
        data = value if isinstance(value, bytes) else value.encode()
        h.update(label.encode() + b"\0" + str(len(data)).encode() + b"\0" + data)
    return h.hexdigest()


def _sha(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


class _Tee(io.TextIOBase):
    """sys.stdout that also keeps what is printed."""

    def __init__(self, out):
        self.out, self.text = out, []

    def write(self, s):
        self.text.append(s)
        return self.out.write(s)

    def flush(self):
        self.out.flush()


def _jsonable(loop):
    keep = {k: loop[k] for k in ("trained", "train", "figures", "from")}
    t = loop.get("timing")
    keep["timing"] = None if t is None else {"noise": {k: float(t["noise"][k])
                                                       for k in TIMING_KEYS
                                                       if k in t["noise"]}}
    return keep


def _load(cdir, key):
    """The stored result, or (None, why) when the folder is absent or broken."""
    man = os.path.join(cdir, "manifest.json")
    if not os.path.isdir(cdir):
        return None, "absent"
    try:
        with open(man) as f:
            m = json.load(f)
        if m.get("key") != key or m.get("version") != VERSION:
            return None, "its manifest names another key"
        for rel, sha in m["files"].items():
            p = os.path.join(cdir, rel)
            if not os.path.isfile(p) or _sha(p) != sha:
                return None, f"{rel} missing or changed"
        with open(os.path.join(cdir, "result.json")) as f:
            res = json.load(f)
        if not res.get("lines") or not res.get("loop"):
            return None, "result.json holds no result"
        return res, m
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        return None, f"unreadable ({e})"


def _store(cdir, key, lines, loop, ctx, bench):
    files = os.path.join(cdir, "files")
    os.makedirs(files, exist_ok=True)
    rel = {}
    for k in LOOP_FILES:
        dst = os.path.join(files, os.path.basename(loop[k]))
        shutil.copy2(loop[k], dst)
        rel[k] = os.path.relpath(dst, cdir)
    # the logic's build: its binary and stamp are all that tb/logic_bench.py reuses
    obj = os.path.join(cdir, "logic_build", "obj")
    for name in os.listdir(obj):
        if name != "rafter_tb":
            p = os.path.join(obj, name)
            shutil.rmtree(p) if os.path.isdir(p) else os.remove(p)
    res = {"lines": lines, "loop": _jsonable(loop), "files": rel, "bench": bench,
           "dir": ctx["dir"], "key": key}
    with open(os.path.join(cdir, "result.json"), "w") as f:
        json.dump(res, f)
    stored = ["result.json"] + list(rel.values()) + [
        os.path.join("logic_build", "stamp"), os.path.join("logic_build", "obj", "rafter_tb")]
    man = {"version": VERSION, "key": key, "bench": bench, "dir": ctx["dir"],
           "files": {p: _sha(os.path.join(cdir, p)) for p in stored}}
    tmp = os.path.join(cdir, "manifest.json.tmp")
    with open(tmp, "w") as f:
        json.dump(man, f, indent=1)
    os.replace(tmp, os.path.join(cdir, "manifest.json"))


def _reuse(res, cdir, key, ctx, figures, out, say):
    """Print the stored lines (every figure, the same values; each `from:` says where it was
    computed), copy the model's files into this run folder, and return the loop."""
    where = (f"computed by the {res['bench']} bench's run {res['dir']} at the same inputs "
             f"(blocks cache key {key[:16]})")
    say(f"blocks part reused: every figure up to the lane's own was {where}; stored in "
        f"build/blocks-cache/{key}")
    for line in "".join(res["lines"]).splitlines():
        if line.startswith("from: "):
            print(f"from: [{where}] {line[6:]}", flush=True)
        elif not line.startswith("progress"):
            print(line, flush=True)
    loop = dict(res["loop"])
    for k, v in loop["figures"].items():
        figures[k] = v
    # the figures printed outside the loop's own dict (front end, channel, training, timing,
    # error rate, short channel): read back from the printed lines
    for line in "".join(res["lines"]).splitlines():
        if " = " in line and not line.startswith(("from:", "#", "progress")):
            name, _, value = line.partition(" = ")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    mine = os.path.join(ctx["dir"], "blocks_reused")
    os.makedirs(mine, exist_ok=True)
    for k in LOOP_FILES:
        dst = os.path.join(mine, os.path.basename(res["files"][k]))
        shutil.copy2(os.path.join(cdir, res["files"][k]), dst)
        loop[k] = dst
    loop["build"] = os.path.join(cdir, "logic_build")
    say(f"blocks part reused: the model files copied into {mine}; the logic's build "
        f"{loop['build']}")
    return loop


def shared_blocks(ctx, figures, compute, bench, out, say, root=ROOT):
    """compute(ctx, figures) -> loop, done once for the inputs of key_inputs(): the first
    bench to take the key's lock computes and stores; a bench that finds a whole result reuses
    it; one that finds a broken one removes it and computes."""
    if ctx.get("behavioural") or os.environ.get("RAFTER_BLOCKS_CACHE") == "0":
        return compute(ctx, figures)
    key = cache_key(root, ctx)
    top = cache_root(root)
    os.makedirs(top, exist_ok=True)
    cdir = os.path.join(top, key)
    with open(os.path.join(top, key + ".lock"), "w") as lk:
        try:
            fcntl.flock(lk, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            say(f"blocks part: another bench computes it at the same inputs (blocks cache key "
                f"{key[:16]}): waiting for its result")
            fcntl.flock(lk, fcntl.LOCK_EX)
        res, why = _load(cdir, key)
        if res is not None:
            return _reuse(res, cdir, key, ctx, figures, out, say)
        if why != "absent":
            say(f"blocks part: the cache of key {key[:16]} is broken ({why}): removed, computed "
                f"again")
        shutil.rmtree(cdir, ignore_errors=True)
        os.makedirs(cdir)
        ctx = dict(ctx, logic_build=os.path.join(cdir, "logic_build"))
        tee = _Tee(sys.stdout)
        try:
            with contextlib.redirect_stdout(tee):
                loop = compute(ctx, figures)
        except BaseException:
            shutil.rmtree(cdir, ignore_errors=True)        # a failed part stores nothing
            raise
        try:
            if os.path.realpath(loop["build"]) != os.path.realpath(ctx["logic_build"]):
                raise OSError(f"the logic was built in {loop['build']}, not in the cache")
            _store(cdir, key, tee.text, loop, ctx, bench)
        except (OSError, KeyError, TypeError, ValueError) as e:
            # this run's figures stand; the manifest is written last, so the other bench
            # finds none and computes its own
            say(f"blocks part computed here; NOT stored for the other bench ({e}): it "
                f"computes its own")
            return loop
        say(f"blocks part computed here and stored for the other bench at the same inputs "
            f"(blocks cache key {key[:16]})")
        return loop

"""One way to write and run an ngspice deck, for every bench and the characterizer.

Batch mode with `-n`: no user init file, so a developer's ~/.spiceinit cannot change a result that
CI (empty HOME) would not see. No clock limit: a run is bounded by the deck itself (stop time,
ngspice's Newton iteration limits itl1/itl2/itl4 and its smallest time step, past which it aborts
with "timestep too small").

One thread a run: this ngspice is built with OpenMP and runs two threads unless the deck says
`set num_threads=1` (OMP_NUM_THREADS is ignored); the second thread bought no wall time and cost up
to 50 % more CPU. Every deck's .control starts with it (`control`), and the runner refuses a deck
without it."""
import hashlib
import os
import re
from pathlib import Path

from ..checks.tools import require, run
from .models import library

THREADS = "set num_threads=1"
COUNT_ENV = "ZIPRET_NGSPICE_COUNT"      # a file: one line a run, appended (zipret.meter counts them)


def _count(kind: str, what):
    f = os.environ.get(COUNT_ENV)
    if f:
        with open(f, "a") as fh:       # one short append a run: whole lines from parallel workers
            fh.write(f"{kind} {what}\n")


def lib(proc: str) -> str:
    """The model library line of a deck: the kit's section `proc`, read alone (sim.models)."""
    return f".lib {library(proc)} {proc}"


def control(commands) -> list[str]:
    """A deck's .control block (one thread, then the commands) and its end."""
    return [".control", THREADS, *commands, "quit", ".endc", ".end"]


def check_deck(text: str, where="deck"):
    if f"\n.control\n{THREADS}\n" not in text:
        raise ValueError(f"{where}: its .control does not start with '{THREADS}' (write it with sim.spice.control)")


def ngspice(deck: Path, log: Path | None = None):
    """Run one deck in its own folder; returns the finished process (stdout holds prints and meas)."""
    require("ngspice")
    deck = Path(deck)
    check_deck(deck.read_text(), deck)
    _count("batch", deck)
    return run(["ngspice", "-n", "-b", str(deck)], cwd=deck.parent, log=log or deck.with_suffix(".log"))


def _key(work: Path, text: str) -> str:
    """The deck and every file it .includes (a netlist re-extracted to the same path is another
    deck): what a cached run must match."""
    h = hashlib.sha256(text.encode())
    for m in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I):
        inc = Path(m.group(1).strip("'\""))
        inc = inc if inc.is_absolute() else work / inc
        h.update(inc.read_bytes() if inc.exists() else b"missing")
    return h.hexdigest()


def cached(work: Path, tag: str, text: str) -> str:
    """Write <tag>.spice in work and run it; a deck already run, with the same text and the same
    included files, is not run again (its log is the result)."""
    f, log, key = work / f"{tag}.spice", work / f"{tag}.log", work / f"{tag}.key"
    k = _key(work, text)
    if log.exists() and key.exists() and key.read_text() == k and "--- stderr ---" in log.read_text():
        return log.read_text()
    key.unlink(missing_ok=True)
    f.write_text(text)
    out = ngspice(f, log).stdout
    key.write_text(k)
    return out


class SpiceError(RuntimeError):
    pass


_LOADED = []        # the circuits this process has loaded into libngspice (at most one)


class Session:
    """ngspice as a library (libngspice) in this process: one circuit, loaded and expanded once,
    then as many analyses as the caller wants, with sources and loads changed by `alter` between
    them. Measured (a bpsdrff_1 setup bisection at tt, one instance): 0.45 s to load models and
    circuit, then 0.25-0.31 s a transient; a deck a halving reloaded and re-expanded it every time.

    One circuit a process: loading another circuit into the same libngspice grows slower every
    time (six loads of one deck: 3.4 to 36.1 s of CPU; `remcirc` does not help), so the second
    Session of a process is refused; run each in its own worker (`fresh_pool`). Every command and
    its output go to `log`."""

    def __init__(self, circuit: list[str], log: Path):
        import ctypes as C
        if _LOADED:
            raise SpiceError(f"one ngspice circuit a process: {_LOADED[0]} is loaded here already")
        _LOADED.append(str(log))
        _count("session", log)
        self.log = Path(log)
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self._fh = self.log.open("w")
        self._out: list[str] = []
        self._exit = None

        class VecInfo(C.Structure):
            _fields_ = [("v_name", C.c_char_p), ("v_type", C.c_int), ("v_flags", C.c_short),
                        ("v_realdata", C.POINTER(C.c_double)), ("v_compdata", C.c_void_p), ("v_length", C.c_int)]
        send_char = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
        send_stat = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
        on_exit = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)
        bg = C.CFUNCTYPE(C.c_int, C.c_bool, C.c_int, C.c_void_p)

        def out(s, _i, _u):
            self._out.append(s.decode(errors="replace"))
            return 0

        def ended(status, *_):
            self._exit = status
            return 0
        # ctypes keeps no reference to a callback: the session must, for as long as ngspice lives
        self._cb = (send_char(out), send_stat(lambda *_: 0), on_exit(ended), bg(lambda *_: 0))
        try:
            self._lib = C.CDLL("libngspice.so.0")
        except OSError as e:
            raise SpiceError(f"libngspice (ngspice's shared library) not found: {e}") from e
        self._lib.ngSpice_Init.argtypes = [send_char, send_stat, on_exit, C.c_void_p, C.c_void_p, bg, C.c_void_p]
        self._lib.ngSpice_Command.argtypes = [C.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [C.POINTER(C.c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [C.c_char_p]
        self._lib.ngGet_Vec_Info.restype = C.POINTER(VecInfo)
        self._lib.ngSpice_Init(*self._cb[:3], None, None, self._cb[3], None)
        self.cmd(THREADS)
        lines = [l for l in circuit if l.strip()] + ([] if circuit[-1].strip().lower() == ".end" else [".end"])
        self._fh.write("\n".join(lines) + "\n")
        arr = (C.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        self._check(self._lib.ngSpice_Circ(arr), "load the circuit", self._take())

    def _take(self) -> list[str]:
        got, self._out[:] = list(self._out), []
        self._fh.write("".join(f"  {l}\n" for l in got))
        self._fh.flush()
        return got

    def _check(self, rc, what, got):
        bad = [l for l in got if l.startswith("stderr") and ("rror" in l or "too small" in l)]
        if rc or bad or self._exit is not None:
            self._fh.flush()
            raise SpiceError(f"ngspice could not {what}: {'; '.join(bad[:3]) or f'exit {self._exit}'} (log: {self.log})")

    def cmd(self, command: str) -> list[str]:
        """Run one command; its output lines. An error, or a time step too small, raises."""
        self._fh.write(f"> {command}\n")
        rc = self._lib.ngSpice_Command(command.encode())
        got = self._take()
        self._check(rc, repr(command[:80]), got)
        return got

    def vec(self, name: str):
        """A vector of the current plot (a list of floats), None when there is none (a failed meas)."""
        p = self._lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata:
            return None
        v = p.contents
        return [v.v_realdata[i] for i in range(v.v_length)]

    def alter_pwl(self, source: str, values):
        self.cmd(f"alter @{source}[pwl] = [ " + " ".join(f"{x:.6e}" for x in values) + " ]")

    def measure(self, analysis: str, meas: list[str]) -> dict:
        """Run the analysis, then the meas lines ('name ...' after 'meas tran'); {name: value or
        None}. The run's vectors are dropped afterwards (a session may run thousands)."""
        self.cmd(analysis)
        kind = analysis.split()[0]
        out = {}
        for m in meas:
            name = m.split()[0]
            self._fh.write(f"> meas {kind} {m}\n")
            self._lib.ngSpice_Command(f"meas {kind} {m}".encode())      # a failed meas is a None, not an error
            self._take()
            v = self.vec(name)
            out[name] = v[0] if v else None
        self.cmd("destroy all")
        return out

    def close(self):
        self._fh.close()


class fresh_pool:
    """A process pool whose workers run one item each and exit (one Session a process). Pool's
    maxtasksperchild counts chunks, and its map() puts several items in a chunk: every call here
    passes chunksize=1."""

    def __init__(self, jobs: int):
        import multiprocessing
        self.pool = multiprocessing.get_context("fork").Pool(jobs, maxtasksperchild=1)

    def map(self, fn, items):
        return self.pool.map(fn, items, chunksize=1)

    def imap_unordered(self, fn, items):
        return self.pool.imap_unordered(fn, items, chunksize=1)

    def apply(self, fn, args=()):
        return self.pool.apply(fn, args)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.pool.terminate()
        self.pool.join()

import argparse
import ctypes
import ctypes.util
import os
import resource
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p

from pathlib import Path

import numpy as np

# Lines of ngspice's output that void a run. A failed measure is not among
# them, because the benches here read vectors rather than measures.
FAILURES = ("error", "fatal", "timestep too small", "singular matrix", "cannot open")


class SpiceError(RuntimeError):
    pass


class _VectorInfo(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short),
                ("v_realdata", POINTER(c_double)), ("v_compdata", c_void_p), ("v_length", c_int)]


_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_SendStat = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_ControlledExit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_BackgroundRunning = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class Session:
    """One ngspice shared-library instance holding one circuit.

    The circuit is parsed once, so every analysis run in the session sees the
    same mismatch draw. ngspice keeps one circuit state a process, so a process
    holds one session."""

    _open = False

    def __init__(self, log_path=None):
        if Session._open:
            raise SpiceError("ngspice holds one session a process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._library = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library: {error}") from None
        Session._open = True
        self._output = []
        self._exited = None
        self._log = open(log_path, "w") if log_path else None
        # The callbacks must outlive the session, or ngspice calls freed code.
        self._callbacks = (_SendChar(self._on_text), _SendStat(lambda *_: 0),
                           _ControlledExit(self._on_exit), _BackgroundRunning(lambda *_: 0))
        library = self._library
        library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, c_void_p, c_void_p,
                                         _BackgroundRunning, c_void_p]
        library.ngSpice_Command.argtypes = [c_char_p]
        library.ngGet_Vec_Info.argtypes = [c_char_p]
        library.ngGet_Vec_Info.restype = POINTER(_VectorInfo)
        library.ngSpice_Init(*self._callbacks[:3], None, None, self._callbacks[3], None)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self._output.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        """Run one ngspice command and return what it printed. Any error line fails."""
        first = len(self._output)
        if self._log:
            self._log.write(f"> {text}\n")
        status = self._library.ngSpice_Command(text.encode())
        printed = self._output[first:]
        if status != 0 or self._exited is not None:
            raise SpiceError(f"ngspice stopped on {text!r}: {' | '.join(printed[-3:])}")
        for line in printed:
            body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
            if body.lower().lstrip().startswith(FAILURES) or "timestep too small" in body.lower():
                raise SpiceError(f"{text!r}: {body.strip()}")
        return printed

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if not vector.v_realdata or vector.v_length < 1:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def close(self):
        if self._log:
            self._log.close()
            self._log = None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def open_deck(folder, name, text, root):
    """Write a deck into folder and load it into a new session there.

    The session runs in folder, and ROOT names the project for the decks'
    own includes."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / name
    deck.write_text(text)
    os.chdir(folder)
    os.environ["ROOT"] = str(root)
    session = Session(folder / "ngspice.log")
    for line in SPICEINIT.splitlines():
        session.command(line)
    session.command(f"source {deck}")
    return session


def bench_arguments(prog, argv=None):
    """Run folder, supply and environment of a command bench, from signoff's variables."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    environment = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if arguments.folder is None or arguments.vdd is None or missing:
        parser.error("needs SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    return arguments.folder.resolve(), arguments.vdd, environment

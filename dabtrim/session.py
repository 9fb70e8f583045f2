"""ngspice as a library in this process, with transients that get past a collapsed timestep.

A transient runs in segments of SEGMENT seconds. At each segment boundary the
process forks: the child carries the simulation on, and the parent keeps the
paused one. If the child stops on a timestep too small, the parent starts
another child with a breakpoint just after each stop so far; once a child has
passed the next boundary, its parent exits. Only the last process of the chain
runs the rest of the program, so supervised() waits for every descendant and
returns the exit status that the last one left.
"""

import ctypes
import os
import re
import sys
import traceback
from ctypes import CFUNCTYPE, POINTER, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

from .waveform import MeasureError

SEGMENT = 2e-6
FIRST = 1e-9
TRIES = 6
# A stop comes from the first Newton attempt of a long step across a comparator decision
# (see doc/design_notes.rst). A resumed simulation repeats the same steps up to the stop,
# and a breakpoint 50 ps after it makes that step a short one.
NUDGE = 50e-12
COLLAPSED = 3

ERRORS = re.compile(r"^\s*(stderr\s+)?(error|fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|"
                    r"unknown subckt|could not find|unable to open|too (few|many) parameters", re.I | re.M)
COLLAPSE = re.compile(r"timestep too small", re.I)
STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
TRAN = re.compile(r"\s*tran\s+(\S+)\s+(\S+)(\s+.*)?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def stop_time(log):
    """The time a run stopped at on a timestep too small."""
    match = STOP_TIME.search(log)
    if not match:
        raise MeasureError("the run stopped on a timestep too small without giving the time")
    return float(match[1])


def seconds(text):
    """A SPICE time such as 231u or 2.5e-6."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)(s|sec)?", text.strip(), re.I)
    if not match:
        raise MeasureError(f"cannot read the time {text!r}")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


class _Vector(ctypes.Structure):
    _fields_ = [("name", c_char_p), ("type", c_int), ("flags", c_short), ("realdata", POINTER(c_double)),
                ("compdata", c_void_p), ("length", c_int)]


_PRINT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_STATUS = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_BACKGROUND = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class Session:
    """One circuit loaded into libngspice; every command's output is returned and logged."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.log = open(self.folder / "spice.log", "a")
        self.text = []
        self.library = ctypes.CDLL("libngspice.so.0")
        self.callbacks = [_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit), _BACKGROUND(lambda *args: 0)]
        self.library.ngSpice_Command.argtypes = [c_char_p]
        self.library.ngSpice_SetBkpt.argtypes = [c_double]
        self.library.ngSpice_SetBkpt.restype = c_bool
        self.library.ngGet_Vec_Info.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.restype = POINTER(_Vector)
        # The library does not read the start-up file that signoff points ngspice to, so its
        # lines (OSDI models, one thread) are run here. Declining the library's own search for
        # a start-up file (ngSpice_nospiceinit) crashed it.
        init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
        if not init.is_file():
            raise MeasureError(f"no ngspice start-up file at {init}")
        self.library.ngSpice_Init(*self.callbacks[:3], None, None, self.callbacks[3], None)
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())
        self.command(f"source {deck}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.text.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.text.append(f"error: ngspice exited with status {status}")
        return 0

    def raw(self, line):
        self.text = []
        self.library.ngSpice_Command(line.encode())
        self.log.flush()
        return "\n".join(self.text)

    def command(self, line):
        """Runs one command; an error in its output fails the bench."""
        if TRAN.match(line):
            return self.transient(line)
        output = self.raw(line)
        if found := ERRORS.search(output) or COLLAPSE.search(output):
            raise MeasureError(f"ngspice: {found.group(0).strip()} after '{line}'; see spice.log")
        return output

    def time(self):
        vector = self.library.ngGet_Vec_Info(b"time")
        if not vector or vector.contents.length == 0:
            return 0.0
        return vector.contents.realdata[vector.contents.length - 1]

    def transient(self, line):
        """Runs a tran command in segments, forking at each boundary (see the module's text)."""
        final = seconds(TRAN.match(line)[2])
        # Breakpoints only take hold in a transient that has started, so the first segment is
        # a single nanosecond.
        boundaries = [min(FIRST, final)] + [min(SEGMENT * count, final) for count in range(1, int(final / SEGMENT) + 2)]
        started, start = False, 0.0
        for boundary in sorted(set(boundaries)):
            started = self._segment(line, start, boundary, final, started)
            self._progress(boundary, final)
            if boundary >= final:
                return ""
            start = boundary

    def _progress(self, simulated, final):
        """Simulated time against the run's length, for dabtrim.progress."""
        (self.folder / "progress.txt").write_text(f"{simulated:.6e} {final:.6e}\n")

    def _segment(self, line, start, boundary, final, started):
        stops = []
        while True:
            self.log.flush()
            child, read, write = _fork_with_pipe()
            if child == 0:
                os.close(read)
                for time in stops:
                    self.library.ngSpice_SetBkpt(time + NUDGE)
                # Only the stops go; "delete all" would also drop the deck's saves.
                for number in re.findall(r"^stdout\s+(\d+)\s+stop\b", self.raw("status"), re.M):
                    self.raw(f"delete {number}")
                if boundary < final:
                    self.raw(f"stop when time > {boundary:.9e}")
                output = self.raw("resume" if started else line)
                if COLLAPSE.search(output):
                    os.write(write, f"collapsed {stop_time(output):.9e}".encode())
                    os._exit(COLLAPSED)
                if found := ERRORS.search(output):
                    os.write(write, f"error {found.group(0).strip()}".encode())
                    os._exit(1)
                if self.time() < min(boundary, final) * (1 - 1e-9):
                    os.write(write, f"error the transient ended at {self.time():.6e} s".encode())
                    os._exit(1)
                os.write(write, b"passed")
                os.close(write)
                return True
            os.close(write)
            message = os.read(read, 200).decode()
            os.close(read)
            if message == "passed":
                os._exit(0)
            os.waitpid(child, 0)
            if message.startswith("collapsed") and len(stops) + 1 < TRIES:
                stops.append(float(message.split()[1]))
                print(f"# the transient stopped on a timestep too small at {stops[-1] * 1e6:.4f} us; "
                      f"going on from {start * 1e6:.1f} us with a breakpoint after it", flush=True)
                continue
            raise MeasureError(f"ngspice: {message or 'the simulation process died'} (try {len(stops) + 1} of "
                               f"the segment to {boundary * 1e6:.1f} us); see spice.log")


def _fork_with_pipe():
    """Fork with a fresh pipe; Python's buffers are emptied first so no line is printed twice."""
    sys.stdout.flush()
    sys.stderr.flush()
    read, write = os.pipe()
    return os.fork(), read, write


def supervised(main, folder):
    """Runs main() in a child and waits for every process it forks; returns the last status."""
    status_file = Path(folder) / "session.status"
    status_file.unlink(missing_ok=True)
    child, alive_read, alive_write = _fork_with_pipe()
    if child == 0:
        os.close(alive_read)
        status = 1
        try:
            status = main()
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
        except BaseException:
            traceback.print_exc()
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            status_file.write_text(f"{status}\n")
            os._exit(status)
    os.close(alive_write)
    while os.read(alive_read, 100):
        pass
    os.waitpid(child, 0)
    if not status_file.exists():
        raise MeasureError("the simulation processes ended without a status")
    return int(status_file.read_text())

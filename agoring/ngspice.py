# ==============================================================================
# ngspice.py        Batch ngspice runs for the command benches
# ==============================================================================
"""Writes decks around the sign-off header and netlist, runs ngspice in batch
or drives one session run by run, and reads what the decks echo or write."""

import math
import os
import queue
import re
import signal
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from agoring import waveform

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s*$")
PLOT = re.compile(r"^run tran(\d+)\s*$", re.MULTILINE)
QUESTION = re.compile(r"y/n|\(yes\)")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vref: float
    seed: int
    directory: Path
    header: Path
    netlist: Path


def corner_from_environment():
    """The corner, sample and files that signoff hands a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            seed=int(os.environ.get("SIGNOFF_SEED") or 0),
            directory=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        )
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None


def preamble(corner, title, seed=None):
    """Title, kit header, cells and the wiring levels above the cells. A seed
    goes ahead of the header, whose own seed ngspice then ignores, because it
    keeps the first one that it reads."""
    lines = [f"* {title}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {SPICE / 'agoring_bias.spice'}",
        f".include {SPICE / 'agoring_top.spice'}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(directory):
    """Writes the folder's .spiceinit. Two sessions of one bench can start at
    once, so the file is replaced whole and never seen empty by an ngspice
    that is starting."""
    directory.mkdir(parents=True, exist_ok=True)
    staged = directory / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staged.write_text(SPICEINIT)
    os.replace(staged, directory / ".spiceinit")


def run(corner, name, deck, timeout_s=1800, tolerated=None):
    """Runs one deck in the corner's folder and returns its result lines.

    Any ngspice error, a non-zero exit or a malformed result line raises, so a
    run that did not finish never reads as a figure."""
    return run_timed(corner, name, deck, timeout_s, tolerated).results


@dataclass(frozen=True)
class Timed:
    results: dict
    cpu_s: float
    wall_s: float


def run_timed(corner, name, deck, timeout_s=1800, tolerated=None, started=None):
    """As run, with the CPU and wall time of that ngspice process alone, so
    that runs side by side in one bench are timed apart. started, if given,
    is called with the process once it runs."""
    directory = corner.directory
    write_spiceinit(directory)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)

    begun = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=directory, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(timeout_s, end_process, (process,))
        timer.start()
        try:
            if started is not None:
                started(process)
        except BaseException:
            end_process(process)
            os.wait4(process.pid, 0)
            timer.cancel()
            raise
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            expired = timer.finished.is_set()
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - begun
    if expired:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s")

    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log_path}")
    return Timed(results=parse(text, name, log_path, tolerated),
                 cpu_s=usage.ru_utime + usage.ru_stime, wall_s=wall)


def end_process(process):
    """Kills a process that another thread waits for with os.wait4. Popen's
    own kill polls first, which would reap it under that thread."""
    try:
        os.kill(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def check_errors(text, name="deck", log_path=None, tolerated=None):
    """Raises on the first ngspice error line.

    tolerated is a compiled pattern of error lines that the caller judges
    itself, so only those lines escape the scan."""
    where = f", see {log_path}" if log_path else ""
    for line in text.splitlines():
        if tolerated is not None and tolerated.search(line):
            continue
        lowered = line.lower()
        if "error:" in lowered or lowered.startswith("error on") or "fatal" in lowered:
            raise SimulationError(f"{name}: {line.strip()}{where}")


def parse(text, name="deck", log_path=None, tolerated=None):
    """Reads ``result KEY VALUE`` lines; errors and garbled values raise."""
    where = f", see {log_path}" if log_path else ""
    check_errors(text, name, log_path, tolerated)

    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"{name}: unreadable result line {line!r}{where}")
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name}: {key} is not a number ({value!r}){where}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name}: {key} is {value}{where}")
        if key in results:
            raise SimulationError(f"{name}: {key} printed twice{where}")
        results[key] = number
    return results


def require(results, keys, name="deck"):
    """Returns the values of keys in order, raising on any that is missing."""
    missing = [key for key in keys if key not in results]
    if missing:
        raise SimulationError(f"{name}: no result for {', '.join(missing[:5])}")
    return [results[key] for key in keys]


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, driven command by command, so that a
    search or a retry needs no new kit load (about 12 s each)."""

    def __init__(self, corner, name, deck, timeout_s=1800, tolerated=None):
        self.name = name
        self.directory = corner.directory
        write_spiceinit(self.directory)
        self.log_path = self.directory / f"{name}.log"
        deck_path = self.directory / f"{name}.sp"
        deck_path.write_text(deck)
        self.timeout_s = timeout_s
        self.tolerated = tolerated
        self.marks = 0
        self.runs = 0

        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=self.directory, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=0)
        self.chunks = queue.Queue()
        self.pending = ""
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def _read(self):
        while chunk := os.read(self.process.stdout.fileno(), 65536):
            self.chunks.put(chunk.decode(errors="replace"))
        self.chunks.put(None)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()

    def send(self, commands):
        """Runs commands and returns what they printed; an error line raises."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write(("\n".join(commands) + f"\necho {mark}\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.kill()
            raise SimulationError(f"{self.name}: ngspice has stopped, see {self.log_path}") from None

        # Outside batch mode ngspice asks before it runs a deck with errors,
        # and would take the next commands as answers, so a question fails the
        # session at once.
        printed = []
        deadline = time.monotonic() + self.timeout_s
        while True:
            try:
                chunk = self.chunks.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.kill()
                raise SimulationError(f"{self.name}: ngspice ran past {self.timeout_s} s") from None
            if chunk is None:
                self.kill()
                raise SimulationError(f"{self.name}: ngspice has stopped, see {self.log_path}")
            self.log.write(chunk)
            self.log.flush()
            lines = (self.pending + chunk).split("\n")
            self.pending = lines.pop()
            if (QUESTION.search(self.pending) or self.pending.rstrip().endswith("?")
                    or any(QUESTION.search(line) for line in lines)):
                self.kill()
                check_errors("".join(printed) + "\n".join(lines), self.name, self.log_path,
                             self.tolerated)
                raise SimulationError(f"{self.name}: ngspice asked a question, see {self.log_path}")
            if any(line.strip() == mark for line in lines):
                printed += lines[:[line.strip() for line in lines].index(mark)]
                break
            printed += lines

        text = "\n".join(printed)
        try:
            check_errors(text, self.name, self.log_path, self.tolerated)
        except SimulationError:
            self.kill()
            raise
        return text

    def transient(self, stop_ns, vectors, step_ns=0.2):
        """Runs one transient and returns its plot number, time and vectors.

        The plot number is ngspice's own count of analyses, so a run that did
        not happen cannot pass for a new one."""
        self.runs += 1
        stop_ns = round(stop_ns, 3)
        path = self.directory / f"{self.name}_run{self.runs}.txt"
        path.unlink(missing_ok=True)
        printed = self.send([f"tran {step_ns}n {stop_ns}n",
                             'echo "run $curplot"',
                             f"wrdata {path.name} " + " ".join(vectors)])
        plots = PLOT.findall(printed)
        if len(plots) != 1:
            raise SimulationError(f"{self.name}: run {self.runs} printed no plot number")
        try:
            times, values = waveform.read_wrdata(path, vectors)
        except waveform.WaveformError as failure:
            raise SimulationError(f"{self.name}: {failure}") from None
        if times[-1] < stop_ns * 1e-9 - 1e-15:
            raise SimulationError(f"{self.name}: run {self.runs} ended at {times[-1]:.4g} s, "
                                  f"not {stop_ns} ns")
        path.unlink()
        return int(plots[0]), times, values

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            code = self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.kill()
            raise SimulationError(f"{self.name}: ngspice did not quit") from None
        self.reader.join(timeout=10)
        self._drain()
        self.log.close()
        if code != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {code}, see {self.log_path}")

    def stop(self):
        """Ends ngspice from another thread. The thread that drives the
        session then fails in its next command, and cleans up there."""
        if self.process.poll() is None:
            self.process.kill()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.reader.join(timeout=10)
        self._drain()
        if not self.log.closed:
            self.log.close()

    def _drain(self):
        if self.log.closed:
            return
        while True:
            try:
                chunk = self.chunks.get_nowait()
            except queue.Empty:
                break
            if chunk is not None:
                self.log.write(chunk)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit_capacitors(text, top):
    """Capacitors placed in subcircuit top, through every level below it:
    C elements and instances of the kit's capacitor cells."""
    bodies = {}
    current = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if top.lower() not in bodies:
        raise SimulationError(f"the netlist has no subcircuit {top}")

    def count(name, path):
        if name in path:
            raise SimulationError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            kind = words[0][0].lower()
            if kind == "c":
                total += 1
            elif kind == "x":
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                if cell in bodies:
                    total += count(cell, path + (name,))
                elif cell.startswith("sky130_fd_pr__cap_"):
                    total += 1
        return total

    return count(top.lower(), ())

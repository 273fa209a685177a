"""Deck runs of the command benches."""

import contextlib
import dataclasses
import fcntl
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = DIVIDE * REFERENCE_HZ
SETPOINT_DEFAULT = 5         # peak detector code of 0.80 V, the swing at the K_TAIL null of the typical-corner sweep
ICP_DEFAULT = 0              # 260 uA, which holds Icp R K_VCO at its planned value with the re-planned oscillator
ICP_BOOST = 3                # 530 uA, the relock's code for its first cycles

# Every deck of every bench waits in one queue for the machine's cores. A deck starts only while fewer
# ngspice runs than cores are on the machine, signoff's own deck runs and other benches' included, so
# the benches and signoff together never oversubscribe it. The queue lives in POOL, shared by all
# processes of the user. Decks start by rank, then in arrival order: the long relock decks that set
# the sign-off's wall time first, then the decks of the bench that leads to them, then the rest.
CORES = len(os.sched_getaffinity(0))
POOL = Path(os.environ.get("DRATANK_POOL", f"/tmp/dratank-pool-{os.getuid()}"))
POLL_S = 0.2
_slots = threading.BoundedSemaphore(CORES)
RANK_FIRST, RANK_AHEAD, RANK_REST = 0, 1, 2
_rank = RANK_REST


def queue_ahead():
    """Queue every deck of this bench ahead of the other benches' decks, behind those marked first."""
    global _rank
    _rank = RANK_AHEAD


def use_slots(count):
    """Let the bench run up to count of its own decks at once, before any deck of it starts."""
    global _slots
    _slots = threading.BoundedSemaphore(max(1, count))


STAT = re.compile(r"\d+ \((.*)\) ([A-Za-z]) ", re.S)


def _live_ngspice(proc):
    """(entry, state, the stat fields after the state) of every ngspice process alive on the machine."""
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except (FileNotFoundError, ProcessLookupError):
            continue
        match = STAT.match(stat)
        if match is None:
            raise BenchError(f"{entry / 'stat'} can't be read: {stat[:80]!r}")
        if match.group(1) == "ngspice" and match.group(2) not in "ZX":
            yield entry, match.group(2), stat[match.end():].split()


def ngspice_runs(proc=Path("/proc")):
    """ngspice processes alive on the machine, of every user and parent."""
    return sum(1 for _ in _live_ngspice(proc))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def first_in_queue(queue, ticket):
    """Whether ticket heads the queue folder, by rank and then arrival; tickets of ended processes are dropped."""
    waiting = []
    for entry in queue.iterdir():
        match = re.fullmatch(r"(\d+)-(\d+)-(\d+)-\d+", entry.name)
        if match is None:
            raise BenchError(f"{entry} is not a queue ticket")
        if not _alive(int(match.group(3))):
            entry.unlink(missing_ok=True)
            continue
        waiting.append((int(match.group(1)), int(match.group(2)), entry.name))
    return bool(waiting) and min(waiting)[2] == ticket.name


@contextlib.contextmanager
def _door():
    with open(POOL / "door", "a") as door:
        fcntl.flock(door, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(door, fcntl.LOCK_UN)


def start_in_pool(argv, first=False, **options):
    """Popen(argv) once the ticket heads the queue and a core is free of ngspice; also the runs on the machine after.

    first puts the ticket ahead of every one not so marked, and queue_ahead the bench's others ahead of the rest.
    """
    queue = POOL / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{RANK_FIRST if first else _rank}-{time.time_ns()}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            # Start under the door, so that two benches can't both take the last core
            with _door():
                if first_in_queue(queue, ticket) and ngspice_runs() < CORES:
                    process = subprocess.Popen(argv, **options)
                    return process, ngspice_runs()
            time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)


MARK_NAME = "DRATANK_DECK"    # set to 1 in the environment of every ngspice run that run_deck starts
MARK = f"{MARK_NAME}=1".encode()
KEEP_S = 0.05                # the keeper's sampling period


def ngspice_processes(proc=Path("/proc")):
    """(pid, state, start in clock ticks, started by run_deck) of every live ngspice process on the machine."""
    found = []
    for entry, state, fields in _live_ngspice(proc):
        try:
            ours = MARK in (entry / "environ").read_bytes().split(b"\0")
        except (FileNotFoundError, ProcessLookupError):
            continue
        found.append((int(entry.name), state, int(fields[18]), ours))
    return found


def keep_step(processes, cores, signal_to):
    """Pause runs while more ngspice runs than cores go on, the benches' youngest first and then signoff's
    youngest; resume the oldest paused runs while fewer go on.

    signal_to(pid, stop) sends the signal. Returns the runs going on before and after.
    """
    going = [p for p in processes if p[1] not in "Tt"]
    before = len(going)
    if before > cores:
        stopping = sorted(going, key=lambda p: (not p[3], -p[2]))[:before - cores]
        for pid, _, _, _ in stopping:
            signal_to(pid, True)
        return before, before - len(stopping)
    resuming = sorted((p for p in processes if p[1] in "Tt"), key=lambda p: p[2])[:max(0, cores - before)]
    for pid, _, _, _ in resuming:
        signal_to(pid, False)
    return before, before + len(resuming)


def _signal_to(pid, stop):
    try:
        os.kill(pid, signal.SIGSTOP if stop else signal.SIGCONT)
    except ProcessLookupError:
        pass


def keep(path, cores=CORES):
    """Hold the machine to its cores, sampling until stopped, and write the most ngspice runs seen at once to path.

    Signoff's own deck runs start outside the queue, and two configurations run side by side, so a run
    pauses (SIGSTOP) while the runs would oversubscribe the machine, the benches' own first, and resumes
    (SIGCONT) once a core is free. A pause only delays a run: its result and CPU time are its own. path
    gets the most runs going at once after each sample's pauses, then the most seen at a sample before them.
    """
    most = [-1, -1]

    def resume_all(*_):
        for pid, state, _, _ in ngspice_processes():
            if state in "Tt":
                _signal_to(pid, False)
        sys.exit(0)

    signal.signal(signal.SIGTERM, resume_all)
    signal.signal(signal.SIGINT, resume_all)
    while True:
        seen, going = keep_step(ngspice_processes(), cores, _signal_to)
        if going > most[0] or seen > most[1]:
            most = [max(most[0], going), max(most[1], seen)]
            path.write_text(f"{most[0]} {most[1]}\n")
        time.sleep(KEEP_S)


class BenchError(RuntimeError):
    """A simulation failed or gave nothing to measure."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run under signoff: {', '.join(missing)} unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                   Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve())


@dataclasses.dataclass
class Run:
    log: str
    cpu: float                # CPU seconds of the ngspice process
    folder: Path              # where the deck ran and wrote its files


def say(text):
    print(text, file=sys.stderr, flush=True)


def simulation_errors(log):
    """The lines of an ngspice log that void its run.

    Gmin and source stepping try far-off voltages, where the varactor model overflows cosh and a varactor node
    can leave the matrix singular for a step. Those messages are dropped when a stepping completed after them.
    """
    lines = log.splitlines()
    completed = max((i for i, line in enumerate(lines) if re.search(r"(gmin|[Ss]ource) stepping completed", line)), default=-1)
    return [line for i, line in enumerate(lines) if re.match(r"\s*(Error|error:|.*Timestep too small|.*singular matrix)", line)
            and not (i < completed and re.search(r"out of range for cosh|singular matrix", line))]


PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


def deck_text(corner, deck, params, temperature=None):
    """A bench deck of benches/ with the corner's models and cells, and its .param defaults replaced.

    temperature, when given, follows the corner's header as a .temp line, which moves the deck off the
    corner's own temperature for that one run.
    """
    path = ROOT / "benches" / f"{deck}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {"vdd": corner.vdd} | params
    lines = path.read_text().splitlines()
    found = set()
    for i, line in enumerate(lines):
        match = PARAM.match(line)
        if match and match.group(1) in values:
            name = match.group(1)
            if name in found:
                raise BenchError(f"{path.name} sets .param {name} twice")
            found.add(name)
            value = values[name]
            lines[i] = f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
    missing = set(values) - found
    if missing:
        raise BenchError(f"{path.name} has no .param {', '.join(sorted(missing))}")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    moved = "" if temperature is None else f"* the corner's models at {temperature:g} C for this run alone\n.temp {temperature:g}\n"
    return f"{lines[0]}\n.include {corner.header}\n{moved}.include {corner.netlist}\n{body}\n"


def run_deck(corner, deck, params=None, name=None, temperature=None, first=False):
    """Run benches/DECK.sp with parameters in a folder of its own under the corner's; any ngspice error fails the bench.

    first queues the deck ahead of the others, for a long run on the sign-off's critical path.
    """
    name = name or deck
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(corner, deck, params or {}, temperature))
    log_path = folder / f"{name}.log"
    with _slots, open(log_path, "w") as stream:
        process, running = start_in_pool(["ngspice", "-b", path.name], first, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                         stderr=subprocess.STDOUT, env=os.environ | {MARK_NAME: "1"})
        # Wait for this child alone, so its own CPU time is read while other decks run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    say(f"deck {name}: {cpu:.1f} CPU-s, started as ngspice run {running} of {CORES} cores on the machine")
    errors = simulation_errors(log)
    if process.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or [f'exit {process.returncode}'])[0].strip()}")
    return Run(log, cpu, folder)


def side_by_side(*calls):
    """Results of the calls, each without arguments, run in threads of their own.

    The decks that they run share the bench's ngspice slots. The first error is raised once every call has ended.
    """
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(log, names):
    """The named figures that a deck printed as name = number; a missing or repeated one fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"the deck printed {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return found


def main(argv):
    if len(argv) != 2 or argv[0] != "keep":
        print("usage: python3 -m dratank.decks keep FILE", file=sys.stderr)
        return 2
    say(f"decks: the machine held to {CORES} ngspice runs at once, the most seen going to {argv[1]}")
    keep(Path(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

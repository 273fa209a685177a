"""Deck runs of the command benches."""

import contextlib
import dataclasses
import fcntl
import os
import re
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
ICP_BOOST = 3                # 530 uA, the highest code, whose pump curve the plant scales the others from
RELOCK_BOOST = 1             # 350 uA, the code of a held relock's boost, which keeps 50 degrees of margin at ff
ICP_CODES_UA = (260.0, 350.0, 440.0, 530.0)

# Every deck of every bench waits in one queue of the user's own runs, kept in POOL. A signoff run
# started with -j N may run N benches at once, and a command bench holds one of those slots while its
# decks run here, so signoff itself runs at most N less the live command benches as decks of its own.
# The queue therefore starts a deck only while its own runs stay under the cores less the registered
# shares plus the live command benches, and the two together never run more ngspice than cores. The
# Makefile registers each signoff run's share; a bench under a signoff run that registered none takes
# signoff's default share, all the cores. Decks start by rank, then in arrival order: the loop bench's
# transistor runs first, then the decks of the loop, model and gain benches, whose chains of rounds
# are the longest, then the rest. Nothing here looks at or signals a process that the
# project did not start.
CORES = len(os.sched_getaffinity(0))
POOL = Path(os.environ.get("DRATANK_POOL", f"/tmp/dratank-decks-{os.getuid()}"))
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


def process_start(pid):
    """Start time of a live process in clock ticks since boot, or None once it has ended."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return int(stat[stat.rindex(")") + 2:].split()[19])


def own_name(pid=None):
    """PID-START of a process, which stays unique when the kernel hands the pid to a later process."""
    pid = pid or os.getpid()
    return f"{pid}-{process_start(pid)}"


def live_entries(folder, pattern):
    """Matches of the names in folder that pattern takes, whose groups pid and start name a live process.

    Entries of ended processes are removed, those of a pid that a later process took among them. A name that
    pattern does not take fails.
    """
    found = []
    if not folder.is_dir():
        return found
    for entry in folder.iterdir():
        match = re.fullmatch(pattern, entry.name)
        if match is None:
            raise BenchError(f"{entry} is not an entry of the deck queue")
        if process_start(int(match["pid"])) == int(match["start"]):
            found.append(match)
        else:
            entry.unlink(missing_ok=True)
    return found


TICKET = r"(?P<rank>\d+)-(?P<arrival>\d+)-(?P<pid>\d+)-(?P<start>\d+)-\d+"
SHARE = r"(?P<pid>\d+)-(?P<start>\d+)-(?P<cores>\d+)"
PID = r"(?P<pid>\d+)-(?P<start>\d+)"


def first_in_queue(queue, ticket):
    """Whether ticket heads the queue folder, by rank and then arrival; tickets of ended processes are dropped."""
    waiting = [(int(m["rank"]), int(m["arrival"]), m.group(0)) for m in live_entries(queue, TICKET)]
    return bool(waiting) and min(waiting)[2] == ticket.name


def signoff_share(pool=None):
    """Cores of the live signoff runs' -j shares, or all the cores for a bench under a run that registered none."""
    shares = live_entries((pool or POOL) / "shares", SHARE)
    if shares:
        return sum(int(m["cores"]) for m in shares)
    return CORES if os.environ.get("SIGNOFF_DIR") else 0


def pool_state(pool=None):
    """The queue's own live ngspice runs, its room, the command benches that hold signoff slots, and the shares.

    The room is the cores less the shares plus the active command benches. A bench that is leaving still
    holds its slot, so it counts among the holders but lends the queue nothing.
    """
    pool = pool or POOL
    running = len(live_entries(pool / "running", PID))
    active = len(live_entries(pool / "benches", PID))
    leaving = len(live_entries(pool / "leaving", PID))
    share = signoff_share(pool)
    return running, CORES - share + active, active + leaving, share


def record_most(pool, running, holders, share):
    """Keep in pool/most the most runs of the queue at once, and the most that signoff's decks could add to them."""
    most = pool / "most"
    try:
        own, together = (int(word) for word in most.read_text().split())
    except FileNotFoundError:
        own, together = 0, 0
    except ValueError as error:
        raise BenchError(f"{most} can't be read: {error}") from error
    beside = max(0, share - holders)
    most.write_text(f"{max(own, running)} {max(together, running + beside)}\n")


@contextlib.contextmanager
def _door():
    POOL.mkdir(parents=True, exist_ok=True)
    with open(POOL / "door", "a") as door:
        fcntl.flock(door, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(door, fcntl.LOCK_UN)


def start_in_pool(argv, first=False, **options):
    """Popen(argv) once the ticket heads the queue and the queue may run one more; also the queue's runs after.

    first puts the ticket ahead of every one not so marked, and queue_ahead the bench's others ahead of the rest.
    The caller removes process.entry, the run's entry in POOL/running, once it has waited for the process.
    """
    queue = POOL / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    (POOL / "running").mkdir(exist_ok=True)
    ticket = queue / f"{RANK_FIRST if first else _rank}-{time.time_ns()}-{own_name()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            # Start under the door, so that two benches can't both take the last core
            with _door():
                running, room, holders, share = pool_state()
                # One run at least, so that a bench can't wait for ever where the shares exceed the cores
                if running < max(1, room) and first_in_queue(queue, ticket):
                    process = subprocess.Popen(argv, **options)
                    process.entry = POOL / "running" / own_name(process.pid)
                    process.entry.touch()
                    record_most(POOL, running + 1, holders, share)
                    return process, running + 1
            time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)


@contextlib.contextmanager
def command_bench():
    """Count this process in POOL/benches while it runs as a signoff command bench, which holds one of its slots.

    Other benches' decks may run on the slot, so on the way out the bench moves to POOL/leaving and keeps
    its slot until the queue's runs fit without it. signoff can then give the slot to a deck of its own.
    """
    if not os.environ.get("SIGNOFF_DIR"):
        yield
        return
    entry = POOL / "benches" / own_name()
    leaving = POOL / "leaving" / entry.name
    entry.parent.mkdir(parents=True, exist_ok=True)
    leaving.parent.mkdir(parents=True, exist_ok=True)
    entry.touch()
    try:
        yield
    finally:
        with _door():
            entry.rename(leaving)
        while True:
            with _door():
                running, room, _, _ = pool_state()
                if running <= max(0, room):
                    leaving.unlink(missing_ok=True)
                    break
            time.sleep(POLL_S)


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
    can leave the matrix singular for a step. Those messages are dropped when a stepping, or the transient
    operating point that ngspice tries after a failed stepping, completed after them.
    """
    lines = log.splitlines()
    completed = max((i for i, line in enumerate(lines) if re.search(r"(gmin|[Ss]ource) stepping completed|Transient op finished successfully", line)),
                    default=-1)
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
                                         stderr=subprocess.STDOUT, env=os.environ)
        # Wait for this child alone, so its own CPU time is read while other decks run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        process.entry.unlink(missing_ok=True)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    say(f"deck {name}: {cpu:.1f} CPU-s, started as the queue's run {running} on {CORES} cores")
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
    if argv != ["most"]:
        print("usage: python3 -m dratank.decks most", file=sys.stderr)
        return 2
    try:
        own, together = (int(word) for word in (POOL / "most").read_text().split())
    except (FileNotFoundError, ValueError) as error:
        print(f"Error: the queue's count in {POOL / 'most'} can't be read: {error}")
        return 1
    print(f"decks: at most {own} ngspice runs of the queue at once, and at most {together} with signoff's own share, on {CORES} cores")
    return 0 if together <= CORES else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ngspice process pool
import multiprocessing
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|warning|aborted|timestep too small|singular matrix|cannot|not found|"
                     r"not available|unknown", re.IGNORECASE)


class RunError(RuntimeError):
    pass


@dataclass
class Task:
    """One deck, and the measurement that reads its output."""
    name: str
    deck: str
    measure: str
    context: dict = field(default_factory=dict)


@dataclass
class Further:
    """A measurement's result, with the runs that it made itself and their CPU seconds."""
    result: object
    runs: int
    cpu: float


def worker_count(requested=None):
    if requested is not None:
        if requested < 1:
            raise RunError(f"worker count {requested} is below 1")
        return requested
    return len(os.sched_getaffinity(0))


def printed(log_text, path):
    """name = value lines that a deck prints, as numbers; a second value under one name is refused."""
    values = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: cannot parse {line.strip()!r}") from None
        if name in values:
            raise RunError(f"{path}: prints {name} twice")
        values[name] = value
    return values


def check_log(text, path):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RunError(f"{path}: ngspice says {line.strip()!r}")


def run_deck(folder, name, deck):
    """Run one deck in folder with one ngspice thread; return its log text and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{path}: ngspice cannot start: {error.strerror or error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise RunError(f"{path}: ngspice exits with {result.returncode}; see {log}")
    check_log(text, path)
    return text, cpu


class Session:
    """One ngspice process reading commands through a pipe, so that a search of many runs
    loads the models once. Every command's output goes to the session's log and is checked
    as a batch run's log is."""

    MARK = "SESSION_COMMAND_DONE"

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.path.write_text(deck)
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.commands = 0
        environment = {**os.environ, "OMP_NUM_THREADS": "1"}
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except OSError as error:
            raise RunError(f"{self.path}: ngspice cannot start: {error.strerror or error}") from error
        self.transcript = open(self.log, "w")
        self.command("set num_threads=1\nset numdgt=15")

    def command(self, text):
        """Send lines to ngspice and return what it printed for them."""
        self.commands += 1
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise RunError(f"{self.path}: ngspice stopped: {error}; see {self.log}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(lines))
                self.transcript.close()
                raise RunError(f"{self.path}: ngspice ended during command {self.commands}; see {self.log}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.transcript.write(output)
        self.transcript.flush()
        check_log(output, self.path)
        return output

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
            self.transcript.close()

    def close(self):
        """Quit ngspice; return its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        code = self.process.wait()
        self.transcript.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if code != 0:
            raise RunError(f"{self.path}: ngspice exits with {code}; see {self.log}")
        return (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)


# Worker state: each process takes one run folder for its whole life
_folder = None
_measures = None


def _start(root, numbers, measures, init):
    global _folder, _measures
    _folder = Path(root) / f"worker{numbers.get()}"
    _folder.mkdir(parents=True, exist_ok=True)
    (_folder / ".spiceinit").write_text(init)
    _measures = measures


def _work(task):
    text, cpu = run_deck(_folder, task.name, task.deck)
    deck = _folder / f"{task.name}.sp"
    try:
        result = _measures[task.measure](deck, text, task.context)
    except Exception as error:
        raise RunError(f"{deck}: {error}") from error
    runs = 1
    if isinstance(result, Further):
        result, runs, cpu = result.result, runs + result.runs, cpu + result.cpu
    return task.name, result, runs, cpu


def run_all(tasks, root, measures, init, workers=None):
    """Run every task in a pool; return {name: result}, the ngspice run count and the CPU seconds.

    measures maps a task's measure name to a function of (deck path, log text, context),
    and init is the .spiceinit that every run folder gets.
    The first failure stops the pool and raises with the deck's path.
    """
    workers = min(worker_count(workers), max(1, len(tasks)))
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    names = [task.name for task in tasks]
    if len(set(names)) != len(names):
        raise RunError("two tasks share a deck name")
    for task in tasks:
        if task.measure not in measures:
            raise RunError(f"{task.name}: no measurement named {task.measure}")

    manager = multiprocessing.Manager()
    numbers = manager.Queue()
    for number in range(workers):
        numbers.put(number)
    results, runs, cpu = {}, 0, 0.0
    context = multiprocessing.get_context("fork")
    with context.Pool(workers, initializer=_start, initargs=(root, numbers, measures, init)) as pool:
        for name, result, count, seconds in pool.imap_unordered(_work, tasks):
            results[name] = result
            runs += count
            cpu += seconds
    manager.shutdown()
    return results, runs, cpu

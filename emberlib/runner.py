"""The one way ngspice is started: a joblib pool with a content-hash cache."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from joblib import Parallel, delayed

from . import EmberError
from .kit import files_read, find_kit, ngspice_version

CPU_OVER_WALL = 1.1
MEASURE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\w+)", re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^(\w+)\s+=\s+(\S+)")
FAILED_MEASURE = re.compile(r"^\s*Error:\s+measure\s+(\w+)", re.IGNORECASE)
FAILED_STATEMENT = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\w+).*failed!\s*$", re.IGNORECASE)
NOT_CONVERGED = re.compile(r"timestep too small|time step too small|tran simulation\(s\) aborted", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\b.*$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^(\s*\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


class RunError(EmberError):
    pass


@dataclass(frozen=True)
class Start:
    """A level a deck must show at time `at` (s), before its first edge: a measure, or a logged vector."""
    name: str
    level: float
    tolerance: float
    what: str
    at: float = None


@dataclass
class Deck:
    name: str
    text: str
    may_fail: tuple = ()
    vectors: tuple = ()
    starts: tuple = ()
    measures: list = field(default_factory=list)

    def __post_init__(self):
        self.measures = MEASURE.findall(self.text)
        if self.vectors and self.measures:
            raise RunError(f"{self.name}: a deck that logs vectors cannot hold .meas (ngspice drops them with -r)")
        if self.vectors and not re.search(r"^\s*set\s+filetype\s*=\s*ascii\s*$", self.text, re.MULTILINE):
            raise RunError(f"{self.name}: a deck that logs vectors must set filetype=ascii")
        repeated = {name for name in self.measures if self.measures.count(name) > 1}
        if repeated:
            raise RunError(f"{self.name}: measure names repeat in the deck ({', '.join(sorted(repeated))})")
        unknown = set(self.may_fail) - set(self.measures)
        if unknown:
            raise RunError(f"{self.name}: may_fail names measures the deck lacks ({', '.join(sorted(unknown))})")
        names = set(self.vectors) if self.vectors else {name.lower() for name in self.measures}
        unread = [start.name for start in self.starts if start.name.lower() not in {n.lower() for n in names}]
        if unread:
            raise RunError(f"{self.name}: a start level reads {', '.join(unread)}, which the deck does not give")
        if self.vectors and any(start.at is None for start in self.starts):
            raise RunError(f"{self.name}: a start level read from a vector needs its time")
        if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", self.text, re.MULTILINE):
            raise RunError(f"{self.name}: the deck does not set num_threads=1")
        if re.search(r"^\s*run\s*$", self.text, re.MULTILINE | re.IGNORECASE):
            raise RunError(f"{self.name}: the deck's control block holds a run, which simulates twice in batch mode")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=64)
def _paths(lines, folders):
    return tuple(files_read("\n".join(lines), [Path(folder) for folder in folders]))


@lru_cache(maxsize=256)
def _digest(path, modified, size):
    return digest(path)


def _files(lines, folders):
    """Name and digest of every file that these .include and .lib lines read. A file is hashed again only when its
    time or size changes, because thousands of decks share the same few model files."""
    found = []
    for path in _paths(lines, folders):
        status = path.stat()
        found.append((path.name, _digest(path, status.st_mtime_ns, status.st_size)))
    return found


def cache_key(text, kit, may_fail=(), vectors=()):
    """SHA-256 over the deck, every file it reads, the .spiceinit, the OSDI files and the ngspice version.

    The measures a deck may fail and the vectors it logs are part of the key too, because they change
    what a stored result means.
    """
    key = hashlib.sha256()
    key.update(b"deck\0" + text.encode())
    key.update(b"\0may_fail\0" + ",".join(sorted(may_fail)).encode())
    key.update(b"\0vectors\0" + ",".join(vectors).encode())
    for name, value in _files(tuple(INCLUDE.findall(text)), tuple(str(folder) for folder in kit.source_path())):
        key.update(f"\0file {name}\0{value}".encode())
    key.update(b"\0spiceinit\0" + kit.spiceinit.read_bytes())
    for path in kit.osdi_files():
        key.update(f"\0osdi {path.name}\0{digest(path)}".encode())
    key.update(b"\0ngspice\0" + ngspice_version().encode())
    return key.hexdigest()


def parse_output(deck, output):
    """Measures from an ngspice batch log, or the reason the run failed."""
    values, failed, errors = {}, set(), []
    for line in output.splitlines():
        match = FAILED_MEASURE.match(line) or FAILED_STATEMENT.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            errors.append(line.strip())
            continue
        match = RESULT.match(line)
        if match and match.group(1).lower() in {name.lower() for name in deck.measures}:
            name = match.group(1).lower()
            if name in values:
                return None, f"measure {name} is printed twice"
            try:
                values[name] = float(match.group(2))
            except ValueError:
                return None, f"measure {name} does not parse ({match.group(2)!r})"
    if errors:
        return None, "ngspice error: " + errors[0]
    allowed = {name.lower() for name in deck.may_fail}
    result = {}
    for name in deck.measures:
        key = name.lower()
        if key in failed:
            if key not in allowed:
                return None, f"measure {name} failed and its template does not allow that"
            result[key] = None
            continue
        if key not in values:
            return None, f"measure {name} is missing from the output"
        if not math.isfinite(values[key]):
            return None, f"measure {name} is not finite ({values[key]})"
        result[key] = values[key]
    return result, None


def parse_raw(path, names):
    """Vectors from an ngspice ASCII raw file, by name, with time first."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        return None, f"raw file {path} was not written"
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        variables = [lines[start + n].split()[1].lower() for n in range(count)]
        values_start = lines.index("Values:") + 1
        numbers = [float(word) for line in lines[values_start:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        return None, f"raw file {path} does not parse ({error})"
    if len(numbers) != points * (count + 1):
        return None, f"raw file {path} holds {len(numbers)} numbers, not {points} points of {count} vectors"
    table = {name: numbers[position + 1::count + 1] for position, name in enumerate(variables)}
    missing = [name for name in ("time",) + tuple(names) if name.lower() not in table]
    if missing:
        return None, f"raw file {path} lacks {', '.join(missing)}"
    if not all(math.isfinite(value) for name in ("time",) + tuple(names) for value in table[name.lower()]):
        return None, f"raw file {path} holds a value that is not finite"
    return {name: table[name.lower()] for name in ("time",) + tuple(names)}, None


def check_starts(deck, result):
    """None when every output of the deck stood at its intended level before the first edge, else why not."""
    for start in deck.starts:
        if deck.vectors:
            vectors = result["vectors"]
            value = _interpolate(vectors["time"], vectors[start.name], start.at)
        else:
            value = result.get(start.name.lower())
        if value is None or abs(value - start.level) > start.tolerance:
            shown = "no level" if value is None else f"{value:.3f} V"
            return (f"{start.what} shows {shown} before the first edge, not {start.level:.3f} V "
                    f"(within {start.tolerance:.3f} V): the deck did not start in its intended state")
    return None


def start_levels(deck, output):
    """The start measures found in a log, whatever else failed."""
    names = {start.name.lower() for start in deck.starts}
    levels = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if match and match.group(1).lower() in names:
            try:
                levels[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return levels


def _interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            left, right = times[index - 1], times[index]
            share = 0.0 if right == left else (at - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return None


def single_threaded(cpu, wall):
    """A run counts as single-threaded while its CPU time stays within 1.1 times its wall time."""
    if wall <= 0:
        raise RunError(f"wall time {wall} s is not positive")
    return cpu <= CPU_OVER_WALL * wall


def _halve_step(text):
    match = TRAN.search(text)
    if not match:
        return None
    step = match.group(2)
    number = re.match(r"([\d.eE+-]+)([a-zA-Z]*)", step)
    return TRAN.sub(lambda m: f"{m.group(1)}{float(number.group(1)) / 2:g}{number.group(2)}{m.group(3)}", text, count=1)


def _environment(kit):
    environment = dict(os.environ)
    environment.update(PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    return environment


@dataclass
class Outcome:
    measures: dict = None
    error: str = None
    cpu: float = 0.0
    wall: float = 0.0
    retried: bool = False


def simulate(deck, kit, runs):
    """Run one deck in this worker's own folder."""
    folder = Path(runs) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    text = deck.text
    outcome = Outcome()
    for attempt in (1, 2):
        outcome.retried = attempt > 1
        (folder / "deck.sp").write_text(text)
        (folder / "vectors.raw").unlink(missing_ok=True)
        log = folder / "deck.log"
        start = time.monotonic()
        with open(log, "w") as stream:
            command = ["ngspice", "-b", "deck.sp"] + (["-r", "vectors.raw"] if deck.vectors else [])
            process = subprocess.Popen(command, cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=_environment(kit))
            _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - start
        cpu = usage.ru_utime + usage.ru_stime
        outcome.cpu += cpu
        outcome.wall += wall
        output = log.read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        converged = not NOT_CONVERGED.search(output)
        if not converged and attempt == 1:
            halved = _halve_step(text)
            if halved:
                text = halved
                continue
        if not converged:
            error = "did not converge" + (", also with the step halved" if attempt > 1 else "")
        elif code != 0:
            error = f"ngspice exited with {code}"
        elif not single_threaded(cpu, wall):
            error = f"CPU over wall is {cpu / wall:.3f}, above {CPU_OVER_WALL}: ngspice ran more than one thread"
        else:
            # the start levels are read first, because a deck in the wrong state also fails its crossings
            error = check_starts(deck, start_levels(deck, output)) if deck.starts and not deck.vectors else None
            result, parse_error = parse_output(deck, output)
            error = error or parse_error
            if error is None and deck.vectors:
                vectors, error = parse_raw(folder / "vectors.raw", deck.vectors)
                result = {"vectors": vectors}
            if error is None:
                error = check_starts(deck, result)
            if error is None:
                outcome.measures = result
                return outcome
        kept = Path(runs) / "failed" / (re.sub(r"[^\w.-]+", "_", deck.name) + ".log")
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(log, kept)
        shutil.copyfile(folder / "deck.sp", kept.with_suffix(".sp"))
        outcome.error = f"{deck.name}: {error} (log {kept})"
        return outcome


def _store(cache, key, result):
    """Write a cache entry under a temporary name and rename it; a write that fails (a full disk) leaves nothing."""
    path = Path(cache) / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    try:
        temporary.write_text(json.dumps(result, sort_keys=True))
        os.replace(temporary, path)
    except OSError:
        temporary.unlink(missing_ok=True)
        raise


def _load(cache, key):
    path = Path(cache) / key[:2] / f"{key}.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


@dataclass
class RunStats:
    decks: int = 0
    cached: int = 0
    simulated: int = 0
    retried: int = 0
    core_seconds: float = 0.0
    kinds: dict = field(default_factory=dict)
    # core-seconds and retry of every deck simulated in this run, by name
    simulations: dict = field(default_factory=dict)

    def add(self, deck, seconds, simulated):
        kind = deck.name.rsplit("/", 1)[-1].split("-", 1)[0]
        entry = self.kinds.setdefault(kind, {"decks": 0, "simulated": 0, "core_seconds": 0.0})
        entry["decks"] += 1
        entry["simulated"] += simulated
        entry["core_seconds"] += seconds


class Progress:
    """Work done of total, on one updating line at a terminal, or a line every 10% into a log."""

    def __init__(self, total, unit, note="", stream=None):
        self.total, self.unit, self.note = total, unit, note
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.shown = -1

    def show(self, done, note=None):
        note = self.note if note is None else note
        line = f"  {self.unit}: {done} of {self.total} done" + (f", {note}" if note else "")
        if self.terminal:
            print("\r" + line + " ", end="\n" if done >= self.total else "", file=self.stream, flush=True)
            return
        step = done * 10 // max(self.total, 1)
        if step > self.shown or done >= self.total:
            self.shown = step
            print(line, file=self.stream, flush=True)


def run(decks, workers=None, cache=None, runs="build/runs", kit=None, stats=None, progress=True, strict=True):
    """Measures for every deck, in order; raises RunError naming each failed deck. The cache is build/cache unless
    EMBERLIB_CACHE names another folder (one outside the work tree outlives it; the content-hash key keeps a shared
    cache safe). With `strict` off, a failed deck gives None and its error goes into the returned list instead:
    (results, errors)."""
    kit = kit or find_kit()
    cache = cache or os.environ.get("EMBERLIB_CACHE") or "build/cache"
    stats = stats if stats is not None else RunStats()
    keys = [cache_key(deck.text, kit, deck.may_fail, deck.vectors) for deck in decks]
    results = [_load(cache, key) for key in keys]
    to_run = [index for index, result in enumerate(results) if result is None]
    failures = []
    for index, result in enumerate(results):
        if result is not None:
            stats.add(decks[index], 0.0, 0)
            # a stored result was checked against the starts of its own day, which may have changed since
            error = check_starts(decks[index], result)
            if error:
                failures.append(f"{decks[index].name}: {error} (result from the cache)")
    stats.decks += len(decks)
    stats.cached += len(decks) - len(to_run)
    workers = workers or int(os.environ.get("EMBERLIB_WORKERS", 0)) or len(os.sched_getaffinity(0))
    meter = Progress(len(decks), "decks", f"{len(decks) - len(to_run)} from the cache") if progress else None
    if to_run:
        jobs = (delayed(simulate)(decks[index], kit, runs) for index in to_run)
        pool = Parallel(n_jobs=min(workers, len(to_run)), backend="loky", return_as="generator")
        for done, (index, outcome) in enumerate(zip(to_run, pool(jobs)), 1):
            stats.core_seconds += outcome.cpu
            stats.retried += outcome.retried
            stats.add(decks[index], outcome.cpu, 1)
            stats.simulations[decks[index].name] = {"core_seconds": outcome.cpu, "retried": outcome.retried}
            if outcome.error:
                failures.append(outcome.error)
                continue
            try:
                _store(cache, keys[index], outcome.measures)
            except OSError as error:
                failures.append(f"{decks[index].name}: its result could not be stored in the cache {cache} ({error})")
                continue
            stats.simulated += 1
            results[index] = outcome.measures
            if meter:
                meter.show(len(decks) - len(to_run) + done)
    elif meter:
        meter.show(len(decks))
    if not strict:
        return results, failures
    if failures:
        raise RunError(f"{len(failures)} of {len(decks)} decks failed:\n  " + "\n  ".join(failures))
    return results

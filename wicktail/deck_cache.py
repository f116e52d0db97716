"""Results of block decks kept by the content of everything that the simulation reads.

The model and loop benches run the same block decks at a corner, and a fault in one cell leaves
the decks of the other cells unchanged, so a deck whose circuit, corner, models and simulator
are all the same as an earlier run's gets that run's output files back instead of a new run.
"""
import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
KEPT_INPUTS = {"run.sp", ".spiceinit"}
ROOT = Path(__file__).resolve().parents[1]


def default_folder():
    """build/cache/decks of the project, or WICKTAIL_DECK_CACHE where it is set (the unit tests)."""
    return Path(os.environ.get("WICKTAIL_DECK_CACHE") or ROOT / "build" / "cache" / "decks")


class CacheError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Definitions of a netlist by lower-case name."""
    definitions = {}
    name = None
    for line in logical_lines(text):
        start = SUBCKT.match(line)
        if start:
            if name is not None:
                raise CacheError(f"subcircuit {start.group(1)} starts inside {name}")
            name = start.group(1).lower()
            if name in definitions:
                raise CacheError(f"subcircuit {name} is defined twice")
            definitions[name] = [line]
        elif name is not None:
            definitions[name].append(line)
            if ENDS.match(line):
                definitions[name] = "\n".join(definitions[name])
                name = None
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return definitions


def instanced(text):
    """Names of the subcircuits that the x lines of a text instantiate."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            names.add(plain[-1].lower())
    return names


def closure(definitions, text):
    """The definitions that a text reaches through its instances, sorted by name."""
    wanted = sorted(instanced(text) & definitions.keys())
    reached = {}
    while wanted:
        name = wanted.pop()
        if name in reached:
            continue
        reached[name] = definitions[name]
        wanted.extend(sorted(instanced(definitions[name]) & definitions.keys()))
    return [reached[name] for name in sorted(reached)]


def included_files(text, root, seen=None):
    """Contents of the project files that .include lines reach, followed through their own includes."""
    seen = set() if seen is None else seen
    contents = []
    for path_text in INCLUDE.findall(text):
        path = Path(path_text.strip("'\""))
        if not path.is_absolute():
            path = Path(root) / path
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        try:
            body = path.read_text()
        except OSError as error:
            raise CacheError(f"cannot read included file {path}: {error}")
        contents.append((str(path.relative_to(root)) if path.is_relative_to(root) else str(path), body))
        contents.extend(included_files(body, root, seen))
    return contents


def simulator_stamp():
    found = shutil.which("ngspice")
    if not found:
        raise CacheError("ngspice is not on PATH")
    status = os.stat(found)
    return f"{os.path.realpath(found)} {status.st_size} {status.st_mtime_ns}"


def deck_key(body, header_text, netlist_text, spiceinit_text, root):
    """Hash of the deck's own lines, its corner header, the cells it reaches, the project files it
    includes, the simulator set-up and the simulator, with the project's path left out."""
    definitions = subcircuits(netlist_text)
    includes = included_files(body, root)
    reach = body + "\n" + "\n".join(text for _, text in includes)
    digest = hashlib.sha256()
    for part in [body, header_text, spiceinit_text.replace(str(root), "$ROOT"), simulator_stamp()]:
        digest.update(part.encode())
        digest.update(b"\0")
    for name, text in includes:
        digest.update(f"{name}\0{text}\0".encode())
    for text in closure(definitions, reach):
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class DeckCache:
    """Output files of finished runs under folder/KEY, one writer for a key at a time."""

    def __init__(self, folder=None):
        self.folder = Path(folder) if folder is not None else default_folder()

    def run(self, key, run_folder, simulate, outputs=None):
        """Fills run_folder from the entry of key, or calls simulate() and keeps what it wrote
        (the named outputs only, where they are given). Returns True where the files came from an
        earlier run."""
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            entry = self.folder / key
            if entry.is_dir():
                for path in entry.iterdir():
                    shutil.copy2(path, Path(run_folder) / path.name)
                return True
            simulate()
            partial = self.folder / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            if outputs is None:
                kept = [path for path in Path(run_folder).iterdir() if path.is_file() and path.name not in KEPT_INPUTS]
            else:
                kept = [Path(run_folder) / name for name in outputs]
            for path in kept:
                if not path.is_file():
                    raise CacheError(f"the run wrote no {path}")
                shutil.copy2(path, partial / path.name)
            partial.rename(entry)
            return False

"""Runs shared between the benches of one sign-off run

Several benches simulate the same deck: the pn and model benches run the same oscillator-noise
estimate at each corner, the loop and model benches the same detector runs, and a fault check
reruns the model bench, most of whose decks do not hold the faulted block. When MIDRUNE_SHARE names
a folder, a deck that was already simulated there is not simulated again: its log and the files it
wrote are copied into the new run's folder.

A run is found by a key over everything that ngspice reads for it:
- the deck's text, with the paths of its own folder, its bench's folder and the project replaced;
- the text of every file it includes, and of those files' includes, except the kit's own files,
  which are named by their path;
- of the cell netlist, the subcircuits that the deck reaches and the lines outside any subcircuit;
- every file of its folder whose name the deck holds (an input, or an output of an earlier run
  there);
- ngspice's own path and the .spiceinit that spice.run writes.

A deck that loads a cosimulation library is never shared. A run that overlapped another run in the
same folder is not stored, because the files it wrote cannot be told from the other run's.
"""
import fcntl
import hashlib
import os
import re
import shutil
import threading
from contextlib import contextmanager
from pathlib import Path

ROOT = Path.cwd().resolve()
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
FILE_TOKEN = re.compile(r"[A-Za-z0-9_./-]+")


def folder():
    """The shared folder of this sign-off run, or None."""
    value = os.environ.get("MIDRUNE_SHARE")
    return Path(value) if value else None


def logical_lines(text):
    """Lines of TEXT with every '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Lines outside any subcircuit but comments and blank lines, and each subcircuit's text by its lower-case name."""
    outside, blocks, name, body = [], {}, None, []
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if name is None and match:
            name, body = match.group(1).lower(), [line]
        elif name is not None:
            body.append(line)
            if ENDS.match(line):
                blocks[name] = "\n".join(body)
                name = None
        elif line.strip() and not line.lstrip().startswith("*"):
            outside.append(line)
    return "\n".join(outside), blocks


def instanced(text):
    """Lower-case names of the subcircuits that the X lines of TEXT instance."""
    names = set()
    for line in logical_lines(text):
        if line[:1] in "xX":
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 2:
                names.add(words[-1].lower())
    return names


def reached(blocks, text):
    """Text of every subcircuit of BLOCKS that TEXT reaches, through the blocks' own instances."""
    seen, waiting = set(), list(instanced(text))
    while waiting:
        name = waiting.pop()
        if name in seen or name not in blocks:
            continue
        seen.add(name)
        waiting.extend(instanced(blocks[name]))
    return "\n".join(blocks[name] for name in sorted(seen))


class Keyed:
    """The key of one deck, and the files of its folder that it names."""

    def __init__(self, deck_text, run_folder):
        self.folder = Path(run_folder).resolve()
        self.bench = Path(os.environ.get("SIGNOFF_DIR", self.folder)).resolve()
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.kit = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.cells = []
        text = self.expand(deck_text, self.folder, 0)
        parts = [text]
        for path in sorted(set(self.cells)):
            outside, blocks = subcircuits(Path(path).read_text(errors="replace"))
            parts.append(outside)
            parts.append(reached(blocks, text))
        parts.append(str(shutil.which("ngspice")))
        digest = hashlib.sha256()
        for part in parts:
            digest.update(part.encode())
            digest.update(b"\0")
        self.key = digest.hexdigest()

    def plain(self, text):
        """TEXT with the run's own folders and the project's root replaced by names."""
        for path, name in ((self.folder, "<run>"), (self.bench, "<bench>"), (ROOT, "<root>")):
            text = text.replace(str(path), name)
        return text

    def expand(self, text, base, depth):
        if depth > 8:
            raise RecursionError("includes nested more than 8 deep")
        out = []
        for line in logical_lines(text):
            match = INCLUDE.match(line)
            if not match:
                out.append(self.plain(line))
                out.extend(self.inputs(line, base))
                continue
            path = Path(match.group(1).strip("\"'"))
            path = path if path.is_absolute() else base / path
            if str(path).startswith(self.kit + "/"):
                out.append(line)
            elif self.netlist and path.resolve() == Path(self.netlist).resolve():
                self.cells.append(path)
                out.append(".include <cells>" + match.group(2))
            elif path.is_file():
                out.append(f".include <{path.name}>" + match.group(2))
                out.append(self.expand(path.read_text(errors="replace"), path.parent, depth + 1))
            else:
                out.append(self.plain(line))
        return "\n".join(out)

    def inputs(self, line, base):
        """Text of each file of BASE that a word of LINE names."""
        found = []
        for word in FILE_TOKEN.findall(line):
            path = base / word
            if "." in word and path.is_file():
                found.append(f"<file {word}>\n" + path.read_text(errors="replace"))
        return found


# runs of this process by folder, to tell which ones overlapped another in the same folder
_active = {}
_active_lock = threading.Lock()


@contextmanager
def watched(run_folder):
    """Yield a record whose 'alone' stays True unless another run used RUN_FOLDER at the same time."""
    record = {"alone": True}
    key = str(Path(run_folder).resolve())
    with _active_lock:
        others = _active.setdefault(key, [])
        for other in others:
            other["alone"] = False
        if others:
            record["alone"] = False
        others.append(record)
    try:
        yield record
    finally:
        with _active_lock:
            _active[key].remove(record)


def snapshot(run_folder):
    """Size and modification time of each plain file of RUN_FOLDER."""
    return {entry.name: (entry.stat().st_mtime_ns, entry.stat().st_size)
            for entry in os.scandir(run_folder) if entry.is_file()}


@contextmanager
def claimed(key):
    """Hold the lock of KEY in the shared folder, so that one process runs a deck and the others wait."""
    share = folder()
    share.mkdir(parents=True, exist_ok=True)
    handle = os.open(share / f"{key}.lock", os.O_CREAT | os.O_RDWR, 0o600)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield share / key
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        os.close(handle)


def fetch(entry, run_folder):
    """Copy a stored run into RUN_FOLDER; its log text and the folder it first ran in, or None."""
    if not (entry / "done").is_file():
        return None
    for path in (entry / "files").iterdir():
        shutil.copyfile(path, Path(run_folder) / path.name)
    return (entry / "log.txt").read_text(), (entry / "done").read_text().strip()


def store(entry, run_folder, before, skip, text):
    """Store the log TEXT and every file of RUN_FOLDER that the run wrote, less those named in SKIP."""
    after = snapshot(run_folder)
    files = entry / "files"
    if entry.exists():
        shutil.rmtree(entry)
    files.mkdir(parents=True)
    for name, stamp in after.items():
        if name in skip or name.startswith(".") or before.get(name) == stamp:
            continue
        shutil.copyfile(Path(run_folder) / name, files / name)
    (entry / "log.txt").write_text(text)
    (entry / "done").write_text(str(Path(run_folder).resolve()) + "\n")

# Shared corner results
import contextlib
import fcntl
import hashlib
import io
import os
import pickle
import sys
import threading
from pathlib import Path

from benches import spice

STORE = spice.ROOT / "build" / "shared"
SOURCES = ("benches", "model", "rtl", "circuits", "tests/cases")
SETTINGS = ("signoff/swaplane.toml", "signoff/swaplane.limits.toml")
RESULT = "result.pickle"
MAGIC = b"swaplane shared corner result 1"

# Leave out signoff's per-run paths, because each bench gets its own folder. The files they name are read
# into the key themselves.
RUN_PATHS = {"SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"}


class SharedError(RuntimeError):
    pass


def source_files(root):
    """Every file the shared runs read from the project, in a fixed order, without Python's caches."""
    root = Path(root)
    files = []
    for name in SOURCES:
        folder = root / name
        if not folder.is_dir():
            raise SharedError(f"no folder {name} in {root}, so the shared result has no key")
        files += [path for path in folder.rglob("*") if path.is_file() and "__pycache__" not in path.parts
                  and path.suffix != ".pyc"]
    for name in SETTINGS:
        path = root / name
        if not path.is_file():
            raise SharedError(f"no file {name} in {root}, so the shared result has no key")
        files.append(path)
    return sorted(files, key=lambda path: path.relative_to(root).as_posix())


def uncommented(text):
    """SPICE text without its whole-line comments, because signoff titles each bench's netlist with the bench's
    own name."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def key(corner, root=None):
    """Hash of the corner, the header and netlist that the benches simulate with, ngspice's start-up file,
    signoff's corner settings and every source file."""
    root = Path(root or spice.ROOT)
    digest = hashlib.sha256()

    def add(label, data):
        data = data.encode() if isinstance(data, str) else data
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("format", MAGIC)
    add("corner", corner)
    add("header", uncommented(spice.header(corner)))
    add("netlist", uncommented(spice.netlist()))
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if startup and (Path(startup) / ".spiceinit").is_file():
        add("spiceinit", (Path(startup) / ".spiceinit").read_bytes())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in RUN_PATHS:
            add(f"environment {name}", os.environ[name])
    for path in source_files(root):
        add(f"file {path.relative_to(root).as_posix()}", path.read_bytes())
    return digest.hexdigest()


def place(store, corner, key):
    return Path(store) / f"{corner}-{key[:16]}"


def store(path, key, value):
    """Write value under key, through a temporary file, so a reader never sees half a result."""
    path = Path(path)
    payload = pickle.dumps(value, protocol=pickle.HIGHEST_PROTOCOL)
    head = b"\n".join([MAGIC, f"key {key}".encode(), f"sha256 {hashlib.sha256(payload).hexdigest()}".encode()])
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    with open(temporary, "wb") as handle:
        handle.write(head + b"\n" + payload)
        handle.flush()
        os.fsync(handle.fileno())
    os.replace(temporary, path)


def load(path, key, required=()):
    """The value stored under key in path. Anything else there, garbled or of another key, is an error."""
    path = Path(path)
    data = path.read_bytes()
    parts = data.split(b"\n", 3)
    if len(parts) != 4 or parts[0] != MAGIC or not parts[1].startswith(b"key ") or not parts[2].startswith(b"sha256 "):
        raise SharedError(f"{path} is garbled: it does not start as a stored shared result")
    stored_key = parts[1][4:].decode(errors="replace")
    if stored_key != key:
        raise SharedError(f"{path} holds the result of key {stored_key[:16]}, not {key[:16]}, so it is not read")
    if hashlib.sha256(parts[3]).hexdigest() != parts[2][7:].decode(errors="replace"):
        raise SharedError(f"{path} is garbled: its payload does not match its sha256")
    try:
        value = pickle.loads(parts[3])
    except Exception as error:
        raise SharedError(f"{path} is garbled: its payload cannot be read ({error})") from None
    if not isinstance(value, dict):
        raise SharedError(f"{path} is garbled: it holds a {type(value).__name__}, not a result")
    missing = [name for name in required if name not in value]
    if missing:
        raise SharedError(f"{path} is garbled: its result has no {', '.join(missing)}")
    return value


def obtain(folder, key, compute, log=print, required=()):
    """The result under key in folder, and whether it was "computed" here or "read".

    The first caller takes the folder's lock, computes and stores. Another caller blocks on the lock and then
    reads. The kernel drops the lock of a caller that dies, so a caller that then finds no result computes
    it itself."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / RESULT
    with open(folder / "lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            log(f"waiting on {folder / 'lock'} for the other bench's run of the shared part")
            fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if path.exists():
                return load(path, key, required), "read"
            value = compute()
            store(path, key, value)
            return value, "computed"
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


class Recorder(io.TextIOBase):
    """Passes text on to a stream and keeps its whole lines."""

    def __init__(self, stream):
        self.stream = stream
        self.lines = []
        self.partial = ""
        self.guard = threading.Lock()

    def write(self, text):
        with self.guard:
            self.stream.write(text)
            self.partial += text
            *whole, self.partial = self.partial.split("\n")
            self.lines += whole
        return len(text)

    def flush(self):
        self.stream.flush()


@contextlib.contextmanager
def recorded():
    """Keep every line printed meanwhile, from any thread, in the list yielded."""
    recorder = Recorder(sys.stdout)
    with contextlib.redirect_stdout(recorder):
        yield recorder.lines
    if recorder.partial:
        recorder.lines.append(recorder.partial)

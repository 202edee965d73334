import fcntl
import hashlib
import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The store's folder beside the benches' folders. The dot keeps it apart from every bench name.
FOLDER = ".shared"
# A reference to another file in a deck or start-up file: .include FILE, .lib FILE SECTION or osdi FILE. A .lib line
# with one word opens a section and names no file.
REFERENCE = re.compile(r"""^\s*(?:\.inc(?:lude)?\s+(?P<include>"[^"]*"|'[^']*'|\S+)\s*$|"""
                       r"""\.lib\s+(?P<library>"[^"]*"|'[^']*'|\S+)\s+(?P<section>\S+)\s*$|"""
                       r"""osdi\s+(?P<compiled>"[^"]*"|'[^']*'|\S+)\s*$)""", re.I)


class StoreError(Exception):
    pass


# STORE
def folder(run_folder):
    """The store of the signoff run that holds a bench's run folder.

    signoff gives each bench and corner the folder STAGE/BENCH/RUN and empties the whole run tree when a run starts, so
    the store at STAGE/.shared serves one run only."""
    run_folder = pathlib.Path(run_folder).resolve()
    store = run_folder.parent.parent / FOLDER
    try:
        store.mkdir(exist_ok=True)
    except OSError as error:
        raise StoreError(f"cannot make the store {store} ({error.strerror})") from None
    return store


# LOCKS
class Lock:
    """An exclusive lock on one record of the store, held by at most one process at a time.

    A process takes at most one lock at a time, and no process waits while it holds one, so two benches cannot wait
    for each other. The kernel releases the lock of a process that ends, however it ends."""
    held = None

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.handle = None

    def take(self, wait=True):
        """True once the lock is held. Without wait, False at once where another process holds it."""
        if Lock.held is not None:
            raise StoreError(f"{self.path}: this process already holds {Lock.held.path}, and takes one lock at a time")
        try:
            handle = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise StoreError(f"cannot open the lock {self.path} ({error.strerror})") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            os.close(handle)
            return False
        except OSError as error:
            os.close(handle)
            raise StoreError(f"cannot lock {self.path} ({error.strerror})") from None
        self.handle = handle
        Lock.held = self
        return True

    def release(self):
        if self.handle is None:
            return
        try:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
        finally:
            os.close(self.handle)
            self.handle = None
            Lock.held = None


# DIGESTS
def named(word, base):
    path = pathlib.Path(word.strip("\"'"))
    return path if path.is_absolute() else base / path


def add_file(hasher, path, seen, where, scan=True):
    """Adds a file's bytes, then those of every file that it references, each file once."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    try:
        content = path.read_bytes()
    except OSError as error:
        raise StoreError(f"cannot read {path}, which {where} names ({error.strerror})") from None
    hasher.update(f"file {len(content)}\n".encode())
    hasher.update(content)
    if scan:
        add_lines(hasher, content.decode(errors="replace").splitlines(), path.parent, seen, str(path))


def add_lines(hasher, lines, base, seen, where):
    """Adds each line, and in place of a reference the content of the file that it names, so that two decks that
    include equal files from different folders give one digest."""
    for line in lines:
        found = REFERENCE.match(line)
        if not found:
            hasher.update(f"line {line}\n".encode())
            continue
        word = found.group("include") or found.group("library") or found.group("compiled")
        hasher.update(f"reference {found.group('section') or ''}\n".encode())
        add_file(hasher, named(word, base), seen, where, scan=not found.group("compiled"))


def included(lines, where, base=ROOT):
    """The digest of deck lines with the content of every file that they include, as deep as the files go.

    A file that one of them names and that cannot be read fails, since the simulation would read it."""
    hasher = hashlib.sha256()
    add_lines(hasher, lines, pathlib.Path(base), set(), where)
    return hasher.hexdigest()


def sources(paths):
    """The digest of the files' names and bytes, in the order given."""
    hasher = hashlib.sha256()
    for path in paths:
        path = pathlib.Path(path)
        try:
            content = path.read_bytes()
        except OSError as error:
            raise StoreError(f"cannot read {path} ({error.strerror})") from None
        hasher.update(f"{path.name} {len(content)}\n".encode())
        hasher.update(content)
    return hasher.hexdigest()


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()

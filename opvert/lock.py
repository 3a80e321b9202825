"""Build folder lock"""

import fcntl
import os
import shlex
import sys
import tempfile
from pathlib import Path

LOCK_NAME = ".opvert.lock"
TAKE_ATTEMPTS = 20
READ_ATTEMPTS = 50

held = {}


class FolderLocked(RuntimeError):
    """Another opvert run holds the lock on the folder."""


class FolderNotWritable(RuntimeError):
    """A folder that a command writes into cannot be made or written."""


def missing_folders(folder):
    # the folder and those of its parents that do not exist yet, the outermost last
    missing = []
    for path in (folder, *folder.parents):
        if path.exists():
            break
        missing.append(path)
    return missing


def remove_empty(folders):
    for path in folders:
        try:
            path.rmdir()
        except OSError:
            return


def writable(folder, keep=False):
    # make the folder and write a file in it, because a read-only mount or a file in the way shows only here
    folder = Path(folder)
    made = missing_folders(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".opvert-write-"):
            pass
    except OSError as error:
        remove_empty(made)
        raise FolderNotWritable(f"folder {folder} cannot be written ({error.strerror or error})") from None

    # leave no new folder behind a check, so that a refused run changes nothing
    if not keep:
        remove_empty(made)
    return made


def holder_text(command):
    return f"pid {os.getpid()}\ncommand {command}\n"


def read_holder(handle):
    # read the holder's id and command line, written in one call after it took the lock
    for _ in range(READ_ATTEMPTS):
        handle.seek(0)
        fields = dict(line.split(" ", 1) for line in handle.read().splitlines() if " " in line)
        if "pid" in fields:
            return fields["pid"].strip(), fields.get("command", "").strip()
        os.sched_yield()
    return None, ""


def take(folder, command=None, out=None):
    """Lock folder for this process; refuse when a live run holds it, take it over when its run is gone."""
    folder = Path(folder)
    made = writable(folder, keep=True)
    path = folder / LOCK_NAME
    key = str(path.resolve())
    if key in held:
        return path
    command = command or shlex.join(["opvert", *sys.argv[1:]])
    out = out or (lambda text: print(text, file=sys.stderr, flush=True))

    # The kernel drops a flock when its process ends, so a lock file that can be locked was left by a run
    # that is gone. A file that another run unlinked between our open and our lock is opened again.
    for _ in range(TAKE_ATTEMPTS):
        try:
            handle = open(path, "a+")
        except OSError as error:
            remove_empty(made)
            raise FolderNotWritable(f"lock {path} cannot be written ({error.strerror or error})") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            pid, other = read_holder(handle)
            handle.close()
            remove_empty(made)
            raise FolderLocked(f"{folder} is in use by opvert run pid {pid or 'unknown'} ({other or 'no command line'}); "
                               f"wait for it to end, or remove {path} if that process is gone") from None
        try:
            same = os.fstat(handle.fileno()).st_ino == os.stat(path).st_ino
        except FileNotFoundError:
            same = False
        if not same:
            handle.close()
            continue

        # report a lock left by a run that is gone, then write this run's id
        pid, other = read_holder(handle)
        if pid is not None:
            out(f"opvert: the lock on {folder} was left by pid {pid} ({other}), which is gone; taking it over")
        handle.seek(0)
        handle.truncate()
        handle.write(holder_text(command))
        handle.flush()
        held[key] = (path, handle, made)
        return path
    raise FolderLocked(f"the lock {path} was replaced {TAKE_ATTEMPTS} times while this run tried to take it")


def release_all():
    # unlink before closing, so that no run locks a file that is about to go
    for key, (path, handle, made) in list(held.items()):
        try:
            path.unlink()
        except FileNotFoundError:
            pass
        handle.close()
        del held[key]

        # remove the folders that the lock made and nothing filled
        remove_empty(made)


def forget_in_child():
    # A forked worker closes its copy without unlinking, because the lock belongs to its parent.
    for key, (path, handle, made) in list(held.items()):
        handle.close()
        del held[key]

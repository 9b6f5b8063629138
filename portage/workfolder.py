"""Work folders that one run holds for as long as it lasts."""

import fcntl
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

LOCK_FILE = ".lock"
PLAIN_NAME = re.compile(r"[A-Za-z0-9_.+-]+")


def plain(name):
    """A name that can stand as one folder: letters, digits and _ . + -, and not only dots."""
    return isinstance(name, str) and PLAIN_NAME.fullmatch(name) is not None and name.strip(".") != ""


def remove_inside(folder, root, error):
    """Remove a folder of an earlier run, which must lie below root; anything else raises `error`."""
    folder, root = Path(folder), Path(root)
    resolved, top = folder.resolve(), root.resolve()
    if top not in resolved.parents:
        raise error(f"{folder} is not inside the work folder {root}, so it is not removed")
    if folder.is_symlink() or not folder.is_dir():
        raise error(f"{folder} is not a folder, so it is not removed")
    shutil.rmtree(resolved)


@contextmanager
def owned(folder, error):
    """Hold a work folder for one run; a second run on it, from this process or another, raises `error`.

    The lock is an flock on a file in the folder, so it goes with the process that holds it, however that ends.
    """
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / LOCK_FILE, "a")
    except OSError as failure:
        raise error(f"work folder {folder}: {failure.strerror or failure}") from None
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise error(f"work folder {folder} is in use by another run") from None
        yield folder

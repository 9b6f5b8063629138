"""Work folders that one run holds for as long as it lasts."""

import fcntl
from contextlib import contextmanager
from pathlib import Path

LOCK_FILE = ".lock"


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

"""python -m portage.char: characterise cells at the specification's corners and write one Liberty file per corner."""

import argparse
import sys
import time
from pathlib import Path

from portage import cells, spice
from portage.char import characterise as char
from portage.char.deck import DeckError
from portage.char.liberty import LibertyError, library_text
from portage.char.logic import FunctionError
from portage.char.run import CharError, workers

CENTRAL_LIBRARY = "portage_central"
PARTIAL = ".partial"


def library_name(names, library):
    """The library's name; the central one, named or taken by default, only for exactly the central cells."""
    if library is not None:
        if not library.strip() or Path(library).name != library:
            raise CharError(f"--library {library!r} is not a file name")
        if library != CENTRAL_LIBRARY:
            return library
    if sorted(names) != sorted(cells.CENTRAL):
        raise CharError(f"the cells {' '.join(names)} are not the central cells, so they would overwrite the "
                        f"{CENTRAL_LIBRARY} library; name another library with --library")
    return CENTRAL_LIBRARY


def write_libraries(texts, out):
    """Every file under a temporary name first, renamed only when all are written; a failure leaves none."""
    targets = {name: out / f"{name}.lib" for name in texts}
    partial = {name: out / f".{name}.lib{PARTIAL}" for name in texts}
    try:
        for name, text in texts.items():
            partial[name].write_text(text)
        for name in texts:
            partial[name].replace(targets[name])
    except OSError as error:
        remove([*partial.values(), *targets.values()])
        place = error.filename2 or error.filename
        raise CharError(f"can't write {place}: {error.strerror or error}") from None
    return list(targets.values())


def remove(paths):
    for path in paths:
        if path.is_file() or path.is_symlink():
            path.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.char")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--library", default=None,
                        help=f"library name, each file being NAME_CORNER.lib; {CENTRAL_LIBRARY} when the cells are "
                             f"the central ones, and needed for any other list")
    parser.add_argument("--out", default=str(char.ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(char.CHAR))
    parser.add_argument("--extracted", default=str(char.EXTRACTED))
    parser.add_argument("--lef", default=str(char.ROOT / "build" / "lef"))
    parser.add_argument("--models", default=str(spice.MODELS))
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--jobs", type=int, default=None, help="at most this many ngspice processes; default the cores")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out)
    try:
        names = char.cell_list(args.cells)
        library = library_name(names, args.library)
        corners = char.corners(args.limits)
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    targets = [out / f"{library}_{corner.name}.lib" for corner in corners]
    try:
        try:
            out.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise CharError(f"output folder {out}: {error.strerror or error}") from None
        # the files of an earlier run must not outlive a failure of this one
        remove(targets)
        count = workers(args.jobs)
        libraries = char.characterise(names, corners, count, Path(args.work), Path(args.extracted),
                                      Path(args.models))
        texts = {}
        for corner in corners:
            name = f"{library}_{corner.name}"
            texts[name] = library_text(name, corner, libraries[corner.name], args.lef)
        written = write_libraries(texts, out)
    except (CharError, DeckError, LibertyError, FunctionError, KeyError, ValueError) as error:
        remove(targets)
        print(f"char: {error}", file=sys.stderr)
        print("char: stopped; no Liberty file written", file=sys.stderr)
        return 1
    for path in written:
        print(f"char: wrote {path}")
    print(f"char: {len(names)} cells at {len(corners)} corners on {count} workers in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

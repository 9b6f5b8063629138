"""python -m portage.char: characterise cells at the specification's corners and write one Liberty file per corner."""

import argparse
import sys
import time
from pathlib import Path

from portage import offstate
from portage.char import cellspec, characterise as char
from portage.char.liberty import LibertyError, library_text
from portage.char.run import CharError, workers
from portage.char.deck import DeckError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m portage.char")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--library", default="portage_central", help="library name; each file is NAME_CORNER.lib")
    parser.add_argument("--out", default=str(char.ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(char.CHAR))
    parser.add_argument("--extracted", default=str(char.EXTRACTED))
    parser.add_argument("--lef", default=str(char.ROOT / "build" / "lef"))
    parser.add_argument("--models", default=str(offstate.MODELS))
    parser.add_argument("--limits", default=str(offstate.LIMITS))
    parser.add_argument("--jobs", type=int, default=None, help="at most this many ngspice processes; default the cores")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        for name in args.cells:
            cellspec.cell(name)
        corners = char.corners(args.limits)
        count = workers(args.jobs)
        libraries = char.characterise(args.cells, corners, count, Path(args.work), Path(args.extracted),
                                      Path(args.models))
        texts = {}
        for corner in corners:
            name = f"{args.library}_{corner.name}"
            texts[name] = library_text(name, corner, libraries[corner.name], args.lef)
    except (CharError, DeckError, LibertyError, KeyError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        print("char: stopped; no Liberty file written", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.lib").write_text(text)
        print(f"char: wrote {out / name}.lib")
    print(f"char: {len(args.cells)} cells at {len(corners)} corners on {count} workers in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

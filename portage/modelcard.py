"""Model card values of a device as ngspice evaluates them for one size at one corner, read with showmod from a deck
that holds the device alone, so that the bin and the corner's expressions are the kit's own."""

import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

# an outer guard only: a deck of a few devices and one operating point takes well under a second
GUARD_SECONDS = 120
MARKER = "modelcard"
VALUE = re.compile(r"^\s*(\w+)\s+(\S+)\s*$")
BAD_LINE = re.compile(r"\berror\b|\bfailed\b|no matching", re.IGNORECASE)


class ModelCardError(RuntimeError):
    pass


def size(model, w_um, l_um):
    return f"{model} w={w_um:g} l={l_um:g} um"


def corner_of(header):
    """The corner that a header names on its first line ('* tt_025C_1v80'), else the header's path."""
    try:
        first = Path(header).read_text().splitlines()[:1]
    except (OSError, UnicodeDecodeError) as error:
        raise ModelCardError(f"can't read the header {header}: {error}") from None
    words = first[0].lstrip("*").split() if first and first[0].startswith("*") else []
    return words[0] if len(words) == 1 else str(header)


def deck(header, devices, names):
    lines = [f"model card values of {len(devices)} devices", f".include {Path(header).resolve()}"]
    for index, (model, w_um, l_um) in enumerate(devices):
        lines.append(f"xcard{index} 0 0 0 0 {model} w={w_um:g} l={l_um:g}")
    lines += [".control", "set num_threads=1", "op"]
    for index, (model, _, _) in enumerate(devices):
        lines += [f"echo {MARKER} {index}", f"showmod m.xcard{index}.m{model} : {' '.join(names)}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_output(text, devices, names, corner):
    """{device: {name: value}} from ngspice's output; a missing, repeated, unreadable or infinite value is an error."""
    blocks = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] == MARKER:
            try:
                current = devices[int(words[1])]
            except (ValueError, IndexError):
                raise ModelCardError(f"{corner}: line {number} of ngspice's output names no device: {line.strip()}")
            if current in blocks:
                raise ModelCardError(f"{corner}: {size(*current)} is printed twice (line {number})")
            blocks[current] = {}
            continue
        if BAD_LINE.search(line):
            where = f"{size(*current)}: " if current else ""
            raise ModelCardError(f"{corner}: {where}line {number} of ngspice's output says: {line.strip()[:120]}")
        match = VALUE.match(line)
        if current is None or not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        where = f"{size(*current)} at {corner}: {name}"
        if name in blocks[current]:
            raise ModelCardError(f"{where} is printed twice (line {number})")
        if set(word) == {"?"}:
            raise ModelCardError(f"{where} is not in the model card; ngspice prints {word} (line {number})")
        try:
            value = float(word)
        except ValueError:
            raise ModelCardError(f"{where} reads {word!r}, not a number (line {number})") from None
        if not math.isfinite(value):
            raise ModelCardError(f"{where} is {value} (line {number})")
        blocks[current][name] = value
    for device in devices:
        values = blocks.get(device)
        if values is None:
            raise ModelCardError(f"{size(*device)} at {corner}: ngspice printed no model card")
        for name in names:
            if name not in values:
                raise ModelCardError(f"{size(*device)} at {corner}: {name} is missing from the model card")
    return blocks


def cards(header, devices, names, folder, corner=None):
    """{(model, w_um, l_um): {name: value}} for several devices in one ngspice run, in the model card's units."""
    devices = list(dict.fromkeys((model, float(w_um), float(l_um)) for model, w_um, l_um in devices))
    names = [name.lower() for name in names]
    if not devices or not names:
        raise ModelCardError("no device or no parameter to read")
    for name in names:
        if not re.fullmatch(r"[a-z]\w*", name):
            raise ModelCardError(f"{name!r} is not a model parameter name")
    for model, w_um, l_um in devices:
        if not re.fullmatch(r"\w+", model) or not (w_um > 0 and l_um > 0 and math.isfinite(w_um * l_um)):
            raise ModelCardError(f"{size(model, w_um, l_um)}: not a model name and a size")
    corner = corner or corner_of(header)
    text = deck(header, devices, names)
    # a name per content, so that two readers sharing the folder never write one deck
    stem = f"{MARKER}_{hashlib.sha1(text.encode()).hexdigest()[:12]}"
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{stem}.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    except OSError as error:
        raise ModelCardError(f"{corner}: work folder {folder}: {error.strerror or error}") from None
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"),
                                timeout=GUARD_SECONDS)
    except FileNotFoundError:
        raise ModelCardError(f"{corner}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelCardError(f"{corner}: ngspice ran past {GUARD_SECONDS} s on {folder / stem}.sp") from None
    output = result.stdout + result.stderr
    try:
        (folder / f"{stem}.log").write_text(output)
    except OSError as error:
        raise ModelCardError(f"{corner}: {folder / stem}.log: {error.strerror or error}") from None
    if result.returncode != 0:
        said = next((line.strip() for line in output.splitlines() if BAD_LINE.search(line)), "")
        raise ModelCardError(f"{corner}: ngspice exited {result.returncode} on {', '.join(size(*d) for d in devices)}"
                             f"{f' ({said[:120]})' if said else ''}; see {folder / stem}.log")
    return read_output(output, devices, names, corner)


def card(header, model, w_um, l_um, names, folder, corner=None):
    """{name: value} of the model card that ngspice picks for model at w_um by l_um, with the header's models.

    header is the path of a file of model library lines, as $SIGNOFF_HEADER names; folder holds the deck and log.
    """
    return cards(header, [(model, w_um, l_um)], names, folder, corner)[(model, float(w_um), float(l_um))]

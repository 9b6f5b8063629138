"""Reading a run's ngspice log: every figure starts as NaN, and a failed or erroneous line fails the whole deck."""

import math
import re

from portage.char.deck import RESULT, RESULT_END

BAD = re.compile(r"\bfailed\b|\berror\b|\bno such vector\b|\btimestep too small\b", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


def read_log(text, labels, names, where):
    """Figures of each run, from RESULT lines; labels name the runs in order, names the figures each line must hold.

    Raises RunError, naming `where` and the run, for a failed measurement, an error line, a line that can't be
    read or does not end in the marker, a run with no line or two, or a figure left NaN.
    """
    runs = len(labels)
    done = 0
    for line in text.splitlines():
        if line.startswith(RESULT + " "):
            done += 1
        elif BAD.search(line):
            point = labels[done] if done < runs else "after the last run"
            raise RunError(f"{where}, {point}: ngspice says: {line.strip()}")
    values = [{name: math.nan for name in names} for _ in range(runs)]
    seen = [0] * runs
    for line in text.splitlines():
        if not line.startswith(RESULT + " "):
            continue
        words = line.split()
        if words[-1] != RESULT_END:
            raise RunError(f"{where}: the result line {line.strip()!r} does not end in {RESULT_END}, "
                           f"so it was cut short")
        words = words[:-1]
        try:
            index = int(words[1])
        except (IndexError, ValueError):
            raise RunError(f"{where}: can't read the run number in {line!r}") from None
        if not 0 <= index < runs:
            raise RunError(f"{where}: run {index} is not one of the {runs} runs")
        seen[index] += 1
        found = {}
        for word in words[2:]:
            match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
            if not match:
                raise RunError(f"{where}, {labels[index]}: can't read {word!r}")
            if match.group(1) in found:
                raise RunError(f"{where}, {labels[index]}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
        if sorted(found) != sorted(names):
            missing = sorted(set(names) - set(found))
            extra = sorted(set(found) - set(names))
            raise RunError(f"{where}, {labels[index]}: figures missing {missing} or unexpected {extra}")
        values[index].update(found)
    for index, count in enumerate(seen):
        if count != 1:
            raise RunError(f"{where}, {labels[index]}: {count} result lines, not one")
    for index, figures in enumerate(values):
        for name, value in figures.items():
            if not math.isfinite(value):
                raise RunError(f"{where}, {labels[index]}: {name} is {value}")
    return values

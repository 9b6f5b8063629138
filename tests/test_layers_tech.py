import dataclasses
import os
from dataclasses import dataclass
from pathlib import Path

import pytest

from portage.sky130 import layers

AMOUNT_STEPS = {"grow", "grow-min", "shrink", "bridge", "squares-grid", "close", "bloat-or"}
STYLE_SETTINGS = {"scalefactor", "scale", "options", "gridlimit", "render"}


class TechError(ValueError):
    pass


@dataclass
class Statement:
    kind: str
    name: str
    source: str
    line: int
    steps: list

    @property
    def first_source_word(self):
        words = self.source.replace(",", " ").split()
        return words[0] if words else None

    @property
    def calma(self):
        found = [step.split() for step in self.steps if step.split()[0] == "calma"]
        if not found:
            return None
        if len(found) > 1:
            raise TechError(f"line {self.line}: {self.kind} {self.name} has {len(found)} calma lines")
        words = found[0]
        if len(words) != 3 or not all(word.isdigit() for word in words[1:]):
            raise TechError(f"line {self.line}: {self.kind} {self.name}: calma line {' '.join(words)!r} is not 'calma L D'")
        return int(words[1]), int(words[2])


def tech_text():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert path.is_file(), f"tech file {path} is missing"
    return path.read_text()


def gdsii_statements(text):
    """The layer and templayer statements of cifoutput style gdsii, steps with white space normalised."""
    statements = []
    current = None
    state = "before"
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if state == "before":
            if words == ["cifoutput"]:
                state = "section"
            continue
        if state == "section":
            if words == ["end"]:
                break
            if words == ["style", "gdsii"]:
                state = "style"
            continue

        # inside style gdsii
        keyword = words[0]
        if keyword == "style" or words == ["end"]:
            state = "ended"
            break
        if keyword in ("layer", "templayer"):
            if len(words) < 2:
                raise TechError(f"line {number}: {keyword} without a name")
            current = Statement(keyword, words[1], " ".join(words[2:]), number, [])
            statements.append(current)
        elif keyword in STYLE_SETTINGS:
            current = None
        elif current is None:
            raise TechError(f"line {number}: step {' '.join(words)!r} has no layer or templayer before it")
        else:
            current.steps.append(" ".join(words))

    if state in ("before", "section"):
        raise TechError("no cifoutput style gdsii in the tech text")
    if state != "ended":
        raise TechError("cifoutput style gdsii runs to the end of the tech text")
    if not statements:
        raise TechError("cifoutput style gdsii has no layer statements")
    return statements


def find_statements(cite, statements):
    words = cite.split()
    if len(words) not in (2, 3) or words[0] not in ("layer", "templayer"):
        raise TechError(f"cite {cite!r} is not 'layer|templayer NAME [SOURCE]'")
    return [
        statement for statement in statements
        if statement.kind == words[0] and statement.name == words[1]
        and (len(words) == 2 or statement.first_source_word == words[2])
    ]


def amount_steps(steps):
    normal = (" ".join(step.split()) for step in steps)
    return [step for step in normal if step.split()[0] in AMOUNT_STEPS]


def table_problems(derived, statements):
    """One line for each entry of the table that its tech statement does not bear out."""
    problems = []
    for entry in derived:
        try:
            found = find_statements(entry.cite, statements)
        except TechError as error:
            problems.append(f"{entry.name}: {error}")
            continue
        if len(found) != 1:
            problems.append(f"{entry.name}: cite {entry.cite!r} matches {len(found)} statements of style gdsii")
            continue
        statement = found[0]
        where = f"tech line {statement.line}"

        if statement.name != entry.name:
            problems.append(f"{entry.name}: cite names {statement.name} ({where})")
        ours = amount_steps(entry.steps)
        theirs = amount_steps(statement.steps)
        if ours != theirs:
            problems.append(f"{entry.name}: steps {ours} differ from the tech file's {theirs} ({where})")
        try:
            calma = statement.calma
        except TechError as error:
            problems.append(f"{entry.name}: {error}")
            continue
        if calma != entry.gds:
            problems.append(f"{entry.name}: gds {entry.gds} but the tech file writes calma {calma} ({where})")
    return problems


def replaced(entry_name, old, new):
    table = []
    for entry in layers.DERIVED:
        if entry.name == entry_name:
            steps = tuple(new if step == old else step for step in entry.steps)
            assert steps != entry.steps, f"{entry_name} has no step {old!r}"
            entry = dataclasses.replace(entry, steps=steps)
        table.append(entry)
    return tuple(table)


@pytest.fixture(scope="module")
def statements():
    return gdsii_statements(tech_text())


# the real table

def test_table_follows_the_tech_file(statements):
    assert table_problems(layers.DERIVED, statements) == []


# faults the comparison must catch

def test_contact_separation_190_fails_naming_cont(statements):
    table = replaced("CONT", "squares-grid 0 170 170", "squares-grid 0 170 190")
    problems = table_problems(table, statements)
    assert len(problems) == 1
    assert problems[0].startswith("CONT: ")


def test_nsdm_grow_changed_fails(statements):
    table = replaced("NSDM", "grow 185", "grow 180")
    problems = table_problems(table, statements)
    assert len(problems) == 1
    assert problems[0].startswith("NSDM: ")


def test_dropped_amount_step_fails(statements):
    table = tuple(
        dataclasses.replace(entry, steps=entry.steps[1:]) if entry.name == "NPC" else entry
        for entry in layers.DERIVED
    )
    problems = table_problems(table, statements)
    assert len(problems) == 1
    assert problems[0].startswith("NPC: ")


def test_wrong_gds_number_fails(statements):
    table = tuple(
        dataclasses.replace(entry, gds=(66, 20)) if entry.name == "CONT" else entry
        for entry in layers.DERIVED
    )
    problems = table_problems(table, statements)
    assert len(problems) == 1 and "calma (66, 44)" in problems[0]


def test_cite_matching_no_statement_fails(statements):
    table = tuple(
        dataclasses.replace(entry, cite="layer CONT allvia") if entry.name == "CONT" else entry
        for entry in layers.DERIVED
    )
    assert table_problems(table, statements) == ["CONT: cite 'layer CONT allvia' matches 0 statements of style gdsii"]


def test_cite_matching_two_statements_fails(statements):
    table = tuple(
        dataclasses.replace(entry, cite="layer CONT") if entry.name == "CONT" else entry
        for entry in layers.DERIVED
    )
    assert table_problems(table, statements) == ["CONT: cite 'layer CONT' matches 3 statements of style gdsii"]


def test_malformed_cite_fails(statements):
    table = tuple(
        dataclasses.replace(entry, cite="CONT allcont") if entry.name == "CONT" else entry
        for entry in layers.DERIVED
    )
    problems = table_problems(table, statements)
    assert len(problems) == 1 and "is not 'layer|templayer NAME [SOURCE]'" in problems[0]


# parser

SAMPLE = """\
cifoutput
style gdsii
 scalefactor 10  nanometers
 layer CONT allcont
\tsquares-grid 0 170 170   # cut array
\tcalma\t66 44

 # a comment line
 templayer diffcutarea pdc,ndc
\tgrow 90
 render CONT via 0.5 0.43
style drc
 layer CONT allcont
\tsquares-grid 0 170 190
end
"""


def test_parser_reads_statements_and_steps():
    statements = gdsii_statements(SAMPLE)
    assert [(item.kind, item.name, item.source) for item in statements] == [
        ("layer", "CONT", "allcont"),
        ("templayer", "diffcutarea", "pdc,ndc"),
    ]
    assert statements[0].steps == ["squares-grid 0 170 170", "calma 66 44"]
    assert statements[0].calma == (66, 44)
    assert statements[1].steps == ["grow 90"]
    assert statements[1].calma is None
    assert statements[1].first_source_word == "pdc"


def test_parser_refuses_a_step_with_no_statement():
    text = SAMPLE.replace(" scalefactor 10  nanometers\n", " scalefactor 10  nanometers\n\tgrow 40\n")
    with pytest.raises(TechError, match="step 'grow 40' has no layer or templayer before it"):
        gdsii_statements(text)


def test_parser_refuses_a_step_after_render():
    text = SAMPLE.replace("style drc\n", "\tgrow 40\nstyle drc\n")
    with pytest.raises(TechError, match="has no layer or templayer before it"):
        gdsii_statements(text)


def test_parser_refuses_text_without_style_gdsii():
    with pytest.raises(TechError, match="no cifoutput style gdsii"):
        gdsii_statements(SAMPLE.replace("style gdsii", "style drcfast"))


def test_parser_refuses_text_without_cifoutput():
    with pytest.raises(TechError, match="no cifoutput style gdsii"):
        gdsii_statements(SAMPLE.replace("cifoutput", "cifinput"))


def test_parser_refuses_a_style_that_never_ends():
    with pytest.raises(TechError, match="runs to the end"):
        gdsii_statements(SAMPLE.split("style drc")[0])


def test_parser_refuses_a_nameless_statement():
    with pytest.raises(TechError, match="layer without a name"):
        gdsii_statements(SAMPLE.replace(" layer CONT allcont\n\tsquares", " layer\n\tsquares", 1))


def test_bad_calma_line_is_a_problem():
    statements = gdsii_statements(SAMPLE.replace("calma\t66 44", "calma 66"))
    table = (layers.Derived("CONT", (66, 44), "allcont", ("squares-grid 0 170 170",), "layer CONT allcont"),)
    problems = table_problems(table, statements)
    assert len(problems) == 1 and "is not 'calma L D'" in problems[0]


def test_missing_tech_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="is missing"):
        tech_text()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AssertionError, match="PDK_ROOT is not set"):
        tech_text()

"""SPICE decks rendered from templates, and what a run of one must print."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

LABEL_PATTERN = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.+-]*")


def render(template: str | Path, **values) -> str:
    """Fill a deck template with `values`.

    `template` is either the name of a template in fuage/spice/decks (without
    the .sp suffix) or the path of a template file. Every placeholder must be
    given a value, otherwise KeyError is raised. ngspice uses `$` to start an
    inline comment, so templates must write it as `$$`.
    """
    if isinstance(template, Path) or template.endswith(".sp"):
        source = Path(template).read_text()
    else:
        source = resources.files("fuage.spice").joinpath("decks", f"{template}.sp").read_text()

    return Template(source).substitute({name: str(value) for name, value in values.items()})


@dataclass(frozen=True)
class Bound:
    """A printed value that must lie within `tolerance` of a level, or of another printed value.

    `level` is a number, or the name and index of the value that the run prints for it.
    """

    name: str
    index: int
    level: float | tuple[str, int]
    tolerance: float
    what: str


@dataclass
class Deck:
    """One ngspice run and the measurements it must print.

    `expect` maps each measurement name to how many times it is printed,
    since a deck can sweep a grid and print the same name once per point.
    Names in `optional` may print fewer times or not at all, which is how a
    search marks captures that are allowed to fail.

    `raw` maps each vector the deck writes to its raw file `raw_file` to the
    length the vector must have. The runner reads them back with the printed
    values, so a deck can hand over a whole sweep without printing it.

    A run whose printed values break one of `bounds` fails like one that
    left out a measurement.
    """

    text: str
    label: str
    includes: list[Path]
    osdi: Path
    expect: dict[str, int]
    optional: set[str] = field(default_factory=set)
    captures: int = 1
    stage: str = ""
    raw: dict[str, int] = field(default_factory=dict)
    bounds: list[Bound] = field(default_factory=list)

    def __post_init__(self):
        if not LABEL_PATTERN.fullmatch(self.label):
            raise ValueError(f"deck label {self.label!r} is not a safe file name")

        # ngspice silently takes the first line as the title, so a deck that
        # starts with a card would lose it
        title = self.text.split("\n", 1)[0].strip()
        if not title or title.startswith("."):
            raise ValueError(f"deck {self.label} must start with a title line, not {title!r}")

        self.includes = [Path(path) for path in self.includes]
        self.osdi = Path(self.osdi)
        self.expect = {name.lower(): count for name, count in self.expect.items()}
        self.optional = {name.lower() for name in self.optional}
        self.raw = {name.lower(): count for name, count in self.raw.items()}

        for bound in self.bounds:
            names = [bound.name] + ([bound.level[0]] if isinstance(bound.level, tuple) else [])
            missing = [name for name in names if name.lower() not in self.expect]
            if missing:
                raise ValueError(f"deck {self.label} bounds {', '.join(missing)}, which it does not print")

        both = sorted(set(self.raw) & set(self.expect))
        if both:
            raise ValueError(f"deck {self.label} both prints and writes {', '.join(both)}")

    @property
    def raw_file(self) -> str:
        return Deck.raw_name(self.label)

    @staticmethod
    def raw_name(label: str) -> str:
        """The raw file of a deck in its run folder, in lower case because the runner lowers every command."""
        return f"{label.lower()}.raw"

"""Liberty text reader, with cell selection and attribute dropping."""

from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    def __init__(self, message: str, source: str | None = None, line: int | None = None):
        self.source = source
        self.line = line
        if source is not None and line is not None:
            message = f"{source}:{line}: {message}"
        elif source is not None:
            message = f"{source}: {message}"
        super().__init__(message)


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


@dataclass
class Attribute:
    name: str
    value: str


@dataclass
class Complex:
    name: str
    args: list[str]


@dataclass
class Group:
    kind: str
    args: list[str]
    items: list[Attribute | Complex | Group]
    line: int
    source: str = field(default="<text>", repr=False, compare=False)

    @property
    def name(self) -> str | None:
        return unquote(self.args[0]) if self.args else None

    def attr(self, name: str) -> str | None:
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item.value
        return None

    def unquoted(self, name: str) -> str | None:
        value = self.attr(name)
        return None if value is None else unquote(value)

    def groups(self, kind: str) -> list[Group]:
        return [item for item in self.items if isinstance(item, Group) and item.kind == kind]

    def group(self, kind: str, name: str | None = None) -> Group:
        for item in self.groups(kind):
            if name is None or item.name == name:
                return item
        wanted = kind if name is None else f"{kind} ({name})"
        raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {wanted} group",
                           self.source, self.line)

    def complexes(self, name: str) -> list[Complex]:
        return [item for item in self.items if isinstance(item, Complex) and item.name == name]


# Tokens
WORD, STRING, PUNCT, END = "word", "string", "punct", "end"

CONTINUATION = re.compile(r"\\[ \t]*\r?\n")

TOKEN = re.compile(r"""
    (?P<space>(?:\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*)+)
  | (?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/]|/(?![*/]))+)
""", re.VERBOSE | re.DOTALL)

# Each match runs to the next brace outside a string or comment.
BRACES = re.compile(r'''(?:[^{}"/]++|"(?:[^"\\\n]|\\.)*+"|/\*.*?\*/|//[^\n]*+|/)*+([{}])''',
                    re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    start: int
    end: int


class Parser:
    def __init__(self, text: str, source: str, cells: set[str] | None,
                 drop: frozenset[str] | set[str], skip: frozenset[str] | set[str]):
        self.text = text
        self.source = source
        self.cells = cells
        self.drop = drop
        self.skip = skip
        self.position = 0
        self.pending: Token | None = None
        self.line_position = 0
        self.line_number = 1

    def line_at(self, position: int) -> int:
        if position >= self.line_position:
            self.line_number += self.text.count("\n", self.line_position, position)
        else:
            self.line_number -= self.text.count("\n", position, self.line_position)
        self.line_position = position
        return self.line_number

    def error(self, message: str, position: int) -> LibertyError:
        return LibertyError(message, self.source, self.line_at(position))

    # Scanning
    def scan(self) -> Token:
        text = self.text
        while True:
            if self.position >= len(text):
                return Token(END, "", len(text), len(text))
            match = TOKEN.match(text, self.position)
            if match is None:
                rest = text[self.position:self.position + 2]
                if rest.startswith('"'):
                    raise self.error("unterminated string", self.position)
                if rest == "/*":
                    raise self.error("unterminated comment", self.position)
                raise self.error(f"unexpected character {rest[0]!r}", self.position)
            self.position = match.end()
            kind = match.lastgroup
            if kind == "space":
                continue
            value = match.group()
            if kind == "string":
                value = CONTINUATION.sub("", value)
            return Token(kind, value, match.start(), match.end())

    def next(self) -> Token:
        if self.pending is not None:
            token, self.pending = self.pending, None
            return token
        return self.scan()

    def peek(self) -> Token:
        if self.pending is None:
            self.pending = self.scan()
        return self.pending

    def expect(self, punct: str, after: str) -> Token:
        token = self.next()
        if token.kind != PUNCT or token.text != punct:
            raise self.error(f"expected '{punct}' after {after}, found {describe(token)}",
                             token.start)
        return token

    def skip_body(self, group_line: int, kind: str) -> None:
        # Only the braces are tracked here, so the skipped text is not checked.
        assert self.pending is None
        depth = 1
        for match in BRACES.finditer(self.text, self.position):
            brace = match.group(1)
            if brace == "{":
                depth += 1
            elif brace == "}":
                depth -= 1
                if depth == 0:
                    self.position = match.end()
                    return
        raise LibertyError(f"missing '}}' for {kind} group opened here", self.source, group_line)

    # Grammar
    def library(self) -> Group:
        token = self.next()
        if token.kind != WORD or token.text != "library":
            raise self.error(f"expected 'library', found {describe(token)}", token.start)
        line = self.line_at(token.start)
        self.expect("(", "library")
        args = self.arguments()
        self.expect("{", "library (...)")
        top = Group("library", args, [], line, self.source)
        self.body(top, inside_cell=False)
        token = self.next()
        while token.kind == PUNCT and token.text == ";":
            token = self.next()
        if token.kind != END:
            raise self.error(f"text after the library group: {describe(token)}", token.start)
        return top

    def body(self, group: Group, inside_cell: bool) -> None:
        while True:
            token = self.next()
            if token.kind == PUNCT and token.text == "}":
                return
            if token.kind == PUNCT and token.text == ";":
                continue
            if token.kind == END:
                raise LibertyError(f"missing '}}' for {group.kind} group opened here",
                                   self.source, group.line)
            if token.kind != WORD:
                raise self.error(f"expected an attribute or group name, found {describe(token)}",
                                 token.start)
            name = token.text
            separator = self.next()
            if separator.kind == PUNCT and separator.text == ":":
                value = self.value(name)
                self.optional_semicolon()
                if not (inside_cell and name in self.drop):
                    group.items.append(Attribute(name, value))
            elif separator.kind == PUNCT and separator.text == "(":
                args = self.arguments()
                following = self.peek()
                if following.kind == PUNCT and following.text == "{":
                    self.next()
                    self.subgroup(group, name, args, self.line_at(token.start), inside_cell)
                else:
                    self.optional_semicolon()
                    if not (inside_cell and name in self.drop):
                        group.items.append(Complex(name, args))
            else:
                raise self.error(f"expected ':' or '(' after {name}, found {describe(separator)}",
                                 separator.start)

    def subgroup(self, parent: Group, kind: str, args: list[str], line: int,
                 inside_cell: bool) -> None:
        unwanted = kind in self.skip or (
            kind == "cell" and self.cells is not None
            and (not args or unquote(args[0]) not in self.cells))
        if unwanted:
            self.skip_body(line, kind)
            return
        child = Group(kind, args, [], line, self.source)
        self.body(child, inside_cell or kind == "cell")
        parent.items.append(child)

    def value(self, name: str) -> str:
        token = self.next()
        if token.kind not in (WORD, STRING):
            raise self.error(f"missing value for {name}", token.start)
        parts = [token.text]
        end = token.end
        # Unquoted expressions such as `A & B` run on until the line ends.
        while True:
            following = self.peek()
            if following.kind not in (WORD, STRING) or "\n" in self.text[end:following.start]:
                break
            self.next()
            parts.append(following.text)
            end = following.end
        return " ".join(parts)

    def arguments(self) -> list[str]:
        args: list[str] = []
        while True:
            token = self.next()
            if token.kind == PUNCT and token.text == ")":
                return args
            parts: list[str] = []
            while token.kind in (WORD, STRING):
                parts.append(token.text)
                token = self.next()
            if not parts:
                raise self.error(f"expected an argument, found {describe(token)}", token.start)
            args.append(" ".join(parts))
            if token.kind == PUNCT and token.text == ")":
                return args
            if token.kind != PUNCT or token.text != ",":
                raise self.error(f"expected ',' or ')', found {describe(token)}", token.start)

    def optional_semicolon(self) -> None:
        following = self.peek()
        if following.kind == PUNCT and following.text == ";":
            self.next()


def describe(token: Token) -> str:
    return "end of file" if token.kind == END else repr(token.text)


def parse(text: str, source: str = "<text>", cells: set[str] | None = None,
          drop: frozenset[str] | set[str] = frozenset(),
          skip: frozenset[str] | set[str] = frozenset()) -> Group:
    """Parse Liberty text and return its library group.

    Cell groups not named in `cells` and groups whose kind is in `skip` are passed
    over without being built. Attributes named in `drop` are left out inside cells.
    """
    return Parser(text, source, cells, drop, skip).library()


def read_library(path: str | Path, cells: set[str] | None = None,
                 drop: frozenset[str] | set[str] = frozenset(),
                 skip: frozenset[str] | set[str] = frozenset()) -> Group:
    path = Path(path)
    try:
        if path.name.endswith(".gz"):
            with gzip.open(path, "rt", encoding="latin-1") as stream:
                text = stream.read()
        else:
            text = path.read_text(encoding="latin-1")
    except (OSError, EOFError) as error:
        raise LibertyError(f"cannot read Liberty: {error}", str(path)) from error
    return parse(text, str(path), cells, drop, skip)

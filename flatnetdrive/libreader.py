import re
from dataclasses import dataclass, field
from pathlib import Path

SKIPPED = r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|//[^\n]*'
TOKEN = re.compile(SKIPPED + r'|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


class LibertyReadError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, args=None):
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]


def tokens(text, path):
    position = 0
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyReadError(f"{path}: cannot read Liberty at character {position}")
        word = match.group(0)
        position = match.end()
        if re.fullmatch(SKIPPED, word, re.S):
            continue
        out.append(word)
    return out


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse_liberty(text, path="Liberty"):
    words = tokens(text, path)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(words) or words[position] != symbol:
            seen = words[position] if position < len(words) else "the end"
            raise LibertyReadError(f"{path}: expected {symbol!r}, found {seen!r}")
        position += 1

    def body(group):
        nonlocal position
        while position < len(words) and words[position] != "}":
            name = words[position]
            position += 1
            if position < len(words) and words[position] == ":":
                position += 1
                start = position
                while position < len(words) and words[position] != ";":
                    position += 1
                if position == start:
                    raise LibertyReadError(f"{path}: attribute {name} has no value")
                group.simple[name] = " ".join(unquote(w) for w in words[start:position])
                expect(";")
            elif position < len(words) and words[position] == "(":
                position += 1
                args = []
                while position < len(words) and words[position] != ")":
                    if words[position] != ",":
                        args.append(unquote(words[position]))
                    position += 1
                expect(")")
                if position < len(words) and words[position] == "{":
                    position += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex.setdefault(name, []).append(args)
                if position < len(words) and words[position] == ";":
                    position += 1
            else:
                raise LibertyReadError(f"{path}: statement {name!r} is neither an attribute nor a group")

    top = Group("file", [])
    body(top)
    if position != len(words):
        raise LibertyReadError(f"{path}: unbalanced '}}' in Liberty")
    libraries = top.find("library")
    if len(libraries) != 1:
        raise LibertyReadError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"Liberty not found: {path}")
    return parse_liberty(path.read_text(errors="replace"), path)

"""Liberty copy without covered default power groups"""

import argparse
import os
import re
import sys

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
GENERATOR = os.path.abspath(__file__)
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
COPY_FOLDER = os.path.join(ROOT, "build", "liberty")


class LibertyError(RuntimeError):
    pass


def kit_liberty():
    if not os.environ.get("PDK_ROOT"):
        raise LibertyError("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", TYPICAL_LIBERTY)
    if not os.path.isfile(path):
        raise LibertyError(f"no typical Liberty at {path}")
    return path


def copy_path(source):
    stem, extension = os.path.splitext(os.path.basename(source))
    return os.path.join(COPY_FOLDER, f"{stem}_state_power{extension}")


# Tokens

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n\f]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*)|\\[^\s])+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def tokenize(text, name):
    """(kind, value, start, end) for every token that is not blank or a comment."""
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        if kind == "bad":
            what = {"\"": "an unterminated string", "/": "an unterminated comment",
                    "\\": "a backslash that does not end a line"}.get(match.group(), repr(match.group()))
            raise LibertyError(f"{name}:{line_of(text, match.start())}: {what}")
        tokens.append((kind, match.group(), match.start(), match.end()))
    return tokens


# Groups

class Group:
    def __init__(self, kind, arguments, start):
        self.kind = kind
        self.arguments = arguments
        self.start = start
        self.end = None
        self.attributes = {}
        self.groups = []

    def attribute(self, name):
        values = self.attributes.get(name)
        return None if values is None else " ".join(values)


def unquote(value):
    return value[1:-1] if value.startswith('"') else value


class Parser:
    def __init__(self, text, name):
        self.text = text
        self.name = name
        self.tokens = tokenize(text, name)
        self.index = 0

    def fail(self, message, token=None):
        token = token or (self.tokens[self.index] if self.index < len(self.tokens) else None)
        where = line_of(self.text, token[2]) if token else line_of(self.text, len(self.text))
        found = f", found {token[1][:40]!r}" if token else ", found the end of the file"
        raise LibertyError(f"{self.name}:{where}: {message}{found}")

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self, *values):
        token = self.peek()
        if token is None or (values and token[1] not in values) or (not values and token[0] == "punct"):
            self.fail("expected " + (" or ".join(repr(value) for value in values) if values else "a name or value"))
        self.index += 1
        return token

    def skip_semicolon(self):
        token = self.peek()
        if token and token[1] == ";":
            self.index += 1

    def parse(self):
        token = self.peek()
        if token is None:
            self.fail("the file is empty")
        top = self.statement(None)
        if not isinstance(top, Group):
            self.fail("the file does not begin with a group", token)
        if self.peek() is not None:
            self.fail("text after the last group")
        return top

    def statement(self, parent):
        name = self.take()
        if name[0] != "word":
            self.fail("expected a name", name)
        following = self.take(":", "(")
        if following[1] == ":":
            value = self.take()
            self.skip_semicolon()
            if parent is not None:
                parent.attributes.setdefault(name[1], []).append(unquote(value[1]))
            return None

        arguments = []
        while self.peek() and self.peek()[1] != ")":
            arguments.append(unquote(self.take()[1]))
            if self.peek() and self.peek()[1] == ",":
                self.index += 1
        self.take(")")
        if not (self.peek() and self.peek()[1] == "{"):
            self.skip_semicolon()
            if parent is not None:
                parent.attributes.setdefault(name[1], []).append(",".join(arguments))
            return None

        self.index += 1
        group = Group(name[1], arguments, name[2])
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"group {name[1]} opened on line {line_of(self.text, name[2])} is never closed")
            if token[1] == "}":
                self.index += 1
                group.end = token[3]
                break
            child = self.statement(group)
            if child is not None:
                group.groups.append(child)
        self.skip_semicolon()
        return group


def parse(text, name="<text>"):
    return Parser(text, name).parse()


# Selection

def pin_list(value):
    return tuple(sorted(value.split())) if value else ()


def covered_defaults(group):
    """Default internal_power groups of this group that state-dependent groups of the same arcs cover."""
    arcs = {}
    for child in group.groups:
        if child.kind == "internal_power":
            key = (pin_list(child.attribute("related_pin")), child.attribute("related_pg_pin") or "")
            arcs.setdefault(key, []).append(child)
    dropped = []
    for members in arcs.values():
        if any(member.attribute("when") is not None for member in members):
            dropped += [member for member in members if member.attribute("when") is None]
    return dropped


def groups_to_drop(library):
    dropped = []
    pending = [library]
    while pending:
        group = pending.pop()
        dropped += covered_defaults(group)
        pending += group.groups
    return sorted(dropped, key=lambda group: group.start)


def line_span(text, start, end):
    """Widen a span to whole lines when nothing else shares them."""
    line_start = text.rfind("\n", 0, start) + 1
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if text[line_start:start].strip() or text[end:line_end].strip():
        return start, end
    return line_start, line_end


def without_groups(text, groups):
    pieces = []
    position = 0
    for group in groups:
        start, end = line_span(text, group.start, group.end)
        if start < position:
            raise LibertyError("two groups to leave out overlap")
        pieces.append(text[position:start])
        position = end
    pieces.append(text[position:])
    return "".join(pieces)


def count_power_groups(group):
    return sum(child.kind == "internal_power" for child in group.groups) + sum(
        count_power_groups(child) for child in group.groups)


# Copy

def write_copy(source, target):
    """Write the copy; return the number of groups left out."""
    print(f"liberty copy: reading {source}", flush=True)
    try:
        with open(source, newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {source}: {error}") from error
    library = parse(text, source)
    if library.kind != "library":
        raise LibertyError(f"{source} holds a {library.kind} group, not a library")
    dropped = groups_to_drop(library)
    body = without_groups(text, dropped)

    # Check the copy by reading it back
    before, after = count_power_groups(library), count_power_groups(parse(body, target))
    if before - after != len(dropped):
        raise LibertyError(f"the copy holds {after} internal_power groups, {before - len(dropped)} expected")

    generator = os.path.relpath(GENERATOR, ROOT)
    header = (f"/* Generated by {generator} from {source}: {len(dropped)} default internal_power groups "
              f"left out where state-dependent groups of the same pin and related pins exist. */\n")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    partial = f"{target}.{os.getpid()}.partial"
    with open(partial, "w", newline="") as handle:
        handle.write(header + body)
    os.replace(partial, target)
    print(f"liberty copy: {len(dropped)} of {before} internal_power groups left out, "
          f"written to {os.path.relpath(target, ROOT)}", flush=True)
    return len(dropped)


def is_stale(source, target):
    if not os.path.exists(target):
        return True
    built = os.path.getmtime(target)
    return any(os.path.getmtime(path) > built for path in (source, GENERATOR))


def corrected_liberty(source=None, target=None):
    """The corrected copy of a Liberty, written first when it is missing or stale."""
    source = source or kit_liberty()
    target = target or copy_path(source)
    if is_stale(source, target):
        write_copy(source, target)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", help="Liberty to copy, the kit's typical one by default")
    parser.add_argument("--output", help="copy to write, in build/liberty/ by default")
    arguments = parser.parse_args()
    source = arguments.source or kit_liberty()
    write_copy(source, arguments.output or copy_path(source))


if __name__ == "__main__":
    try:
        main()
    except LibertyError as error:
        print(f"liberty copy: {error}", file=sys.stderr)
        sys.exit(1)

# -- liberty.py: Liberty reader of the project's Python scripts --------------

import re

TOKEN = re.compile(r"""\s*(?:
      (?P<group>\w+)\s*\((?P<name>[^()]*)\)\s*\{
    | (?P<simple>\w+)\s*:\s*(?P<value>"[^"]*"|[^;{}"]*?)\s*;
    | (?P<complex>\w+)\s*\((?P<arguments>[^()]*)\)\s*;
    | (?P<close>\})
    )""", re.VERBOSE)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, name):
        self.kind       = kind
        self.name       = name
        self.attributes = {}
        self.children   = []

    def all(self, kind):
        return [child for child in self.children if child.kind == kind]

    def value(self, key):
        if key not in self.attributes:
            raise LibertyError(f"no {key} in {self.kind} {self.name}".rstrip())
        return self.attributes[key]


def unquote(text):
    return text.strip().strip('"')


def parse(text):
    """The library group of a Liberty text, as a tree of groups."""
    # Comments and continuations are blanked with their newlines kept, so
    # that an error names the line of the file.
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text,
                  flags=re.DOTALL)
    text = text.replace("\\\n", " \n")

    root = Group("", "")
    stack = [root]
    position, end = 0, len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"unparsed Liberty text at line {line}")
        position = match.end()

        if match["group"]:
            group = Group(match["group"], unquote(match["name"]))
            stack[-1].children.append(group)
            stack.append(group)
        elif match["simple"]:
            stack[-1].attributes[match["simple"]] = unquote(match["value"])
        elif match["complex"]:
            stack[-1].attributes[match["complex"]] = match["arguments"]
        elif len(stack) == 1:
            raise LibertyError("unbalanced '}' in the Liberty text")
        else:
            stack.pop()

    if len(stack) != 1 or [group.kind for group in root.children] != ["library"]:
        raise LibertyError("the Liberty text is not one closed library group")
    return root.children[0]


def only(group, kind, name=None, **attributes):
    """The one child of group of this kind, name and attributes."""
    found = [child for child in group.children
             if child.kind == kind and name in (None, child.name)
             and all(child.attributes.get(key) == value for key, value in attributes.items())]
    if len(found) != 1:
        wanted = " ".join([kind, name or ""] + [f"{key}={value}"
                                                 for key, value in attributes.items()])
        raise LibertyError(f"{len(found)} groups {wanted.strip()} in {group.kind} {group.name}")
    return found[0]


def rows(group, key):
    text = group.value(key)
    try:
        return [[float(field) for field in row.split(",")]
                for row in re.findall(r'"([^"]*)"', text)]
    except ValueError:
        raise LibertyError(f"malformed {key} in {group.kind}") from None


def table(group):
    """(index_1, index_2, values by row) of a two-index table group."""
    first, second, values = rows(group, "index_1"), rows(group, "index_2"), rows(group, "values")
    if len(first) != 1 or len(second) != 1:
        raise LibertyError(f"malformed index in {group.kind}")
    first, second = first[0], second[0]
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyError(f"{group.kind} values are not {len(first)} x {len(second)}")
    return first, second, values

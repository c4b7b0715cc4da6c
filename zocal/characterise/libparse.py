import re


class ParseError(ValueError):
    pass


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise ParseError(f"{self.kind} {self.names}: {len(found)} {kind} groups named {name}")
        return found[0]

    def values(self):
        """The numbers of a table group's values attribute, as rows."""
        text = self.attributes.get("values")
        if text is None:
            raise ParseError(f"{self.kind} {self.names} has no values")
        rows = re.findall(r'"([^"]*)"', text)
        try:
            return [[float(item) for item in row.split(",")] for row in rows]
        except ValueError:
            raise ParseError(f"{self.kind} {self.names}: values that are not numbers") from None


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def parse(text):
    """The top group of a Liberty text."""
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise ParseError(f"cannot read Liberty near {text[position:position + 40]!r}")
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        tokens.append(next(item for item in match.groups() if item is not None))
    index = 0

    def statement(parent):
        nonlocal index
        name = tokens[index]
        index += 1
        if tokens[index] == ":":
            index += 1
            value = []
            while tokens[index] != ";":
                value.append(tokens[index])
                index += 1
            index += 1
            parent.attributes[name] = " ".join(value).strip('"')
            return
        if tokens[index] != "(":
            raise ParseError(f"expected ( or : after {name}")
        index += 1
        arguments = []
        while tokens[index] != ")":
            if tokens[index] != ",":
                arguments.append(tokens[index].strip('"'))
            index += 1
        index += 1
        if tokens[index] == ";":
            index += 1
            parent.attributes.setdefault(name, " ".join(f'"{item}"' for item in arguments))
            if name == "values":
                parent.attributes[name] = ", ".join(f'"{item}"' for item in arguments)
            return
        if tokens[index] != "{":
            raise ParseError(f"expected {{ after {name} (...)")
        index += 1
        group = Group(name, arguments)
        while tokens[index] != "}":
            statement(group)
        index += 1
        parent.groups.append(group)

    top = Group("top", [])
    try:
        while index < len(tokens):
            statement(top)
    except IndexError:
        raise ParseError("the Liberty text ends inside a group") from None
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise ParseError("the Liberty text holds no single library group")
    return top.groups[0]

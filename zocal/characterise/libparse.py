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


def max_transition(library, cell_name, pin_name):
    """The pin's max_transition in ps, else the library's default_max_transition."""
    pin = library.one("cell", cell_name).one("pin", pin_name)
    text = pin.attributes.get("max_transition", library.attributes.get("default_max_transition"))
    if text is None:
        raise ParseError(f"{cell_name} {pin_name}: no max_transition and no default_max_transition")
    try:
        value = float(text)
    except ValueError:
        raise ParseError(f"{cell_name} {pin_name}: max_transition {text!r} is not a number") from None
    if not value > 0:
        raise ParseError(f"{cell_name} {pin_name}: max_transition {text!r} is not positive")
    return value


def signal_inputs(library, cell_name):
    """Inputs with a capacitance, which leaves out bias ports such as VBIAS."""
    return [pin.names[0] for pin in library.one("cell", cell_name).find("pin")
            if pin.attributes.get("direction") == "input" and "capacitance" in pin.attributes]


def slew_thresholds(library):
    """Lower and upper slew thresholds of rising edges, in percent."""
    try:
        return tuple(float(library.attributes[f"slew_{side}_threshold_pct_rise"]) for side in ("lower", "upper"))
    except KeyError:
        raise ParseError("the library gives no slew thresholds") from None
    except ValueError:
        raise ParseError("a slew threshold of the library is not a number") from None


def delay_thresholds(library):
    """Input and output delay thresholds in percent, which must be the same for rising and falling edges."""
    found = []
    for side in ("input", "output"):
        try:
            rise, fall = (float(library.attributes[f"{side}_threshold_pct_{edge}"]) for edge in ("rise", "fall"))
        except KeyError:
            raise ParseError(f"the library gives no {side} delay threshold") from None
        except ValueError:
            raise ParseError(f"an {side} delay threshold of the library is not a number") from None
        if rise != fall:
            raise ParseError(f"the library's {side} delay thresholds differ for rise ({rise:g}) and fall ({fall:g})")
        found.append(rise)
    return tuple(found)

# ------------------------------------------------------------------
# schematic.py  device sizes of drawn xschem schematics
# ------------------------------------------------------------------

import re
from pathlib import PurePosixPath


class SchematicError(ValueError):
    pass


def _instance(text, name, path):
    matches = [match for match in re.finditer(r"^C \{([^}]*)\} [-0-9.e ]+\{name=" + re.escape(name) + r"(?=[\s}])",
                                              text, re.MULTILINE)]
    if not matches:
        raise SchematicError(f"{path}: no instance {name}")
    if len(matches) > 1:
        raise SchematicError(f"{path}: instance {name} is drawn {len(matches)} times")
    return matches[0]


def _block(text, name, path):
    """Span of the attribute block of one instance, from after its name to its closing brace."""
    start = _instance(text, name, path).end()
    end = text.find("}", start)
    if end < 0:
        raise SchematicError(f"{path}: the attributes of {name} are not closed")
    return start, end


def value(number):
    """A size as xschem and the netlists print it: up to two decimals, no trailing zeros."""
    text = f"{number:.2f}".rstrip("0").rstrip(".")
    return text


def symbol(text, name, path="schematic"):
    """Name of the symbol that an instance is drawn with, for example pfet_g5v0d10v5."""
    return PurePosixPath(_instance(text, name, path).group(1)).stem


def read(text, name, keys, path="schematic"):
    start, end = _block(text, name, path)
    block = text[start:end]
    found = {}
    for key in keys:
        match = re.search(rf"(?:^|\s){key}=([^\s}}]+)", block)
        if match is None:
            raise SchematicError(f"{path}: instance {name} has no {key}")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise SchematicError(f"{path}: {key} of {name} is not a number: {match.group(1)!r}") from None
    return found


def write(text, sizes, path="schematic"):
    """The schematic text with each named instance's attributes set, for example {"M1a": {"W": 3, "L": 2}}."""
    for name, attributes in sizes.items():
        for key, number in attributes.items():
            start, end = _block(text, name, path)
            block = text[start:end]
            pattern = re.compile(rf"((?:^|\s){key}=)([^\s}}]+)")
            if len(pattern.findall(block)) != 1:
                raise SchematicError(f"{path}: instance {name} has no single {key}")
            block = pattern.sub(lambda match: match.group(1) + value(number), block)
            text = text[:start] + block + text[end:]
    return text

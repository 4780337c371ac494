# ------------------------------------------------------------------
# netlist_rules.py  multiplier checks on SPICE netlists
# ------------------------------------------------------------------

import re

KIT_PREFIX = "sky130_fd_pr__"
MULTIPLIERS = ("m", "mult")

_EQUALS = re.compile(r"\s*=\s*")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def logical_lines(text):
    """Join + continuation lines and drop comments and control blocks."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line without a line to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_tokens(line):
    """Split on blanks outside quotes and braces, with key=value kept whole."""
    line = _EQUALS.sub("=", line)
    tokens = []
    current = ""
    quote = None
    depth = 0
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise ValueError(f"{line.split()[0]}: unbalanced quote or brace")
    if current:
        tokens.append(current)
    return tokens


def read_instance(line):
    """Return the name, cell and parameters of an X line."""
    tokens = split_tokens(line)
    name = tokens[0]
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise ValueError(f"{name}: cannot read parameter {token!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(f"{name}: node or cell {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ValueError(f"{name}: instance has no nodes or no cell name")
    return name, positional[-1], parameters


def multiplier_value(name, key, value):
    text = value.strip("{}'\" ")
    if not _NUMBER.fullmatch(text):
        raise ValueError(f"{name}: cannot read {key}={value}")
    return float(text)


def check_multipliers(text, own_cells):
    """Raise ValueError unless every kit device has m equal to mult and no own cell has either."""
    own = {cell.lower() for cell in own_cells}
    instances = [line for line in logical_lines(text) if line[0] in "xX"]
    if not instances:
        raise ValueError("netlist holds no subcircuit instance lines")

    for line in instances:
        name, cell, parameters = read_instance(line)
        given = {key: parameters[key] for key in MULTIPLIERS if key in parameters}
        values = {key: multiplier_value(name, key, value) for key, value in given.items()}

        # Kit devices
        if cell.lower().startswith(KIT_PREFIX):
            # The kit's MIM symbol writes m without mult. A lone multiplier of 1
            # equals the default of the other, so only a lone value other than 1 fails.
            if len(values) == 1:
                key, value = next(iter(values.items()))
                if value != 1:
                    missing = "mult" if key == "m" else "m"
                    raise ValueError(f"{name}: {cell} has {key}={given[key]} but no {missing}")
            elif values and values["m"] != values["mult"]:
                raise ValueError(
                    f"{name}: {cell} has m={given['m']} unequal to mult={given['mult']}"
                )

        # Own subcircuits
        elif cell.lower() in own and given:
            listed = " ".join(f"{key}={value}" for key, value in given.items())
            raise ValueError(f"{name}: instance of own cell {cell} carries {listed}")

# ------------------------------------------------------------------
# yamlfile.py  YAML input files, named in every read error
# ------------------------------------------------------------------

import re
from pathlib import Path

import yaml


class Loader(yaml.SafeLoader):
    pass


# PyYAML takes a float only with a dot and a signed exponent, so 1e300 or
# 2E3 would come back as strings. The YAML 1.2 exponent forms are added.
Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*(?:\.[0-9_]*)?|\.[0-9_]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."),
)


def read(path, kind, error):
    """Data of a YAML file; every failure raises error naming the file as kind."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} {path} not found")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as problem:
        byte = problem.object[problem.start]
        raise error(f"{kind} {path} is not UTF-8 text (byte 0x{byte:02x} at offset {problem.start})") from None
    except OSError as problem:
        raise error(f"{kind} {path} cannot be read: {problem.strerror}") from None
    try:
        return yaml.load(text, Loader=Loader)
    except yaml.YAMLError as problem:
        raise error(f"{kind} {path} is not YAML: {str(problem).splitlines()[0]}") from None

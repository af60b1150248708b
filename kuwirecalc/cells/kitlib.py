"""The shipped Liberty of a corner: its header and the groups of chosen cells."""

import re
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty


class LibertyError(Exception):
    pass


def _group_end(text, start):
    """Index just past the brace that closes the group whose opening brace is at start."""
    depth, index, quoted = 0, start, False
    while index < len(text):
        char = text[index]
        if char == '"':
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    return None


def sliced(text, cells, source="Liberty"):
    """The library group with only the header and the named cells' groups."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", text, re.S):
        raise LibertyError(f"{source}: no library group at the start")
    header = text[: first.start()] if first else text[: text.rstrip().rfind("}")]
    parts = [header]
    for cell in cells:
        found = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
        if not found:
            raise LibertyError(f"{source}: no cell {cell}")
        end = _group_end(text, found.end() - 1)
        if end is None:
            raise LibertyError(f"{source}: cell {cell} is not closed")
        parts.append(text[found.start(): end])
    return "\n".join(parts) + "\n}\n"


@lru_cache(maxsize=8)
def _text(path):
    return Path(path).read_text()


def read(path, cells=()):
    """liberty-parser's Group for the header and the named cells of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = sliced(_text(str(path)), tuple(cells), str(path))
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from None


def cell_names(path):
    """The names of the cell groups of a Liberty file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', _text(str(path)), re.M)


def cell_group(library, cell):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            return group
    raise LibertyError(f"no cell {cell} in library {library.args[0]}")


def text_of(value):
    return str(value).strip('"')

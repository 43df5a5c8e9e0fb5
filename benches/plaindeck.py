# ============================================================================
#  plaindeck.py : parameters and header of the plain bench decks
# ============================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

_INCLUDE_UP = re.compile(r'^(\.include\s+")\.\./\.\./', re.M | re.I)


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise sim.SimError(f"no deck {path}")
    return path.read_text()


def set_params(text, values):
    """The deck with each NAME = VALUE of its .param lines given a new value. A string
    goes in as written (so a number keeps the digits the caller chose), an int as is and
    a float to nine digits. A name that no .param line holds exactly once raises."""
    out = text
    for name, value in values.items():
        if isinstance(value, str):
            new = value
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise sim.SimError(f"deck: .param {name} given {value!r}, not a number")
        elif isinstance(value, int):
            new = str(value)
        else:
            new = f"{value:.9g}"
        if not new or any(ch.isspace() for ch in new):
            raise sim.SimError(f"deck: .param {name} given {value!r}, not one word")
        pattern = re.compile(rf"^(\.param\b.*?\s{re.escape(name)}\s*=\s*)(\S+)", re.M | re.I)
        if len(pattern.findall(out)) != 1:
            raise sim.SimError(f"deck: no single .param {name}")
        out = pattern.sub(lambda m: m.group(1) + new, out)
    return out


def with_header(text, root=sim.ROOT, temp=None):
    """The deck with signoff's models and cells and the window levels after its title,
    and its includes of project files ("../../netlist/...", relative to the deck's own
    folder) made absolute, because the run's copy lives elsewhere. temp: a temperature
    (C) that replaces the corner's, the process and supply staying the corner's."""
    if "\n" not in text:
        raise sim.SimError("deck: no line after the title")
    title, rest = text.split("\n", 1)
    rest = _INCLUDE_UP.sub(lambda m: m.group(1) + str(Path(root)) + "/", rest)
    # ngspice takes the last .temp card, so this one follows the corner's header
    moved = "" if temp is None else f".temp {float(temp):g}\n"
    return title + "\n" + sim.header_lines() + moved + rest


def number(x, digits):
    """x written to `digits` significant digits, as a .param value."""
    return f"{x:.{digits}g}"

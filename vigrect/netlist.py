"""Kit MOSFETs of a deck, flattened to the node names ngspice writes."""

import os
import re
from dataclasses import dataclass


class NetlistError(ValueError):
    pass


GROUND = ("0", "gnd")
MAX_DEPTH = 32


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    nodes: tuple


def is_kit_mosfet(model):
    model = model.lower()
    return model.startswith("sky130_fd_pr__") and "fet" in model


# reading

def strip_comment(line):
    """Drop a ';' comment, or a '$' comment that starts a word."""
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", line)
    if match:
        line = line[:match.start()]
    return line.rstrip()


def _physical_lines(path, skip_title):
    with open(path) as stream:
        lines = stream.read().splitlines()
    if skip_title:
        lines = lines[1:]
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        text = strip_comment(text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def _is_kit_file(path):
    root = os.environ.get("PDK_ROOT")
    if root and os.path.abspath(path).startswith(os.path.abspath(root) + os.sep):
        return True
    return f"{os.sep}libs.tech{os.sep}" in path


def _resolve(name, including, folders):
    if os.path.isabs(name):
        return name if os.path.isfile(name) else None
    for folder in (os.path.dirname(including), *folders):
        candidate = os.path.join(folder, name)
        if os.path.isfile(candidate):
            return candidate
    return None


def read_lines(path, folders=(), skip_title=True, depth=0):
    """Logical lines of a deck with its includes read in, kit model files left out."""
    if depth > MAX_DEPTH:
        raise NetlistError(f"{path}: includes nest too deep")
    lines = []
    in_control = False
    for line in _physical_lines(path, skip_title):
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            break
        if word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip() if len(line.split()) > 1 else ""
            name = name.strip("'\"")
            if not name:
                raise NetlistError(f"{path}: include without a file name")
            if _is_kit_file(name):
                continue
            found = _resolve(name, path, folders)
            if found is None:
                raise NetlistError(f"{path}: included file {name} not found")
            lines += read_lines(found, folders, skip_title=False, depth=depth + 1)
            continue
        lines.append(line)
    return lines


# parsing

def tokens(line):
    """Words of a line, with 'name = value' and {expressions} kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    current = ""
    depth = 0
    quote = None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += char
    if current:
        words.append(current)
    return words


def _plain(words):
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def parse(lines):
    """Top-level lines, subcircuit definitions and global nodes."""
    top = []
    subckts = {}
    globals_ = set(GROUND)
    current = None
    for line in lines:
        words = tokens(line)
        word = words[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current[0]}")
            plain = _plain(words[1:])
            if not plain:
                raise NetlistError(f".subckt without a name: {line}")
            name = plain[0].lower()
            current = (name, [node.lower() for node in plain[1:]], [])
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if word == ".global":
            globals_.update(node.lower() for node in words[1:])
            continue
        if word.startswith("."):
            continue
        (top if current is None else current[2]).append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return top, subckts, globals_


def _expand(lines, prefix, ports, subckts, globals_, found, depth):
    if depth > MAX_DEPTH:
        raise NetlistError(f"subcircuits nest too deep at {prefix}")

    def node(name):
        name = name.lower()
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in globals_:
            return name
        return prefix + name

    for words in lines:
        if words[0][0].lower() != "x":
            continue
        name = prefix + words[0].lower()
        plain = _plain(words[1:])
        if len(plain) < 2:
            raise NetlistError(f"instance {name} has no subcircuit")
        model = plain[-1].lower()
        nodes = [node(item) for item in plain[:-1]]
        if is_kit_mosfet(model):
            if len(nodes) != 4:
                raise NetlistError(f"{name}: {len(nodes)} nodes for a MOSFET")
            found.append(Mosfet(name, model, tuple(nodes)))
        elif model in subckts:
            inner, body = subckts[model]
            if len(inner) != len(nodes):
                raise NetlistError(f"{name}: {len(nodes)} nodes for {model}, which has {len(inner)}")
            _expand(body, name + ".", dict(zip(inner, nodes)), subckts, globals_, found, depth + 1)
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{name}: unknown subcircuit {model}")


def mosfets(lines):
    """Kit MOSFETs of the flattened netlist, each with (d, g, s, b) as raw-file node names."""
    top, subckts, globals_ = parse(lines)
    found = []
    _expand(top, "", {}, subckts, globals_, found, 0)
    return found


def deck_mosfets(path, folders=()):
    """Kit MOSFETs of a deck file; relative includes are tried in folders after the deck's own."""
    return mosfets(read_lines(path, folders))

"""Reader of a block's xschem SPICE netlist: its ports and devices, with their nets and sizes in microns."""

import dataclasses
import re

# model: (kind, number of nets, required sizes)
MODELS = {
    "sg13_hv_nmos": ("nmos", 4, ("w", "l")),
    "sg13_hv_pmos": ("pmos", 4, ("w", "l")),
    "rppd": ("resistor", 3, ("w", "l")),
    "cap_cmim": ("capacitor", 2, ("w", "l")),
}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
NAME = re.compile(r"[A-Za-z_][\w.:#\[\]<>!-]*$")


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    nets: tuple
    width: float
    length: float
    fingers: int
    bends: int
    multiplier: int
    line: int


@dataclasses.dataclass
class Circuit:
    name: str
    ports: tuple
    devices: dict
    path: str


def number(text):
    """A SPICE value with an optional scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    """(line number, text) with continuations joined and comments dropped."""
    try:
        with open(path, encoding="utf-8") as file:
            raw = file.read().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read: {error}") from None
    joined = []
    for index, text in enumerate(raw, 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{index}: continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((index, stripped.split(";")[0].split("$ ")[0].strip()))
    return joined


def device(path, index, words):
    """One X element line, split in words, as a Device."""
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    assigned = [word for word in words[1:] if "=" in word]
    if not plain or any("=" in word for word in words[1:len(plain) + 1]):
        raise NetlistError(f"{path}:{index}: {name}: nets, model and parameters are out of order")
    model = plain[-1]
    if model not in MODELS:
        raise NetlistError(f"{path}:{index}: {name}: unknown model {model}")
    kind, count, required = MODELS[model]
    nets = tuple(plain[:-1])
    if len(nets) != count:
        raise NetlistError(f"{path}:{index}: {name}: {model} takes {count} nets, the line gives {len(nets)}")
    for net in nets:
        if not NAME.match(net):
            raise NetlistError(f"{path}:{index}: {name}: {net} is no net name")
    values = {}
    for word in assigned:
        key, _, text = word.partition("=")
        value = number(text)
        if not key or value is None:
            raise NetlistError(f"{path}:{index}: {name}: cannot read the parameter {word}")
        values[key.lower()] = value
    missing = [key for key in required if key not in values]
    if missing:
        raise NetlistError(f"{path}:{index}: {name}: no {' or '.join(missing)} given")
    width, length = values["w"] * 1e6, values["l"] * 1e6
    if width <= 0 or length <= 0:
        raise NetlistError(f"{path}:{index}: {name}: w and l must be positive")
    whole = {}
    for key, default in (("ng", 1), ("b", 0), ("m", 1)):
        value = values.get(key, default)
        if value != int(value) or value < (0 if key == "b" else 1):
            raise NetlistError(f"{path}:{index}: {name}: {key}={value:g} is no valid count")
        whole[key] = int(value)
    return Device(name, model, kind, nets, round(width, 6), round(length, 6), whole["ng"], whole["b"], whole["m"], index)


def read(path, cell=None):
    """The subcircuit named cell (default: the first one) of the netlist at path."""
    circuit, found = None, None
    for index, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{index}: .subckt without a name")
            if circuit:
                raise NetlistError(f"{path}:{index}: .subckt inside {circuit.name}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            circuit = Circuit(words[1], ports, {}, str(path))
        elif keyword == ".ends":
            if not circuit:
                raise NetlistError(f"{path}:{index}: .ends without .subckt")
            if found is None and (cell is None or circuit.name == cell):
                found = circuit
            circuit = None
        elif keyword in (".end", ".include", ".lib", ".param", ".global", ".option", ".options"):
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{index}: unexpected control line {words[0]}")
        elif keyword[0] == "x":
            if not circuit:
                raise NetlistError(f"{path}:{index}: {words[0]} lies outside any .subckt")
            if len(words) < 3:
                raise NetlistError(f"{path}:{index}: garbled line: {text}")
            element = device(path, index, words)
            name = element.name[1:]
            if name in circuit.devices:
                raise NetlistError(f"{path}:{index}: {element.name} is given twice")
            circuit.devices[name] = dataclasses.replace(element, name=name)
        else:
            raise NetlistError(f"{path}:{index}: garbled line: {text}")
    if circuit:
        raise NetlistError(f"{path}: .subckt {circuit.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}" if cell else f"{path}: no .subckt")
    if not found.devices:
        raise NetlistError(f"{path}: .subckt {found.name} holds no device")
    return found

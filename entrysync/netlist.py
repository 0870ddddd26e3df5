from __future__ import annotations

import re
from collections.abc import Callable
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

GLOBAL_NETS = ("VDD", "VSS")
DIRECTIONS = ("I", "O", "B")
MOS_PARAMS = {"w", "l", "m", "ng"}

# note m is milli and meg is mega, as in spice
SI_SCALE = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}
SI_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    """One element line; MN0 gives letter M and name N0, as SPICE and KLayout report it."""
    letter: str
    name: str
    nodes: list[str]
    ref: str
    params: dict[str, str]
    line: int
    source: str = "<text>"


@dataclass
class Subckt:
    name: str
    ports: list[str]
    pininfo: dict[str, str]
    elements: list[Element]
    source: str = "<text>"
    line: int = 0


@dataclass
class FlatCell:
    name: str
    ports: list[str]
    pininfo: dict[str, str]
    elements: list[Element]
    source: str = "<text>"

    def mos(self) -> list[Mos]:
        return [Mos.of(e, e.source) for e in self.elements if e.letter == "M"]


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float
    l_um: float
    m: int

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)

    @classmethod
    def of(cls, e: Element, source: str = "<text>") -> Mos:
        where = f"{source}:{e.line}: M{e.name}"
        if e.letter != "M":
            raise NetlistError(f"{source}:{e.line}: {e.letter}{e.name} is not a MOS device")

        # parameters
        unknown = sorted(set(e.params) - MOS_PARAMS)
        if unknown:
            raise NetlistError(f"{where}: parameter(s) {unknown} are not read by this library")
        for key in ("w", "l"):
            if key not in e.params:
                raise NetlistError(f"{where}: no {key}= parameter")
        w = _positive(e.params["w"], f"{where}: w")
        length = _positive(e.params["l"], f"{where}: l")
        m = _whole(e.params.get("m", "1"), f"{where}: m")

        # refuse ng other than 1, which would change what w means
        if "ng" in e.params and _whole(e.params["ng"], f"{where}: ng") != 1:
            raise NetlistError(f"{where}: ng={e.params['ng']} is not supported; only ng=1")

        # terminals
        if len(e.nodes) != 4:
            raise NetlistError(f"{where}: {len(e.nodes)} terminals; a MOS device has 4")
        d, g, s, b = e.nodes
        return cls(e.name, d, g, s, b, e.ref, float(w * 1_000_000), float(length * 1_000_000), m)


def parse_si(text: str) -> Decimal:
    """A SPICE number such as 0.74u, 740n or 7.4e-7, in base units."""
    match = SI_NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise NetlistError(f"{text!r} is not a number") from None
    suffix = match.group(2)
    return value * SI_SCALE[suffix.lower()] if suffix else value


def _positive(text: str, what: str) -> Decimal:
    try:
        value = parse_si(text)
    except NetlistError as e:
        raise NetlistError(f"{what}: {e}") from None
    if value <= 0:
        raise NetlistError(f"{what}: {text} is not positive")
    return value


def _whole(text: str, what: str) -> int:
    value = _positive(text, what)
    if value != value.to_integral_value():
        raise NetlistError(f"{what}: {text} is not a whole number")
    return int(value)


def _logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    """Join '+' continuations and drop comments other than *.PININFO."""
    out: list[tuple[int, str]] = []
    can_continue = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if line.split()[0].lower() == "*.pininfo":
                out.append((number, line))
                can_continue = False
            continue
        if line.startswith("+"):
            if not can_continue:
                raise NetlistError(f"{source}:{number}: '+' continuation with no line to continue")
            first, joined = out[-1]
            out[-1] = (first, joined + " " + line[1:].strip())
            continue
        out.append((number, line))
        can_continue = True
    return out


def _pininfo(fields: list[str], sub: Subckt, where: str) -> None:
    for item in fields[1:]:
        port, sep, direction = item.partition(":")
        direction = direction.upper()
        if not sep or not port or direction not in DIRECTIONS:
            raise NetlistError(f"{where}: PININFO entry {item!r} is not PORT:I, PORT:O or PORT:B")
        if port not in sub.ports:
            raise NetlistError(f"{where}: PININFO names {port}, which is not a port of {sub.name}")
        if port in sub.pininfo:
            raise NetlistError(f"{where}: PININFO gives port {port} twice")
        sub.pininfo[port] = direction


def _element(fields: list[str], number: int, where: str, source: str) -> Element:
    head = fields[0]
    letter, name = head[0].upper(), head[1:]
    if not letter.isalpha():
        raise NetlistError(f"{where}: {head!r} is not an element name")
    if not name:
        raise NetlistError(f"{where}: element {head!r} has no name after its letter")

    # nodes, then parameters
    positional: list[str] = []
    params: dict[str, str] = {}
    for token in fields[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise NetlistError(f"{where}: parameter {token!r} is not key=value")
            if key.lower() in params:
                raise NetlistError(f"{where}: parameter {key} is given twice")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: field {token!r} after the parameters")
        else:
            positional.append(token)

    # least fields: M four nodes and a model, X a name, others two nodes and a value
    least = {"M": 5, "X": 1}.get(letter, 3)
    if len(positional) < least:
        raise NetlistError(f"{where}: {head} has too few fields ({len(positional)}; needs {least})")
    if letter == "M" and len(positional) > least:
        raise NetlistError(f"{where}: {head} has too many fields ({len(positional)}; needs {least})")
    return Element(letter, name, positional[:-1], positional[-1], params, number, source)


def _subckt_head(fields: list[str], number: int, where: str, source: str) -> Subckt:
    if len(fields) < 2:
        raise NetlistError(f"{where}: .SUBCKT without a name")
    ports = fields[2:]
    if any("=" in p for p in ports):
        raise NetlistError(f"{where}: parameters on a .SUBCKT line are not supported")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{where}: .SUBCKT {fields[1]} names a port twice")
    return Subckt(fields[1], ports, {}, [], source, number)


def parse_spice(text: str, source: str = "<text>") -> dict[str, Subckt]:
    subckts: dict[str, Subckt] = {}
    _parse(text, source, subckts, None)
    return subckts


def _parse(text: str, source: str, subckts: dict[str, Subckt],
           include: Callable[[str, str], None] | None) -> None:
    """Add the subcircuits of text to subckts; include reads an .include line's path, or is None."""
    current: Subckt | None = None
    opened = 0
    ended = False
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        fields = line.split()
        word = fields[0].lower()
        if ended:
            raise NetlistError(f"{where}: line after .end")
        if word == "*.pininfo":
            if current is None:
                raise NetlistError(f"{where}: *.PININFO outside a .SUBCKT")
            _pininfo(fields, current, where)
        elif word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside .SUBCKT {current.name} (line {opened})")
            current, opened = _subckt_head(fields, number, where, source), number
            first = subckts.get(current.name)
            if first is not None and first.source == source:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
            if first is not None:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice "
                                   f"(first at {first.source}:{first.line})")
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS with no open .SUBCKT")
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != current.name):
                raise NetlistError(f"{where}: {line!r} does not close .SUBCKT {current.name}")
            subckts[current.name] = current
            current = None
        elif word == ".end":
            if current is not None:
                raise NetlistError(f"{where}: .end inside .SUBCKT {current.name}")
            ended = True
        elif word == ".include" and include is not None:
            if current is not None:
                raise NetlistError(f"{where}: .include inside .SUBCKT {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .include without a path")
            if len(fields) > 2:
                raise NetlistError(f"{where}: .include takes one path; found {len(fields) - 1} fields")
            include(fields[1], where)
        elif word.startswith("."):
            raise NetlistError(f"{where}: {fields[0]} is not supported")
        elif current is None:
            raise NetlistError(f"{where}: element line outside a .SUBCKT")
        else:
            current.elements.append(_element(fields, number, where, source))
    if current is not None:
        raise NetlistError(f"{source}:{opened}: .SUBCKT {current.name} has no .ENDS")


def read_spice(text: str, path: Path, root: Path) -> tuple[dict[str, Subckt], list[str]]:
    """Subcircuits of text, the file at path, and of its .include files, with the sources read."""
    reader = _Includes(root)
    reader.read(text, Path(path).resolve())
    return reader.subckts, reader.sources


class _Includes:
    """Read .include files where they stand, each path relative to the file that names it."""

    def __init__(self, root: Path):
        self.root = Path(root).resolve()
        self.subckts: dict[str, Subckt] = {}
        self.sources: list[str] = []
        self.included: dict[Path, str] = {}
        self.stack: list[Path] = []

    def name(self, path: Path) -> str | None:
        try:
            return path.relative_to(self.root).as_posix()
        except ValueError:
            return None

    def read(self, text: str, path: Path) -> None:
        source = self.name(path)
        if source is None:
            raise NetlistError(f"{path} is outside {self.root}")
        self.stack.append(path)
        self.sources.append(source)
        _parse(text, source, self.subckts, lambda field, where: self.include(path, field, where))
        self.stack.pop()

    def include(self, parent: Path, field: str, where: str) -> None:
        path = (parent.parent / field).resolve()
        if path in self.stack:
            chain = self.stack[self.stack.index(path):] + [path]
            raise NetlistError(f"{where}: include loop {' -> '.join(self.name(p) for p in chain)}")
        if path in self.included:
            raise NetlistError(f"{where}: {field} is included a second time (first at "
                               f"{self.included[path]}); its subcircuits would be defined twice")
        if self.name(path) is None:
            raise NetlistError(f"{where}: included file {field} is outside {self.root}")
        self.included[path] = where
        try:
            text = path.read_text()
        except OSError as e:
            raise NetlistError(f"{where}: cannot read the included file {field} "
                               f"({self.name(path)}): {e.strerror}") from None
        self.read(text, path)


class _Flattener:
    """Expand X lines, refusing a flat net or device name that two origins share."""

    def __init__(self, subckts: dict[str, Subckt], top: Subckt):
        self.subckts = subckts
        self.top = top
        self.nets: dict[str, tuple[str, str]] = {}
        self.devices: dict[str, tuple[str, int]] = {}
        self.out: list[Element] = []

    def run(self) -> list[Element]:
        for net in self.top.ports + [n for e in self.top.elements for n in e.nodes]:
            self.nets[net] = ("", net)
        self.expand(self.top, "", {}, [self.top.name])
        return self.out

    def net(self, net: str, prefix: str, binding: dict[str, str]) -> str:
        if not prefix:
            return net
        if net in binding:
            return binding[net]
        if net in GLOBAL_NETS:
            return net
        flat = f"{prefix}_{net.lower()}"
        origin = (prefix, net.lower())
        if self.nets.setdefault(flat, origin) != origin:
            raise NetlistError(f"{self.top.source}: flat net name {flat} is used twice")
        return flat

    def add(self, e: Element, sub: Subckt) -> None:
        key = (e.letter + e.name).lower()
        if key in self.devices:
            raise NetlistError(
                f"{sub.source}:{e.line}: flat element name {e.letter}{e.name} is used twice")
        self.devices[key] = (sub.name, e.line)
        self.out.append(e)

    def expand(self, sub: Subckt, prefix: str, binding: dict[str, str], stack: list[str]) -> None:
        for e in sub.elements:
            nodes = [self.net(n, prefix, binding) for n in e.nodes]
            name = f"{prefix}_{(e.letter + e.name).lower()}" if prefix else e.name
            inner = self.subckts.get(e.ref) if e.letter == "X" else None
            if inner is None:
                self.add(Element(e.letter, name, nodes, e.ref, dict(e.params), e.line, e.source), sub)
                continue
            where = f"{sub.source}:{e.line}: X{e.name}"
            if inner.name in stack:
                raise NetlistError(f"{where}: recursion loop {' -> '.join(stack + [inner.name])}")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{where}: {len(nodes)} nodes for {inner.name}, "
                                   f"which has {len(inner.ports)} ports")
            if e.params:
                raise NetlistError(f"{where}: parameters on a subcircuit call are not supported")
            inner_prefix = f"{prefix}_X{e.name}".lower() if prefix else f"X{e.name}".lower()
            self.expand(inner, inner_prefix, dict(zip(inner.ports, nodes)), stack + [inner.name])


def flatten(subckts: dict[str, Subckt], top: str) -> FlatCell:
    """The subcircuit top with every call of a defined subcircuit expanded."""
    if top not in subckts:
        raise NetlistError(f"subcircuit {top} is not defined")
    cell = subckts[top]
    elements = _Flattener(subckts, cell).run()
    return FlatCell(cell.name, list(cell.ports), dict(cell.pininfo), elements, cell.source)

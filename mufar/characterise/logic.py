"""Cell functions, events and walks"""

import itertools
import re
from collections import deque
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


# Liberty function syntax

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def tokenise(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            tokens.append(("op", symbol))
    return tokens


class Expression:
    """A Liberty Boolean function, evaluated on a dict of pin levels."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenise(text)
        self.position = 0
        if not self.tokens:
            raise LogicError(f"empty function '{text}'")
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise LogicError(f"cannot read '{text}' past token {self.position}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    # Liberty binds ^ tighter than &, and & tighter than |
    def parse_or(self):
        node = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_not()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in '{self.text}'")
            return node
        raise LogicError(f"unexpected '{value}' in '{self.text}'")

    def pins(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def __call__(self, levels, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise LogicError(f"'{self.text}' reads pin {node[1]}, which the cell lacks")
            return levels[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self(levels, node[1])
        left, right = self(levels, node[1]), self(levels, node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# cells

@dataclass
class Cell:
    name: str
    inputs: list
    functions: dict
    three_state: dict = field(default_factory=dict)
    legal: str = ""
    area: float = 0.0
    disable_nodes: dict = field(default_factory=dict)
    wrong_levels: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.function_of = {pin: Expression(text) for pin, text in self.functions.items()}
        self.off_when = {pin: Expression(text) for pin, text in self.three_state.items()}
        self.legal_when = Expression(self.legal) if self.legal else None
        for expression in [*self.function_of.values(), *self.off_when.values(),
                           *([self.legal_when] if self.legal_when else [])]:
            unknown = expression.pins() - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: '{expression.text}' reads {sorted(unknown)}, not inputs")
        for pin in self.three_state:
            if pin not in self.functions:
                raise LogicError(f"{self.name}: three-state pin {pin} has no function")
        for arc in arcs(self):
            if arc.kind == "three_state_disable" and arc.pin not in self.disable_nodes:
                raise LogicError(f"{self.name}: no node tells when {arc.pin} has turned {arc.output} off")
        self.wrong = wrong_states(self, self.wrong_levels)

    @property
    def outputs(self):
        return list(self.functions)

    def states(self):
        """Every legal input vector, as tuples in input order."""
        result = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            if self.is_legal(vector):
                result.append(vector)
        if not result:
            raise LogicError(f"{self.name}: no input vector is legal")
        return result

    def is_legal(self, vector):
        return not self.legal_when or self.legal_when(self.levels(vector)) == 1

    def levels(self, vector):
        return dict(zip(self.inputs, vector))

    def output(self, vector, pin):
        """0, 1, or 'z' when the pin is not driven."""
        levels = self.levels(vector)
        if pin in self.off_when and self.off_when[pin](levels):
            return "z"
        return self.function_of[pin](levels)

    def is_wrong(self, pin, vector):
        """True where the functions file lists this output's level in this state as wrong."""
        return vector in self.wrong.get(pin, {})

    def listed(self, vector):
        """Outputs whose level in this state the functions file lists as wrong."""
        return [pin for pin in self.outputs if self.is_wrong(pin, vector)]

    def state_text(self, vector):
        return f"{' '.join(self.inputs)} = {''.join(str(level) for level in vector)}"

    def when_text(self, vector, skip=()):
        return "&".join(("" if level else "!") + pin
                        for pin, level in zip(self.inputs, vector) if pin not in skip)


def wrong_states(cell, listing):
    """Output -> {input vector: reason} from a functions file's wrong_levels table.

    Each state is written as the levels of the inputs in their order ("110"), and each
    reason must be a plain sentence, because the Liberty comment of the cell repeats it.
    """
    if not isinstance(listing, dict):
        raise LogicError(f"{cell.name}: wrong_levels must be a table of outputs")
    result = {}
    for pin, states in listing.items():
        if pin not in cell.functions:
            raise LogicError(f"{cell.name}: wrong_levels names {pin}, which is no output")
        if pin in cell.three_state:
            raise LogicError(f"{cell.name}: wrong_levels of three-state output {pin} are not supported")
        if not isinstance(states, dict) or not states:
            raise LogicError(f"{cell.name}: wrong_levels.{pin} must be a table of states and reasons")
        result[pin] = {}
        for text, reason in states.items():
            if len(text) != len(cell.inputs) or set(text) - {"0", "1"}:
                raise LogicError(f"{cell.name}: wrong_levels.{pin} state '{text}' is no input state of "
                                 f"{' '.join(cell.inputs)}")
            vector = tuple(int(level) for level in text)
            if not cell.is_legal(vector):
                raise LogicError(f"{cell.name}: wrong_levels.{pin} state '{text}' is not legal")
            if not isinstance(reason, str) or not reason.strip():
                raise LogicError(f"{cell.name}: wrong_levels.{pin} state '{text}' gives no reason")
            if "*/" in reason:
                raise LogicError(f"{cell.name}: wrong_levels.{pin} state '{text}' holds '*/', which ends a "
                                 "Liberty comment")
            result[pin][vector] = " ".join(reason.split())
    return result


# events

@dataclass(frozen=True)
class Change:
    """What one input edge does to one output."""
    output: str
    kind: str   # combinational, three_state_enable, three_state_disable
    edge: str   # rise or fall, as Liberty names the table (disable: rise is 0 to z)


@dataclass(frozen=True)
class Event:
    pin: str
    edge: str
    before: tuple
    after: tuple
    changes: tuple


def changes_between(cell, before, after):
    result = []
    for pin in cell.outputs:
        old, new = cell.output(before, pin), cell.output(after, pin)
        if old == new:
            continue
        if old == "z":
            result.append(Change(pin, "three_state_enable", "rise" if new else "fall"))
        elif new == "z":
            result.append(Change(pin, "three_state_disable", "rise" if old == 0 else "fall"))
        else:
            result.append(Change(pin, "combinational", "rise" if new else "fall"))
    return tuple(result)


def events(cell):
    """Every single-input edge between legal states that moves an output."""
    cached = getattr(cell, "_events", None)
    if cached is not None:
        return cached
    result = []
    for before in cell.states():
        for index, pin in enumerate(cell.inputs):
            after = before[:index] + (1 - before[index],) + before[index + 1:]
            if not cell.is_legal(after):
                continue
            changes = changes_between(cell, before, after)
            if changes:
                result.append(Event(pin, "rise" if after[index] else "fall", before, after, changes))
    cell._events = result
    return result


def from_rest(cell, event):
    """True where the event moves an output that starts at its rail while another output sits
    at a listed wrong level, so that it is also measured from the DC operating point of its
    start state. A listed level creeps for microseconds, so an edge beside it depends on how
    long the cell rested in the state.
    """
    listed = cell.listed(event.before)
    return bool(listed) and any(change.output not in listed for change in event.changes)


def reads(cell, vector, output):
    """Inputs whose flip to another legal state changes the output's function in this state."""
    function = cell.function_of[output]
    value = function(cell.levels(vector))
    result = set()
    for index, pin in enumerate(cell.inputs):
        flipped = vector[:index] + (1 - vector[index],) + vector[index + 1:]
        if cell.is_legal(flipped) and function(cell.levels(flipped)) != value:
            result.add(pin)
    return result


def side_states(cell):
    """Events to walk: a data event in every side state, an enable or disable only over what it passes.

    A select only lets one data input through, so the other data inputs are held at their
    level in the first legal state while its enable and disable are walked.
    """
    cached = getattr(cell, "_side_states", None)
    if cached is not None:
        return cached
    rest = cell.states()[0]
    result = []
    for event in events(cell):
        if any(change.kind == "combinational" for change in event.changes):
            result.append(event)
            continue
        read = set()
        for change in event.changes:
            enabled = event.after if change.kind == "three_state_enable" else event.before
            read |= reads(cell, enabled, change.output)
        if all(level == resting for pin, level, resting in zip(cell.inputs, event.before, rest)
               if pin != event.pin and pin not in read):
            result.append(event)
    cell._side_states = result
    return result


# arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    kind: str
    when: str


def shared_literals(cell, pin, befores):
    """Side-input literals equal in every state given, as a Liberty when."""
    shared = None
    for before in befores:
        literals = {(name, level) for name, level in zip(cell.inputs, before) if name != pin}
        shared = literals if shared is None else shared & literals
    ordered = sorted(shared or (), key=lambda item: cell.inputs.index(item[0]))
    return "&".join(("" if level else "!") + name for name, level in ordered)


def arcs(cell):
    """Arc -> {output edge: [events]}, in a fixed order.

    Arcs into a three-state output carry the literals that all their states share as
    their when, so the Dk to Z arc of a mux holds while only Sk is high.
    """
    cached = getattr(cell, "_arcs", None)
    if cached is not None:
        return cached
    groups = {}
    for event in events(cell):
        for change in event.changes:
            groups.setdefault((event.pin, change.output, change.kind), []).append((event, change))
    table = {}
    for (pin, output, kind), members in groups.items():
        when = shared_literals(cell, pin, [event.before for event, _ in members]) if output in cell.three_state else ""
        arc = Arc(pin, output, kind, when)
        for event, change in members:
            table.setdefault(arc, {}).setdefault(change.edge, []).append(event)
    cell._arcs = table
    return table


def side_of(cell, pin, vector):
    """Levels of every input but pin, as (name, level) pairs in input order."""
    return tuple((name, level) for name, level in zip(cell.inputs, vector) if name != pin)


def cover(sides, every_side):
    """Liberty when that holds in exactly the given side states among every side state of an arc.

    The literals that the given states share are taken where they pick out no other side
    state, and the sum of the states' own literals otherwise.
    """
    sides, every_side = set(sides), set(every_side)
    if not sides or not sides <= every_side:
        raise LogicError("a when needs side states of the arc")
    if sides == every_side:
        return ""
    shared = set.intersection(*(set(side) for side in sides))
    order = [name for name, _ in sorted(every_side)[0]]

    def text(literals):
        ordered = sorted(literals, key=lambda item: order.index(item[0]))
        return "&".join(("" if level else "!") + name for name, level in ordered)

    if shared and {side for side in every_side if shared <= set(side)} == sides:
        return text(shared)
    return "|".join(text(side) for side in sorted(sides, key=lambda side: [-level for _, level in side]))


def sense(arc, candidates):
    """Liberty timing_sense of an arc from the edges that drive it."""
    if arc.kind != "combinational":
        # Rising input that enables or disables the output reads as positive, as in the kit.
        edges = {event.edge for events_ in candidates.values() for event in events_}
        if edges == {"rise"}:
            return "positive_unate"
        if edges == {"fall"}:
            return "negative_unate"
        return "non_unate"
    same = opposite = False
    for output_edge, events_ in candidates.items():
        for event in events_:
            if event.edge == output_edge:
                same = True
            else:
                opposite = True
    if same and opposite:
        return "non_unate"
    return "positive_unate" if same else "negative_unate"


# walks

def walk(cell, required):
    """Input vectors that take every required event once at least, starting from the first legal state.

    Each step toggles one input. A step that takes an enable event counts only when the
    floating output holds the other level, so the output starts at the other rail, and only
    right after the same pin's disable and one edge of an input that the output then reads.
    The level that a floating output holds moves with every edge that couples into it, so
    this one path gives the enable the same start in every walk.
    """
    required = set(required)
    states = cell.states()
    start = states[0]
    held = {pin: None for pin in cell.three_state}
    position = (start, freeze(cell, start, held))
    steps = []
    while required:
        path = nearest(cell, position, required)
        if path is None:
            raise LogicError(f"{cell.name}: {len(required)} events cannot be reached")
        for event in path:
            measured = event in required and counts(cell, event, position)
            steps.append((event, measured))
            if measured:
                required.discard(event)
            position = (event.after, freeze(cell, event.after, dict(position[1]), event.pin))
    return start, steps


def freeze(cell, vector, held, pin=None):
    """Level that each three-state output holds after the move of pin to vector, and the pins
    that moved since it floated: None while driven, at most two, then "long"."""
    result = dict(held)
    for output in cell.three_state:
        level = cell.output(vector, output)
        if level != "z":
            result[output] = (level, None)
            continue
        kept, since = result.get(output) or (None, ())
        if since is None:
            since = ()
        if since != "long" and pin is not None:
            since = since + (pin,) if len(since) < 2 else "long"
        result[output] = (kept, since)
    return tuple(sorted(result.items()))


def counts(cell, event, position):
    """True where a step may measure this event from this position (see walk)."""
    held = dict(position[1])
    for change in event.changes:
        if change.kind == "three_state_enable":
            level, since = held.get(change.output) or (None, None)
            if level != (0 if change.edge == "rise" else 1):
                return False
            if not (isinstance(since, tuple) and len(since) == 2 and since[0] == event.pin
                    and since[1] in reads(cell, event.after, change.output)):
                return False
    return True


def moves(cell, vector):
    for index, pin in enumerate(cell.inputs):
        after = vector[:index] + (1 - vector[index],) + vector[index + 1:]
        if cell.is_legal(after):
            yield Event(pin, "rise" if after[index] else "fall", vector, after, changes_between(cell, vector, after))


def nearest(cell, position, required):
    """Shortest list of events from position that ends with a required event that counts."""
    seen = {position}
    queue = deque([(position, [])])
    while queue:
        current, path = queue.popleft()
        for event in moves(cell, current[0]):
            if event in required and counts(cell, event, current):
                return path + [event]
            following = (event.after, freeze(cell, event.after, dict(current[1]), event.pin))
            if following not in seen:
                seen.add(following)
                queue.append((following, path + [event]))
    return None

"""Routed block master check."""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

READER = Path(__file__).with_name("masters_dump.py")

# Start OpenROAD without its init file and splash, because both print lines on
# stdout ahead of the dump.
OPENROAD = ("openroad", "-no_init", "-no_splash", "-exit", "-python")

MUFAR_PREFIX = "mufar_"
POWER_NETS = ("VDD", "VSS")
STRIPE_LAYER = "TopMetal1"


class MastersError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    box: tuple


@dataclass
class Dump:
    block: str
    instances: dict = field(default_factory=dict)
    stripes: list = field(default_factory=list)
    core: tuple | None = None


# netlist

VERILOG_TOKEN = re.compile(r"""
    (?P<skip>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<name>\\\S+|[A-Za-z_][\w$]*)
  | (?P<number>\d*'[sS]?[bodhBODH]\s*[\w?]+|\d+)
  | (?P<punct>[()\[\]{},;.:=~&|^!?+\-<>])
""", re.X | re.S)

PORTS = {"input", "output", "inout"}
DECLARATIONS = PORTS | {"wire", "tri", "supply0", "supply1"}
KEYWORDS = DECLARATIONS | {"assign", "module", "endmodule", "reg", "always", "initial",
                           "parameter", "localparam", "generate", "function", "task"}
CLOSING = {"(": ")", "[": "]", "{": "}"}


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int

    def ends_operand(self):
        return self.kind in ("name", "number") or self.text in CLOSING.values()

    def starts_operand(self):
        return self.kind in ("name", "number") or self.text in ("(", "{")


def verilog_tokens(text, path):
    result = []
    position, line = 0, 1
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            what = "an unterminated comment" if text.startswith("/*", position) else f"stray {text[position]!r}"
            raise MastersError(f"{path}:{line}: {what}")
        if match.lastgroup != "skip":
            result.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return result


def plain_name(token):
    # An escaped identifier names the same object as its plain spelling.
    return token.text[1:] if token.text.startswith("\\") else token.text


def split_balanced(tokens, separator, path):
    parts, current, stack = [], [], []
    for token in tokens:
        if token.text in CLOSING:
            stack.append(token)
        elif token.text in CLOSING.values():
            if not stack or CLOSING[stack.pop().text] != token.text:
                raise MastersError(f"{path}:{token.line}: unbalanced {token.text!r}")
        if token.text == separator and not stack:
            parts.append(current)
            current = []
        else:
            current.append(token)
    if stack:
        raise MastersError(f"{path}:{stack[-1].line}: {stack[-1].text!r} is not closed")
    return parts + [current]


def wrapped(tokens):
    # Return the inside of ( ... ) when the first bracket closes at the last token.
    if len(tokens) < 2 or tokens[0].text != "(" or tokens[-1].text != ")":
        return None
    depth = 0
    for index, token in enumerate(tokens):
        depth += {"(": 1, ")": -1}.get(token.text, 0)
        if depth == 0 and index < len(tokens) - 1:
            return None
    return tokens[1:-1]


def is_net(token):
    return token.kind == "name" and token.text not in KEYWORDS


def expression(tokens):
    # Reject two operands in a row, which is where a lost ';' shows up.
    if not tokens or any(token.text in KEYWORDS or token.text in ("=", ";") for token in tokens):
        return False
    return not any(before.ends_operand() and after.starts_operand()
                   for before, after in zip(tokens, tokens[1:]))


def declaration(statement, path):
    tokens = statement[1:]
    if statement[0].text in PORTS and tokens and tokens[0].text == "wire":
        tokens = tokens[1:]
    if tokens and tokens[0].text == "[":
        if [token.kind for token in tokens[1:4]] != ["number", "punct", "number"] \
                or tokens[2].text != ":" or len(tokens) < 5 or tokens[4].text != "]":
            return False
        tokens = tokens[5:]
    return all(len(part) == 1 and is_net(part[0]) for part in split_balanced(tokens, ",", path))


def assignment(statement, path):
    for part in split_balanced(statement[1:], ",", path):
        sides = split_balanced(part, "=", path)
        if len(sides) != 2 or not all(expression(side) for side in sides):
            return False
    return True


def instance(statement, path):
    if len(statement) < 2 or not is_net(statement[0]) or not is_net(statement[1]):
        return None
    inside = wrapped(statement[2:])
    if inside is None:
        return None
    name = plain_name(statement[1])

    # check every connection is .PIN(net)
    pins = set()
    for connection in split_balanced(inside, ",", path) if inside else []:
        net = wrapped(connection[2:])
        if (len(connection) < 4 or connection[0].text != "." or connection[1].kind != "name"
                or net is None or (net and not expression(net))):
            raise MastersError(f"{path}:{statement[0].line}: instance {name} has a connection "
                               f"that is not .PIN(net)")
        pin = plain_name(connection[1])
        if pin in pins:
            raise MastersError(f"{path}:{statement[0].line}: instance {name} connects pin {pin} twice")
        pins.add(pin)
    return name, plain_name(statement[0])


def parse_netlist(text, path):
    tokens = verilog_tokens(text, path)
    if not tokens or tokens[0].text != "module":
        raise MastersError(f"{path}: the netlist does not start with a module")
    if [token.text for token in tokens].count("module") > 1:
        raise MastersError(f"{path}: the netlist holds more than one module, a flat one is expected")
    if tokens[-1].text != "endmodule":
        raise MastersError(f"{path}: the module is not closed by endmodule")

    # header and body statements
    statements = split_balanced(tokens[1:-1], ";", path)
    if statements[-1]:
        raise MastersError(f"{path}:{statements[-1][0].line}: statement not ended by ';'")
    header, body = statements[0], statements[1:-1]
    if not header or not is_net(header[0]) or (len(header) > 1 and wrapped(header[1:]) is None):
        raise MastersError(f"{path}:{tokens[0].line}: the module header is not NAME (PORTS);")

    instances = {}
    for statement in body:
        if not statement:
            continue
        if statement[0].text in DECLARATIONS:
            known = declaration(statement, path)
        elif statement[0].text == "assign":
            known = assignment(statement, path)
        else:
            known = instance(statement, path)
        if not known:
            text = " ".join(token.text for token in statement)
            raise MastersError(f"{path}:{statement[0].line}: neither a declaration, an assign "
                               f"nor an instance: {text}")
        if known is True:
            continue
        name, master = known
        if name in instances:
            raise MastersError(f"{path}:{statement[0].line}: instance {name} appears twice")
        instances[name] = master
    if not instances:
        raise MastersError(f"{path}: the module has no instance")
    return instances


def readable(path, what):
    path = Path(path)
    if not path.is_file():
        raise MastersError(f"{what} {path} not found")
    if not os.access(path, os.R_OK):
        raise MastersError(f"{what} {path} is not readable")
    return path


def read_netlist(path):
    path = readable(path, "netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MastersError(f"cannot read netlist {path}: {error}") from None
    return parse_netlist(text, path)


# database dump

NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


def odb_name(text):
    # Drop the backslashes odb writes before [ ] / of an escaped Verilog name.
    return re.sub(r"\\(.)", r"\1", text)


def box_nm(fields):
    box = []
    for text in fields:
        if not NUMBER.fullmatch(text):
            return None
        value = Decimal(text) * 1000
        if value != value.to_integral_value():
            return None
        box.append(int(value))
    if box[0] > box[2] or box[1] > box[3]:
        return None
    return tuple(box)


def parse_dump(text):
    lines = text.splitlines()
    if not lines:
        raise MastersError("the odb reader printed nothing")

    def bad(number, reason="does not parse"):
        raise MastersError(f"odb reader line {number} {reason}: {lines[number - 1]!r}")

    # Accept no line outside begin and end, so a banner or a run cut short fails.
    first = lines[0].split()
    if len(first) != 2 or first[0] != "begin":
        bad(1, "is not the begin line")
    last = lines[-1].split()
    if len(lines) < 2 or len(last) != 3 or last[0] != "end" or not all(v.isdigit() for v in last[1:]):
        bad(len(lines), "is not the end line, the output is cut short")
    dump = Dump(first[1])

    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) == 7 and fields[0] == "inst":
            box = box_nm(fields[3:])
            if box is None:
                bad(number)
            name = odb_name(fields[1])
            if name in dump.instances:
                bad(number, f"repeats instance {name}")
            dump.instances[name] = Placed(name, fields[2], box)
        elif len(fields) == 6 and fields[0] == "stripe":
            box = box_nm(fields[2:])
            if box is None:
                bad(number)
            dump.stripes.append((fields[1], box))
        elif len(fields) == 5 and fields[0] == "core":
            box = box_nm(fields[1:])
            if box is None:
                bad(number)
            if dump.core is not None:
                bad(number, "repeats the core box")
            dump.core = box
        else:
            bad(number)

    counts = (len(dump.instances), len(dump.stripes))
    if counts != (int(last[1]), int(last[2])):
        bad(len(lines), f"counts {last[1]} instances and {last[2]} stripes, "
                        f"the lines hold {counts[0]} and {counts[1]}")
    return dump


def reader_reason(stderr):
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("what():"):
            return line[len("what():"):].strip()
    return lines[-1] if lines else "no message"


def read_database(path):
    path = readable(path, "database")
    try:
        run = subprocess.run([*OPENROAD, str(READER), str(path)], capture_output=True, text=True,
                             errors="replace", stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MastersError(f"cannot start openroad: {error}") from None
    if run.returncode < 0:
        raise MastersError(f"the odb reader crashed on {path} with signal {-run.returncode}: "
                           f"{reader_reason(run.stderr)}")
    if run.returncode:
        raise MastersError(f"the odb reader failed on {path} with exit code {run.returncode}: "
                           f"{reader_reason(run.stderr)}")
    return parse_dump(run.stdout)


# judging

def under_stripe(box, stripe):
    overlap = min(box[2], stripe[2]) - max(box[0], stripe[0])
    return overlap > 0 and stripe[1] <= box[1] and box[3] <= stripe[3]


def power_stripes(dump):
    return [box for net, box in dump.stripes if net in POWER_NETS]


def stripe_instances(dump, master, stripes):
    return [placed.name for placed in dump.instances.values()
            if placed.master == master and any(under_stripe(placed.box, s) for s in stripes)]


def counts(netlist, dump):
    return Counter(netlist.values()), Counter(placed.master for placed in dump.instances.values())


def mufar_masters(netlist, dump):
    used = set(netlist.values()) | {placed.master for placed in dump.instances.values()}
    return sorted(master for master in used if master.startswith(MUFAR_PREFIX))


def judge(netlist, dump, cells):
    failures = []

    # netlist instances by name and master
    for name, master in netlist.items():
        placed = dump.instances.get(name)
        if placed is None:
            failures.append(f"instance {name} ({master}) is missing from the database")
        elif placed.master != master:
            failures.append(f"instance {name} is {placed.master} in the database, "
                            f"{master} in the netlist")

    # Mufar instance counts
    source, routed = counts(netlist, dump)
    for master in mufar_masters(netlist, dump):
        if routed[master] != source[master]:
            extra = sorted(placed.name for placed in dump.instances.values()
                           if placed.master == master and netlist.get(placed.name) != master)
            failures.append(f"{master} has {routed[master]} in the database, "
                            f"{source[master]} in the netlist"
                            + (f" (extra: {', '.join(extra)})" if extra else ""))

    # drawn cells in use
    for cell in cells:
        if not source[cell]:
            failures.append(f"drawn cell {cell} has no instance in the netlist")

    # every Mufar kind under a power stripe
    stripes = power_stripes(dump)
    if not stripes:
        failures.append(f"the database has no {STRIPE_LAYER} stripe of {' or '.join(POWER_NETS)}")
        return failures
    for master in mufar_masters(netlist, dump):
        if not stripe_instances(dump, master, stripes):
            failures.append(f"no {master} instance lies under a {STRIPE_LAYER} stripe "
                            f"of {' or '.join(POWER_NETS)}")
    return failures


def table(netlist, dump):
    source, routed = counts(netlist, dump)
    stripes = power_stripes(dump)
    rows = [("master", "netlist", "database", "under a stripe")]
    for master in sorted(source):
        under = ""
        if master.startswith(MUFAR_PREFIX):
            names = stripe_instances(dump, master, stripes)
            under = f"{len(names)} ({names[0]})"
        rows.append((master, str(source[master]), str(routed[master]), under))
    widths = [max(len(row[i]) for row in rows) for i in range(3)]
    lines = [f"{row[0]:<{widths[0]}}  {row[1]:>{widths[1]}}  {row[2]:>{widths[2]}}  {row[3]}".rstrip()
             for row in rows]
    lines.append(f"{dump.block}: {len(netlist)} netlist instances found with their masters, "
                 f"{len(stripes)} {STRIPE_LAYER} stripes of {' and '.join(POWER_NETS)}")
    return "\n".join(lines)


def check(odb_path, netlist_path, cells):
    netlist = read_netlist(netlist_path)
    dump = read_database(odb_path)
    return netlist, dump, judge(netlist, dump, cells)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MastersError(message)


def main(argv=None):
    parser = Parser(prog="python -m mufar.masters",
                    description="Check the instance masters of a routed block against its netlist.")
    parser.add_argument("--odb", required=True, help="routed database, build/block/6_final.odb")
    parser.add_argument("--netlist", required=True, help="source netlist, block/mufar_block.v")
    parser.add_argument("--cells", nargs="+", required=True, metavar="CELL",
                        help="drawn Mufar cells the block must use")
    try:
        args = parser.parse_args(argv)
        netlist, dump, failures = check(args.odb, args.netlist, args.cells)
    except MastersError as error:
        failures = [str(error)]
    except Exception as error:
        failures = [f"unexpected {type(error).__name__}: {error}"]
    if failures:
        for failure in failures:
            print(f"FAIL  {failure}")
        return 1
    print(table(netlist, dump))
    return 0


if __name__ == "__main__":
    sys.exit(main())

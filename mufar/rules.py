"""Rule and row table."""

import argparse
import json
import os
import re
import sys
import tomllib
from collections.abc import Callable, Mapping
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from mufar import gds

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_TABLE = REPOSITORY / "tech" / "sg13g2_rules.toml"
DEFAULT_KIT = "ihp-sg13g2"
COMMAND = "python -m mufar.rules --write tech/sg13g2_rules.toml"

# kit files, relative to the kit folder
DECKS = "libs.tech/klayout/tech/drc/rule_decks"
VALUES_FILE = f"{DECKS}/sg13g2_tech_default.json"
COMMENT_DECKS = (f"{DECKS}/feol", f"{DECKS}/beol")
MAXIMAL_DECK = f"{DECKS}/sg13g2_maximal.drc"
GRID_DECK = f"{DECKS}/geometry/3_1_offgrid.drc"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# GDS layers as (layer, datatype)
NWELL = (31, 0)
BOUNDARY = (189, 4)
GDS_HEADER = b"\x00\x06\x00\x02"

# design rules the compiler reads, as the deck spells them
RULES = (
    "grid",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "M2.c", "M2.c1", "M2.d",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1",
    "pSD.i", "pSD.j", "pSD.k",
    "LU.b",
)

# The deck writes the Metal2 width and space rules once for Metal2 to Metal5,
# so no M2.a or M2.b appears anywhere in it. The loader answers these names too.
RESPELLED = {"M2.a": "Mn.a", "M2.b": "Mn.b"}

# source lines
NUMBER = r"-?\d+(?:\.\d+)?"
VALUE_LINE = re.compile(rf'^\s*"(?P<field>[^"]+)"\s*:\s*(?P<number>{NUMBER})\s*,?\s*$')
COMMENT_LINE = re.compile(r"^\s*#\s*Rule\s+(?P<name>[\w.]+?)\s*:\s*(?P<text>.*?)\s*$")
OUTPUT_LINE = re.compile(r'\.output\(\s*"(?P<name>[^"]+)"\s*,\s*"(?P<text>(?:[^"\\]|\\.)*)"\s*\)')
GRID_LINE = re.compile(rf"^\s*GRID\s*=\s*(?P<number>{NUMBER})\.nm\s*$")
COMMENT_VALUE = re.compile(rf"\s+is\s+(?P<number>{NUMBER})\s*(?:µm|μm|um)?\.?$")
OUTPUT_VALUE = re.compile(rf"\s*=\s*(?P<number>{NUMBER})$")
GRID_ABOUT = "Drawing grid of every layer"


class RuleError(Exception):
    pass


def number_text(value):
    text = format(value, "f") if isinstance(value, Decimal) else value
    if re.fullmatch(r"-?\d+", text):
        return text + ".0"
    return text


def same_number(text, value):
    return isinstance(value, float) and float(text) == value


def toml_string(text):
    return json.dumps(text, ensure_ascii=False)


# kit files

class Kit:
    def __init__(self, pdk_root, name):
        self.pdk_root = Path(pdk_root)
        self.name = name
        self.root = self.pdk_root / name
        if not name or "/" in name or not self.root.is_dir():
            raise RuleError(f"no kit '{name}' under {self.pdk_root}")
        self._lines = {}
        self._lefs = {}
        self._gds = {}

    def label(self, relative):
        return f"{self.name}/{relative}"

    def lines(self, relative):
        if relative not in self._lines:
            path = self.root / relative
            try:
                text = path.read_text(encoding="utf-8")
            except FileNotFoundError:
                raise RuleError(f"missing source file {self.label(relative)}") from None
            except (OSError, UnicodeDecodeError) as error:
                raise RuleError(f"cannot read {self.label(relative)}: {error}") from None
            self._lines[relative] = text.splitlines()
        return self._lines[relative]

    def line(self, relative, number):
        lines = self.lines(relative)
        if not isinstance(number, int) or not 1 <= number <= len(lines):
            raise RuleError(f"line {number} out of range in {self.label(relative)} "
                            f"({len(lines)} lines)")
        return lines[number - 1]

    def lef(self, relative):
        if relative not in self._lefs:
            self._lefs[relative] = Lef(self.lines(relative), self.label(relative))
        return self._lefs[relative]

    def gds(self, relative):
        if relative not in self._gds:
            self._gds[relative] = read_gds(self.root / relative, self.label(relative))
        return self._gds[relative]

    def deck_files(self):
        files = []
        for folder in COMMENT_DECKS:
            found = sorted((self.root / folder).glob("*.drc"))
            if not found:
                raise RuleError(f"no rule decks in {self.label(folder)}")
            files += [(f"{folder}/{path.name}", parse_comment) for path in found]
        return files + [(MAXIMAL_DECK, parse_output), (GRID_DECK, parse_grid)]


def read_gds(path, label):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise RuleError(f"missing source file {label}") from None
    except OSError as error:
        raise RuleError(f"cannot read {label}: {error}") from None
    if header != GDS_HEADER:
        raise RuleError(f"{label} is not a GDS file (it does not begin with a HEADER record)")

    try:
        return gds.read_quietly(path)
    except (OSError, RuntimeError) as error:
        raise RuleError(f"cannot read {label} as GDS: {error}") from None


# rule spellings

@dataclass
class Spelling:
    name: str
    about: str
    stated: str | None


def split_stated(text, pattern):
    match = pattern.search(text)
    if match is None:
        return text, None
    return text[:match.start()].rstrip(), match["number"]


def parse_comment(text):
    match = COMMENT_LINE.match(text)
    if match is None:
        return None
    about, stated = split_stated(match["text"], COMMENT_VALUE)
    return Spelling(match["name"], about, stated)


def parse_output(text):
    match = OUTPUT_LINE.search(text)
    if match is None:
        return None
    about, stated = split_stated(match["text"], OUTPUT_VALUE)
    return Spelling(match["name"], about, stated)


def parse_grid(text):
    match = GRID_LINE.match(text)
    if match is None:
        return None
    return Spelling("grid", GRID_ABOUT, number_text(Decimal(match["number"]) / 1000))


def parse_spelling(text):
    for parse in (parse_comment, parse_output, parse_grid):
        spelling = parse(text)
        if spelling is not None:
            return spelling
    return None


def find_spelling(kit, name):
    for relative, parse in kit.deck_files():
        for number, text in enumerate(kit.lines(relative), 1):
            spelling = parse(text)
            if spelling is not None and spelling.name == name:
                return relative, number, spelling
    hint = f" (the deck spells it {RESPELLED[name]})" if name in RESPELLED else ""
    raise RuleError(f"rule {name} is spelled nowhere in the deck{hint}")


def value_fields(name):
    fields = [name.replace(".", "_")]
    metal = re.fullmatch(r"M[2-5]\.(\w+)", name)
    if metal:
        fields.append(f"Mn_{metal[1]}")
    return fields


def read_values(kit):
    lines = kit.lines(VALUES_FILE)
    try:
        document = json.loads("\n".join(lines))["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{kit.label(VALUES_FILE)} is not a DRC values file: {error}") from None

    values = {}
    for number, text in enumerate(lines, 1):
        match = VALUE_LINE.match(text)
        if match is None:
            continue
        name = match["field"]
        if name in values:
            raise RuleError(f"{name} appears twice in {kit.label(VALUES_FILE)}")
        if document.get(name) != float(match["number"]):
            raise RuleError(f"{kit.label(VALUES_FILE)}:{number}: line and JSON disagree on {name}")
        values[name] = (number, match["number"])
    return values


# tech and cell LEF

LEF_BLOCKS = {"SITE", "MACRO", "LAYER", "PIN", "PORT", "OBS", "VIA", "VIARULE",
              "UNITS", "PROPERTYDEFINITIONS"}


@dataclass
class Statement:
    line: int
    path: tuple
    layer: str | None
    words: list

    @property
    def keyword(self):
        return self.words[0].upper() if self.words else ""


class Lef:
    def __init__(self, lines, label):
        self.label = label
        self.statements = []
        path = []
        layer = None
        pending = None

        for number, text in enumerate(lines, 1):
            # mask strings before cutting comments
            text = re.sub(r'"[^"]*"', " STRING ", text).split("#", 1)[0]
            if '"' in text:
                raise RuleError(f"{label}:{number}: unclosed string")
            words = text.replace(";", " ; ").split()
            if not words:
                continue
            keyword = words[0].upper()

            # block ends and starts
            if pending is None and keyword == "END":
                if words[1:] == ["LIBRARY"] and not path:
                    break
                if not path or (len(words) > 1 and words[1] != path[-1].split()[-1]):
                    raise RuleError(f"{label}:{number}: {' '.join(words)} closes no open block")
                path.pop()
                layer = None
                continue
            if pending is None and keyword in LEF_BLOCKS and ";" not in words:
                path.append(" ".join([keyword, *words[1:2]]))
                layer = None
                continue

            # statements up to each semicolon
            for word in words:
                if pending is None:
                    pending = Statement(number, tuple(path), layer, [])
                if word != ";":
                    pending.words.append(word)
                    continue
                self.statements.append(pending)
                if pending.keyword == "LAYER" and len(pending.words) == 2:
                    layer = pending.words[1]
                pending = None

        if pending is not None or path:
            raise RuleError(f"{label}: ends inside {' / '.join(path) or 'a statement'}")
        self.by_line = {}
        for statement in self.statements:
            self.by_line.setdefault(statement.line, []).append(statement)

    def find(self, path, keyword):
        return [s for s in self.statements if s.path == path and s.keyword == keyword]


def numbers(statement, count):
    values = statement.words[1:]
    if len(values) != count or not all(re.fullmatch(NUMBER, value) for value in values):
        return None
    return values


def single_number(statement, lef):
    values = numbers(statement, 1)
    return number_text(values[0]) if values else None


def size_part(index):
    def measure(statement, lef):
        words = statement.words
        if len(words) != 4 or words[2].upper() != "BY":
            return None
        if not all(re.fullmatch(NUMBER, word) for word in (words[1], words[3])):
            return None
        return number_text(words[1 + 2 * index])
    return measure


def full_width_rect(statement, lef):
    values = numbers(statement, 4)
    if values is None or statement.layer != "Metal1":
        return None
    sizes = lef.find(statement.path[:1], "SIZE")
    cell_width = size_part(0)(sizes[0], lef) if len(sizes) == 1 else None
    left, bottom, right, top = (Decimal(value) for value in values)
    if cell_width is None or left != 0 or right != Decimal(cell_width):
        return None
    return bottom, top


def rail_height(statement, lef):
    rect = full_width_rect(statement, lef)
    return number_text(rect[1] - rect[0]) if rect else None


# GDS cells

def gds_cell(kit, relative, name):
    library = kit.gds(relative)
    found = [cell for cell in library.cells if cell.name == name]
    if not found:
        raise RuleError(f"{kit.label(relative)} has no cell {name}")
    if len(found) > 1:
        raise RuleError(f"{kit.label(relative)} has {len(found)} cells named {name}")
    return found[0], Decimal(repr(library.precision)) / Decimal(repr(library.unit))


def gds_rects(cell, layer, step):
    # Snap to the database unit, which strips float noise and moves no real edge.
    rects = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = [tuple(Decimal(int(round(coordinate / float(step)))) * step for coordinate in point)
                  for point in polygon.points]
        edges = zip(points, points[1:] + points[:1])
        upright = all(a[0] == b[0] or a[1] == b[1] for a, b in edges)
        xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
        if len(points) == 4 and upright and len(xs) == len(ys) == 2:
            rects.append((xs[0], ys[0], xs[1], ys[1]))
        else:
            rects.append(None)
    return rects


def well_bottom(cell, layer, step, where):
    wells = gds_rects(cell, layer, step)
    boundaries = gds_rects(cell, BOUNDARY, step)
    if not wells:
        raise RuleError(f"{where}: no NWell on {layer_text(layer)}")
    if len(boundaries) != 1 or boundaries[0] is None:
        raise RuleError(f"{where}: {len(boundaries)} shapes on {layer_text(BOUNDARY)}, "
                        "expected one boundary rectangle")

    # Refuse an NWell that one lower edge cannot describe: it must be a single
    # rectangle reaching past the cell boundary by the same amount on both sides.
    left, _, right, _ = boundaries[0]
    if len(wells) != 1 or wells[0] is None:
        raise RuleError(f"{where}: NWell is not one rectangle ({len(wells)} shapes)")
    well = wells[0]
    if well[0] > left or left - well[0] != well[2] - right:
        raise RuleError(f"{where}: NWell x {well[0].normalize()} to {well[2].normalize()} does not "
                        f"overhang the boundary x {left.normalize()} to {right.normalize()} equally")
    return number_text(well[1].normalize())


def layer_text(layer):
    return f"{layer[0]}/{layer[1]}"


# rows

@dataclass(frozen=True)
class LefRow:
    file: str
    path: tuple
    keyword: str
    measure: Callable
    about: str

    def entry(self, kit, key):
        statement, value = find_row(kit, key)
        return Entry("row", key, value, kit.label(self.file), statement.line, self.about)

    def source(self, entry):
        return f"{Path(entry['file']).name}:{entry['line']}"

    def check(self, kit, key, entry):
        if entry.get("file") != kit.label(self.file):
            return [f"file {entry.get('file')} is not {kit.label(self.file)}"]
        lef = kit.lef(self.file)
        line = entry.get("line")
        kit.line(self.file, line)
        where = f"{entry['file']}:{line}"
        candidates = [s for s in lef.by_line.get(line, [])
                      if s.path == self.path and s.keyword == self.keyword]
        if not candidates:
            raise RuleError(f"{where} is no {self.keyword} of {' / '.join(self.path)}")
        measured = [self.measure(s, lef) for s in candidates]
        measured = [value for value in measured if value is not None]
        if len(measured) != 1:
            raise RuleError(f"{where} no longer parses: {kit.line(self.file, line).strip()!r}")
        measured = measured[0]
        value = entry.get("value")
        if not same_number(measured, value):
            return [f"table has {value!r}, {where} gives {measured}"]
        return []


@dataclass(frozen=True)
class GdsRow:
    file: str
    cell: str
    layer: tuple
    measure: Callable
    about: str

    def read(self, kit):
        cell, step = gds_cell(kit, self.file, self.cell)
        where = f"{self.cell} in {kit.label(self.file)}"
        return self.measure(cell, self.layer, step, where)

    def entry(self, kit, key):
        return Entry("row", key, self.read(kit), kit.label(self.file), None, self.about,
                     cell=self.cell, layer=layer_text(self.layer))

    def source(self, entry):
        return f"{Path(entry['file']).name} {entry['cell']} {entry['layer']}"

    def check(self, kit, key, entry):
        wanted = {"file": kit.label(self.file), "cell": self.cell, "layer": layer_text(self.layer)}
        problems = [f"{name} {entry.get(name)} is not {text}"
                    for name, text in wanted.items() if entry.get(name) != text]
        if problems:
            return problems
        measured = self.read(kit)
        value = entry.get("value")
        if not same_number(measured, value):
            return [f"table has {value!r}, {self.source(entry)} gives {measured}"]
        return []


SITE = ("SITE CoreSite",)
RAIL_CELL = "MACRO sg13g2_inv_1"
ROWS = {
    "site.width": LefRow(CELL_LEF, SITE, "SIZE", size_part(0), "CoreSite width"),
    "site.height": LefRow(CELL_LEF, SITE, "SIZE", size_part(1), "CoreSite height"),
    "Metal1.pitch": LefRow(TECH_LEF, ("LAYER Metal1",), "PITCH", single_number, "Metal1 track pitch"),
    "Metal1.width": LefRow(TECH_LEF, ("LAYER Metal1",), "WIDTH", single_number, "Metal1 default wire width"),
    "Metal2.pitch": LefRow(TECH_LEF, ("LAYER Metal2",), "PITCH", single_number, "Metal2 track pitch"),
    "Metal2.width": LefRow(TECH_LEF, ("LAYER Metal2",), "WIDTH", single_number, "Metal2 default wire width"),
    "Metal3.pitch": LefRow(TECH_LEF, ("LAYER Metal3",), "PITCH", single_number, "Metal3 track pitch"),
    "rail.width": LefRow(CELL_LEF, (RAIL_CELL, "PIN VDD", "PORT"), "RECT", rail_height,
                         "Height of the full-width VDD rail of sg13g2_inv_1"),
    # the kit's LEF has no NWell, so this row comes from the cell GDS
    "nwell.bottom": GdsRow(CELL_GDS, "sg13g2_inv_1", NWELL, well_bottom,
                           "Lower edge of the NWell of sg13g2_inv_1"),
}


def find_row(kit, key):
    row = ROWS[key]
    lef = kit.lef(row.file)
    found = [(s, row.measure(s, lef)) for s in lef.find(row.path, row.keyword)]
    found = [(statement, value) for statement, value in found if value is not None]
    if len(found) != 1:
        raise RuleError(f"{key}: expected one {row.keyword} in {' / '.join(row.path)} "
                        f"of {lef.label}, found {len(found)}")
    return found[0]


def check_rails(kit):
    # Refuse a kit whose rails the table cannot describe with one width.
    lef = kit.lef(CELL_LEF)
    rails = {}
    for pin in ("VDD", "VSS"):
        found = [full_width_rect(s, lef) for s in lef.find((RAIL_CELL, f"PIN {pin}", "PORT"), "RECT")]
        found = [rect for rect in found if rect]
        if len(found) != 1:
            raise RuleError(f"{lef.label}: {pin} of sg13g2_inv_1 has {len(found)} full-width rails")
        rails[pin] = found[0]
    height = Decimal(find_row(kit, "site.height")[1])
    centres = {"VDD": height, "VSS": Decimal(0)}
    for pin, (bottom, top) in rails.items():
        if (bottom + top) / 2 != centres[pin]:
            raise RuleError(f"{lef.label}: {pin} rail of sg13g2_inv_1 is not centred on y = {centres[pin]}")
    if rails["VDD"][1] - rails["VDD"][0] != rails["VSS"][1] - rails["VSS"][0]:
        raise RuleError(f"{lef.label}: VDD and VSS rails of sg13g2_inv_1 differ in width")


# table writer

@dataclass
class Entry:
    section: str
    key: str
    value: str
    file: str
    line: int | None
    about: str
    field: str | None = None
    spelled: str | None = None
    spelled_line: int | None = None
    cell: str | None = None
    layer: str | None = None

    def text(self):
        lines = [f'[{self.section}.{toml_string(self.key)}]',
                 f"value = {self.value}",
                 f"file = {toml_string(self.file)}"]
        if self.line is not None:
            lines.append(f"line = {self.line}")
        if self.cell is not None:
            lines += [f"cell = {toml_string(self.cell)}",
                      f"layer = {toml_string(self.layer)}"]
        if self.field is not None:
            lines.append(f"field = {toml_string(self.field)}")
        if self.spelled is not None:
            lines += [f"spelled = {toml_string(self.spelled)}",
                      f"spelled_line = {self.spelled_line}"]
        lines.append(f"about = {toml_string(self.about)}")
        return "\n".join(lines) + "\n"


def rule_entry(kit, name, values):
    spelled, spelled_line, spelling = find_spelling(kit, name)
    where = f"{kit.label(spelled)}:{spelled_line}"
    known = [candidate for candidate in value_fields(name) if candidate in values]

    # take the value from the DRC values file where it has one
    if known:
        line, number = values[known[0]]
        if spelling.stated is not None and Decimal(spelling.stated) != Decimal(number):
            raise RuleError(f"{name}: {kit.label(VALUES_FILE)}:{line} gives {number} "
                            f"but {where} states {spelling.stated}")
        return Entry("rule", name, number_text(number), kit.label(VALUES_FILE), line,
                     spelling.about, known[0], kit.label(spelled), spelled_line)

    # otherwise from the deck line that spells it
    if spelling.stated is None:
        raise RuleError(f"{name}: no value in {kit.label(VALUES_FILE)} and none stated at {where}")
    return Entry("rule", name, number_text(spelling.stated), kit.label(spelled), spelled_line,
                 spelling.about, None, kit.label(spelled), spelled_line)


def build_table(kit):
    values = read_values(kit)
    entries = [rule_entry(kit, name, values) for name in RULES]
    entries += [row.entry(kit, key) for key, row in ROWS.items()]
    check_rails(kit)

    header = ("# Rule and row table of IHP SG13G2 for the Mufar layout compiler.\n"
              f"# Generated by `{COMMAND}` (make rules); do not edit.\n"
              f"kit = {toml_string(kit.name)}\n")
    return "\n".join([header] + [entry.text() for entry in entries])


def write_table(path, pdk_root, kit_name):
    kit = Kit(pdk_root, kit_name)
    text = build_table(kit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    print(f"wrote {len(RULES)} rules and {len(ROWS)} rows from {kit.root} to {path}")


# table checker

def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"no table at {path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"cannot read table {path}: {error}") from None


def kit_file(kit, label):
    if not isinstance(label, str) or not label.startswith(kit.name + "/") or ".." in label.split("/"):
        raise RuleError(f"file {label!r} is not inside kit {kit.name}")
    return label[len(kit.name) + 1:]


def check_value_line(kit, key, entry, value):
    if "field" not in entry:
        if (entry.get("file"), entry.get("line")) != (entry.get("spelled"), entry.get("spelled_line")):
            return ["entry without a field must take its value from its spelled line"]
        return []
    relative = kit_file(kit, entry.get("file"))
    text = kit.line(relative, entry.get("line"))
    where = f"{entry['file']}:{entry['line']}"
    match = VALUE_LINE.match(text)
    if match is None:
        return [f"{where} no longer parses: {text.strip()!r}"]
    if match["field"] != entry["field"] or match["field"] not in value_fields(key):
        return [f"{where} holds {match['field']}, not {entry['field']}"]
    if not same_number(match["number"], value):
        return [f"table has {value!r}, {where} has {match['number']}"]
    return []


def check_spelled_line(kit, key, entry, value):
    relative = kit_file(kit, entry.get("spelled"))
    text = kit.line(relative, entry.get("spelled_line"))
    where = f"{entry['spelled']}:{entry['spelled_line']}"
    spelling = parse_spelling(text)
    if spelling is None:
        return [f"{where} no longer parses: {text.strip()!r}"]
    problems = []
    if spelling.name != key:
        problems.append(f"{where} spells {spelling.name}, not {key}")
    if spelling.about != entry.get("about"):
        problems.append(f"{where} now reads {spelling.about!r}")
    if spelling.stated is not None and not same_number(spelling.stated, value):
        problems.append(f"table has {value!r}, {where} states {spelling.stated}")
    if spelling.stated is None and "field" not in entry:
        problems.append(f"{where} states no value")
    return problems


def check_rule(kit, key, entry):
    value = entry.get("value")
    problems = [] if isinstance(value, float) else [f"value {value!r} is not a float"]
    for check in (check_value_line, check_spelled_line):
        try:
            problems += check(kit, key, entry, value)
        except RuleError as error:
            problems.append(str(error))
    return problems


def check_row(kit, key, entry):
    if key not in ROWS:
        return [f"unknown row {key}"]
    return ROWS[key].check(kit, key, entry)


def check_table(path, pdk_root, kit_name=None):
    table = read_table(path)
    name = table.get("kit")
    if kit_name is not None and kit_name != name:
        Kit(pdk_root, kit_name)
        raise RuleError(f"table {path} is for kit {name!r}, not {kit_name!r}")
    kit = Kit(pdk_root, name)

    failures = 0
    sections = {"rule": check_rule, "row": check_row}
    seen = set()
    for section, check in sections.items():
        entries = table.get(section, {})
        for key, entry in entries.items():
            seen.add(key)
            try:
                problems = check(kit, key, entry) if isinstance(entry, dict) else ["not a table"]
            except RuleError as error:
                problems = [str(error)]
            except (KeyError, TypeError, ValueError) as error:
                problems = [f"malformed entry: {error!r}"]
            if problems:
                failures += 1
                print(f"FAIL  {section} {key}: {'; '.join(problems)}")
            else:
                if section == "rule":
                    source = (f"{Path(entry['file']).name}:{entry['line']}, "
                              f"{Path(entry['spelled']).name}:{entry['spelled_line']}")
                else:
                    source = ROWS[key].source(entry)
                print(f"ok    {section} {key} = {entry['value']}  ({source})")

    # every entry the compiler needs
    for key in (*RULES, *ROWS):
        if key not in seen:
            failures += 1
            print(f"FAIL  {key}: missing from the table")

    print(f"{path}: {len(seen)} entries read, {failures} failing")
    return failures


# loader

class Rules(Mapping):
    def __init__(self, values, path):
        self._values = dict(values)
        self.path = Path(path)

    def __getitem__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise KeyError(f"no entry {key} in {self.path}") from None

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def __repr__(self):
        return f"Rules({self.path}, {len(self)} entries)"


def load(path=None):
    path = DEFAULT_TABLE if path is None else Path(path)
    with open(path, "rb") as handle:
        table = tomllib.load(handle)

    values = {}
    for section in ("rule", "row"):
        for key, entry in table.get(section, {}).items():
            value = entry.get("value") if isinstance(entry, dict) else None
            if not isinstance(value, float):
                raise ValueError(f"{path}: {section} {key} has no float value")
            if key in values:
                raise ValueError(f"{path}: {key} appears twice")
            values[key] = value

    missing = [key for key in (*RULES, *ROWS) if key not in values]
    if missing:
        raise KeyError(f"{path} lacks {', '.join(missing)}")
    for name, spelled in RESPELLED.items():
        values.setdefault(name, values[spelled])
    return Rules(values, path)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mufar.rules",
                                     description="Write or check the rule and row table.")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", metavar="PATH", type=Path, help="write the table")
    action.add_argument("--check", metavar="PATH", type=Path,
                        help="read every entry again from its source line")
    parser.add_argument("--pdk-root", type=Path,
                        default=Path(os.environ.get("PDK_ROOT") or "/opt/pdk"))
    parser.add_argument("--kit", help=f"kit folder under the PDK root (default {DEFAULT_KIT})")
    args = parser.parse_args(argv)

    try:
        if args.write:
            write_table(args.write, args.pdk_root, args.kit or DEFAULT_KIT)
            return 0
        return 1 if check_table(args.check, args.pdk_root, args.kit) else 0
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Pass-gate wiring."""

import gdstk

OPTIONS = ("metal2", "tie", "join")
SIDES = ("n", "p")
ENDS = ("first", "last")


class ChannelError(Exception):
    pass


def split(name, options):
    """The compiler's own options, with this module's gathered under extra."""
    options = dict(options)
    extra = {key: options.pop(key) for key in OPTIONS if key in options}
    if extra.get("metal2") not in (None, *SIDES):
        raise ChannelError(f"{name}: metal2 takes 'n' or 'p', not {extra['metal2']!r}")
    tie = extra.get("tie")
    if tie is not None and tie not in ENDS and not isinstance(tie, int):
        raise ChannelError(f"{name}: tie takes 'first', 'last' or an index, not {tie!r}")
    if extra.get("join") not in (None, *ENDS):
        raise ChannelError(f"{name}: join takes 'first' or 'last', not {extra['join']!r}")
    return dict(options, extra=extra)


# nodes

def metal2(option, item):
    """True where a node reaches its track by a Metal2 strap."""
    return option.link == "m2" or (item.get("side") is not None and item["side"] == option.extra.get("metal2"))


def outer_side(option, side):
    return (side == "n" and option.below) or (side == "p" and option.above)


def tie_item(cell, net, option, side):
    """The node of an outer track that also reaches the net's channel track."""
    tie = option.extra.get("tie")
    if tie is None:
        return None
    items = [item for position in range(len(cell.nodes)) for item in cell.node_items(position, side)
             if item["net"] == net and item.get("contact")]
    if not items:
        raise ChannelError(f"{net}: no {side}mos node to tie its outer track to the channel")
    if tie == "first":
        return items[0]
    if tie == "last":
        return items[-1]
    if not 0 <= tie < len(items):
        raise ChannelError(f"{net}: tie {tie} is past its {len(items)} {side}mos nodes")
    return items[tie]


def outer_only(cell, net, option, side, item):
    """True where a node joins only its outer track and stays off the channel."""
    if not outer_side(option, side):
        return False
    if option.extra.get("tie") is not None and option.track not in (1, 2, 3, 4):
        raise ChannelError(f"{net}: a tie needs a channel track")
    return item is not tie_item(cell, net, option, side)


def pinned(option, item):
    """True for the node that carries an upright pin of pin='node'."""
    return option.pin == "node" and item.get("contact") and not metal2(option, item) and crosses(option, item["side"])


def crosses(option, side):
    """True where a node's own wire to its track lies in the column of the pin landings."""
    if option.track not in (1, 2, 3, 4):
        return False
    return option.track >= 3 if side == "n" else option.track <= 2


def aligned(cell, item):
    """Nodes that this module puts on the Metal2 tracks."""
    net = item["net"]
    option = cell.option(net)
    if not item.get("contact") or option.link is not None or outer_only(cell, net, option, item["side"], item):
        return False
    return item["side"] == option.extra.get("metal2") or pinned(option, item)


def stub_half(cell, item, base):
    """Half pitch of a node wired in Metal1 across the channel."""
    v, r = cell.row.values, cell.row.r
    option = cell.option(item["net"])
    if item["linked"] or pinned(option, item):
        return max(base, v["via_pad_short"] + r["M1.b"] + v["pad_half"])
    if outer_only(cell, item["net"], option, item["side"], item):
        return base

    # keep M1.b to a gate contact of another net on a track that the wire passes
    passed = range(1, option.track + 1) if item["side"] == "n" else range(option.track, 5)
    # a column beyond a diffusion end is far, unless it has no device on this side
    position, side = item["position"], item["side"]
    beside = []
    if position > 0 and (item["kind"] != "left_end" or side not in cell.columns[position - 1]):
        beside.append(position - 1)
    if position < len(cell.columns) and (item["kind"] != "right_end" or side not in cell.columns[position]):
        beside.append(position)
    for index in beside:
        for net in {finger.device.gate for side, finger in cell.columns[index].items() if side in SIDES}:
            gate = cell.option(net)
            if net != item["net"] and gate.track in passed and not skips_contact(cell, index, net):
                return max(base, v["wire_half"] + r["M1.b"] + v["pad_half"])
    return base


def empty_side(cell, index, side):
    """Least x of a column with no device on one side: its gate keeps a node pitch from the node that ends there."""
    if side in cell.columns[index]:
        return 0
    ends = [item for item in cell.node_items(index, side) if item["kind"] == "right_end"]
    return max((item["x"] + cell.node_half(item) for item in ends), default=0)


# gates

def gate_reach(low, high, pad_y, pad_half):
    """Stretch a lone side's poly across the channel to its contact."""
    if pad_y is None:
        return low, high
    return min(low, pad_y - pad_half), max(high, pad_y + pad_half)


def gate_net(column):
    nets = {finger.device.gate for side, finger in column.items() if side in SIDES}
    return nets.pop() if len(nets) == 1 else None


def joined_run(cell, index, net):
    """First and last column of the run of neighbouring columns that the net gates alone."""
    first = last = index
    while first > 0 and gate_net(cell.columns[first - 1]) == net:
        first -= 1
    while last + 1 < len(cell.columns) and gate_net(cell.columns[last + 1]) == net:
        last += 1
    return first, last


def skips_contact(cell, index, net):
    """True for a joined gate that takes its contact from a neighbour."""
    option = cell.option(net)
    keep = option.extra.get("join")
    if keep is None or gate_net(cell.columns[index]) != net:
        return False
    first, last = joined_run(cell, index, net)
    if first == last:
        raise ChannelError(f"{net}: column {index} has no neighbour gated by {net} alone to join")
    return index != (first if keep == "first" else last)


def gate_contacts(cell, index, column, pads):
    """Drop the contact of a joined gate, and join the gate to the next column's gate of the same net."""
    pads = {net: y for net, y in pads.items() if not skips_contact(cell, index, net)}
    net = gate_net(column)
    if net is None or cell.option(net).extra.get("join") is None:
        return pads
    if index + 1 >= len(cell.columns) or gate_net(cell.columns[index + 1]) != net:
        return pads
    v, r = cell.row.values, cell.row.r
    half = cell.half_length

    # run beside the diffusion nearer the contact's track, where poly stays Gat.d off the diffusion
    if cell.option(net).track in (3, 4):
        y0 = v["p_bottom"] - r["Gat.d"] - cell.length
    else:
        y0 = v["n_top"] + r["Gat.d"]
    cell.rect("GatPoly", cell.xs[index] - half, y0, cell.xs[index + 1] + half, y0 + cell.length, net)
    return pads


# pins

def notch_free(cell, net, box):
    """True unless the pin box leaves a notch under M1.b in Metal1 of its own net."""
    space = cell.row.r["M1.b"]
    window = (box[0] - 4 * space, box[1] - 4 * space, box[2] + 4 * space, box[3] + 4 * space)
    near = [shape for kind, owner, shape in cell.owned if kind == "Metal1" and owner == net
            and shape[0] < window[2] and window[0] < shape[2] and shape[1] < window[3] and window[1] < shape[3]]
    return notch_area(near + [box], space) <= notch_area(near, space)


def notch_area(boxes, space):
    """Area that closing adds, which is the area of the notches and gaps under the space rule."""
    if not boxes:
        return 0
    shapes = [gdstk.rectangle(box[:2], box[2:]) for box in boxes]
    merged = gdstk.boolean(shapes, [], "or")
    # close by 1 nm less than half the rule: on the 5 nm grid a gap of exactly M1.b stays open
    half = (space - 2) / 2
    closed = gdstk.offset(gdstk.offset(merged, half, join="miter"), -half, join="miter")
    return sum(shape.area() for shape in closed) - sum(shape.area() for shape in merged)


def node_pin(cell, net, option):
    """Upright pin on the one node whose own wire passes the landings of tracks 2 and 3."""
    v = cell.row.values
    found = [item for position in range(len(cell.nodes)) for side in SIDES for item in cell.node_items(position, side)
             if item["net"] == net and pinned(option, item) and not outer_only(cell, net, option, side, item)]
    if len(found) != 1:
        raise ChannelError(f"{net}: pin='node' needs exactly one node wired in Metal1 across tracks 2 and 3, "
                           f"found {len(found)}")
    x = found[0]["x"]
    if x % v["landing_x"]:
        raise ChannelError(f"{net}: the pin node at x = {x} nm is off the Metal2 tracks")
    floor = v["via_pad_short"]
    return (x - floor, v["tracks"][2] - floor, x + floor, v["tracks"][3] + floor), 0

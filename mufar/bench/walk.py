"""Input walks of the benches"""

import dataclasses
import itertools


@dataclasses.dataclass(frozen=True)
class Kind:
    """What a bench drives and expects of one cell kind."""

    name: str
    inputs: tuple
    outputs: tuple
    expect: object
    states: tuple
    walk: tuple
    carry: tuple = ()
    sum_output: str = ""


def eulerian(states):
    """A closed walk that takes every ordered pair of distinct states once, from the first state."""
    left = {state: [other for other in states if other != state] for state in states}
    stack, walk = [states[0]], []

    # Hierholzer's walk, neighbours taken in order
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop(0))
        else:
            walk.append(stack.pop())
    return tuple(reversed(walk))


def adder_expect(state):
    a, b, ci = state
    total = a + b + ci
    return {"S": total % 2, "CO": total // 2}


def adder(name):
    states = tuple(itertools.product((0, 1), repeat=3))
    return Kind(name, ("A", "B", "CI"), ("S", "CO"), adder_expect, states, eulerian(states),
                carry=("CI", "CO"), sum_output="S")


def rmux4_expect(state):
    data, selects = state[:4], state[4:]
    if sum(selects) == 0:
        return {"Z": None}
    return {"Z": data[selects.index(1)]}


def rmux4_walk():
    """Every one-hot select with both data levels against both levels of the others, and the all-off state."""

    def state(data, selected):
        return tuple(data) + tuple(int(k == selected) for k in range(4))

    def data(k, own, rest):
        return [own if i == k else rest for i in range(4)]

    # Z high, then held while every select is off
    walk = [state((1, 0, 0, 0), 0), state((1, 0, 0, 0), None), state(data(0, 0, 1), None)]
    for k in range(4):
        walk += [
            state(data(k, 0, 1), k),
            state(data(k, 1, 1), k),
            state(data(k, 1, 0), k),
            state(data(k, 0, 0), k),
            state(data(k, 0, 1), k),
            state(data(k, 0, 1), None),
            state(data(k, 1, 1), None),
            state(data(k, 1, 1), k),
            state(data(k, 1, 1), None),
        ]

        # next data input low while Z holds high
        if k < 3:
            walk.append(state(data(k + 1, 0, 1), None))
    return tuple(walk)


def rmux4(name):
    walk = rmux4_walk()
    states = tuple(dict.fromkeys(walk))
    return Kind(name, ("D0", "D1", "D2", "D3", "S0", "S1", "S2", "S3"), ("Z",), rmux4_expect, states, walk)


def changed(kind, before, after):
    """Inputs that differ between two states."""
    return [pin for pin, old, new in zip(kind.inputs, before, after) if old != new]

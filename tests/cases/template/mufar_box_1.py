"""mufar_box_1 layout stand-in."""

from types import SimpleNamespace

from mufar.layout.compiler import Net


def describe():
    # state a wider pin for A and leave Y at the default
    wide = Net("A")
    wide.pin_width = 0.40
    return SimpleNamespace(name="mufar_box_1", nets={"A": wide, "Y": Net("Y")})

"""Block diagram of Essaline for the datasheet, written to doc/block_diagram.png."""

import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import FancyBboxPatch

ANALOG = "#dde8f4"
DRAWN = "#f4e3c6"
LOGIC = "#dff0d8"

# name: (x, y, width, height, label, colour)
BLOCKS = {
    "refbuf": (1.2, 6.0, 1.4, 0.8, "refbuf", ANALOG),
    "pfd": (3.3, 6.0, 1.8, 0.8, "pfd\nrefbuf copy on fb", ANALOG),
    "cp": (5.8, 6.0, 1.2, 0.8, "cp", ANALOG),
    "lpf": (7.4, 4.3, 1.2, 0.8, "lpf\nR1, C1, C2", ANALOG),
    "startup": (8.9, 4.3, 1.2, 0.8, "startup", ANALOG),
    "vco": (9.2, 5.7, 2.2, 1.4, "vco (drawn)\nvi + ring", DRAWN),
    "phbuf": (12.4, 6.0, 1.6, 0.8, "phbuf ×8", ANALOG),
    "div": (12.4, 3.6, 1.6, 0.8, "div\nN = 4 to 8", ANALOG),
    "sampler": (3.0, 1.3, 1.4, 0.8, "sampler", ANALOG),
    "ctrl": (6.2, 0.9, 5.6, 1.2, "ctrl (SystemVerilog, on refi)\nsequencer, band search, lock, monitor, registers", LOGIC),
}


def edge(name, side, share=0.5):
    x, y, width, height = BLOCKS[name][:4]
    if side == "left":
        return (x, y + share * height)
    if side == "right":
        return (x + width, y + share * height)
    if side == "top":
        return (x + share * width, y + height)
    return (x + share * width, y)


def wire(axes, points, label=None, at=0, offset=(0.0, 0.12), arrow=True):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="black", linewidth=1.0)
    if arrow:
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="-|>", color="black", linewidth=1.0))
    if label:
        (x0, y0), (x1, y1) = points[at], points[at + 1]
        axes.text((x0 + x1) / 2 + offset[0], (y0 + y1) / 2 + offset[1], label,
                  ha="center", va="bottom", fontsize=8)


def dot(axes, point):
    axes.plot(*point, "ko", markersize=3)


def draw(path):
    figure = Figure(figsize=(11, 5.6), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_xlim(-0.2, 15.6)
    axes.set_ylim(0.3, 8.2)
    axes.axis("off")

    for x, y, width, height, label, colour in BLOCKS.values():
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.04",
                                      facecolor=colour, edgecolor="black", linewidth=1.0))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8.5)

    # reference path
    wire(axes, [(0.2, 6.4), edge("refbuf", "left")], "ref")
    wire(axes, [edge("refbuf", "right"), edge("pfd", "left")], "refi")
    wire(axes, [edge("pfd", "right"), edge("cp", "left")], "up, dn")

    # control voltage, filter and start-up
    node = (8.0, 6.4)
    wire(axes, [edge("cp", "right"), node, edge("vco", "left")], "vctrl", at=1)
    wire(axes, [node, edge("lpf", "top")], arrow=False)
    wire(axes, [(8.0, 5.35), (9.5, 5.35), edge("startup", "top")], arrow=False)
    dot(axes, node)
    dot(axes, (8.0, 5.35))

    # pump current from the vco
    wire(axes, [edge("vco", "bottom", 0.75), (10.85, 5.55), (6.7, 5.55), edge("cp", "bottom", 0.75)],
         "ipump", at=1, offset=(0.1, 0.03))

    # phases and divider
    wire(axes, [edge("vco", "right"), edge("phbuf", "left")], "p[7:0]")
    wire(axes, [edge("phbuf", "right"), (15.3, 6.4)], "ph[7:0]")
    wire(axes, [edge("phbuf", "bottom"), edge("div", "top")], "aux0", offset=(0.35, -0.05))
    wire(axes, [edge("div", "left"), (4.6, 4.0), (4.6, 6.0)], "fb", at=0, offset=(-1.5, 0.05))
    wire(axes, [(5.4, 4.0), (5.4, 2.6), (6.6, 2.6), (6.6, 2.1)], "fb", at=1)
    dot(axes, (5.4, 4.0))

    # monitor sampler
    wire(axes, [(3.7, 6.0), edge("sampler", "top")], "fbi", offset=(-0.25, 0.0))
    wire(axes, [(1.9, 6.0), (1.9, 1.7), edge("sampler", "left")], "refi", at=0, offset=(-0.3, 0.0))
    wire(axes, [(1.9, 1.7), (1.9, 1.1), (6.2, 1.1)])
    dot(axes, (1.9, 1.7))
    wire(axes, [edge("sampler", "right"), (6.2, 1.7)], "q")

    # logic outputs
    wire(axes, [(11.2, 2.1), (11.2, 5.7)], "band[2:0]", offset=(0.45, -0.6))
    wire(axes, [(11.6, 2.1), (11.6, 3.0), (13.2, 3.0), edge("div", "bottom")], "n[3:0]", at=1)
    wire(axes, [(9.5, 2.1), edge("startup", "bottom")], "preset", offset=(0.35, -0.4))
    wire(axes, [(6.9, 2.1), (6.9, 3.0), (6.1, 3.0), (6.1, 6.0)], "en", at=2, offset=(-0.2, -0.1))

    # host side
    wire(axes, [(15.3, 1.75), (11.8, 1.75)], "rst_n, reg_addr, reg_wdata, reg_write", offset=(0.0, 0.05))
    wire(axes, [(11.8, 1.2), (15.3, 1.2)], "lock, reg_rdata", offset=(0.0, -0.3))

    figure.savefig(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("block_diagram.png"))

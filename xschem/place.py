#!/usr/bin/env python3
# ============================================================================
# place.py - types out the gate and leaf schematics with symbols
# ============================================================================
# The schematics and symbols were typed out once by this script and are the
# sources now. Running it again overwrites every edit made in xschem, so edit
# the drawings instead. Transistors keep the kit symbols' own junction
# expressions, so only name, W, L and nf are written.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VERSION = "v {xschem version=3.4.5 file_version=1.2\n* made by xschem/place.py\n}"
MADE = "made by xschem/place.py"


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, name, title, ports):
        self.name = name
        self.title = title
        self.ports = ports
        self.places = {}
        self.lines = []
        self.count = 0

    def put(self, symbol, x, y, attributes, flip=0, rotation=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, point, net, right=False):
        self.count += 1
        self.put("lab_pin.sym", point[0], point[1], f"name=l{self.count} sig_type=std_logic lab={net}", int(right))

    def rail(self, point, net):
        # lab_pin rather than vdd.sym or gnd.sym, which would make the rail global
        self.count += 1
        self.put("lab_pin.sym", point[0], point[1], f"name=l{self.count} sig_type=std_logic lab={net}", 0, 3)

    def stub(self, point, net, direction):
        """Short wire away from a pin, ended by a label or a rail."""
        x, y = point
        dx, dy = {"left": (-20, 0), "right": (20, 0), "up": (0, -20), "down": (0, 20)}[direction]
        end = (x + dx, y + dy)
        self.wire(net, point, end)
        if net in ("VDD", "VDDP", "VSS", "VPWR", "VGND") and direction in ("up", "down"):
            self.rail(end, net)
        else:
            self.label(end, net, right=direction == "right")

    def text(self, point, words, size=0.2):
        self.lines.append(f"T {{{words}}} {point[0]} {point[1]} 0 0 {size} {size} {{}}")

    def pin(self, port, point):
        self.places[port] = point

    def write(self, width=1600):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
        header = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                  f"T {{{self.name} - {self.title} ({MADE})}} -400 -560 0 0 0.4 0.4 {{}}"]
        left = right = 0
        for index, (port, direction) in enumerate(self.ports):
            if port in self.places:
                x, y = self.places[port]
            elif direction == "out":
                x, y, right = width, -460 + 20 * right, right + 1
            else:
                x, y, left = -400, -460 + 20 * left, left + 1
            header.append(f"C {{{symbol[direction]}}} {x} {y} 0 0 {{name=p{index} lab={port}}}")
        (HERE / f"{self.name}.sch").write_text("\n".join(header + self.lines) + "\n")


# ----------------------------------------------------------------------------
# Kit transistors
# ----------------------------------------------------------------------------
# Pin offsets of the kit's four-terminal symbols, unflipped.

NMOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8", "ph": "pfet_01v8_hvt"}


def number(value):
    return value if isinstance(value, str) else f"{value:g}"


def mos(sheet, kind, name, x, y, width, length=0.15, fingers=1, flip=False, reason=None, **nets):
    """Place a transistor. Terminals given as nets get a stub and a label."""
    model = MODELS[kind]
    offsets = NMOS if kind == "n" else PMOS
    pins = {terminal: (x - dx if flip else x + dx, y + dy) for terminal, (dx, dy) in offsets.items()}
    sheet.put(f"sky130_fd_pr/{model}.sym", x, y,
              f"name={name} L={number(length)} W={number(width)} nf={fingers} mult=1 model={model} spiceprefix=X", int(flip))
    outward = "left" if flip else "right"
    inward = "right" if flip else "left"
    for terminal, net in nets.items():
        if terminal == "G":
            direction = inward
        elif terminal == "B":
            direction = outward
        else:
            direction = "up" if pins[terminal][1] < y else "down"
        sheet.stub(pins[terminal], net, direction)
    if reason:
        sheet.text((pins["B"][0] + (-200 if flip else 40), y + 20), reason)
    return pins


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
# Inputs on the left 20 apart, Y on the right, rails on top and bottom.

GATES = {
    "inv":   {"inputs": ["A"], "params": "wn=0.42 wp=0.84 l=0.15 nf=1"},
    "nand2": {"inputs": ["A", "B"], "params": "wn=0.42 wp=0.42"},
    "nand3": {"inputs": ["A", "B", "C"], "params": "wn=0.42 wp=0.42"},
    "nor2":  {"inputs": ["A", "B"], "params": "wn=0.42 wp=0.84"},
}
GATE_RAILS = {"VPWR": (0, -40), "VPB": (20, -40), "VGND": (0, 40)}


def gate_pins(kind):
    inputs = GATES[kind]["inputs"]
    pins = {pin: (-40, 20 * index - 10 * (len(inputs) - 1)) for index, pin in enumerate(inputs)}
    pins["Y"] = (40, 0)
    pins.update(GATE_RAILS)
    return pins


def gate_symbol(kind):
    inputs = GATES[kind]["inputs"]
    params = GATES[kind]["params"]
    half = 10 * len(inputs) + 10
    names = " ".join(f"{key}=@{key}" for key in (word.split("=")[0] for word in params.split()))
    lines = [VERSION, "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname {names}"\ntemplate="name=x1 {params}"\n}}',
             "V {}", "S {}", "E {}"]
    if kind == "inv":
        lines += ["L 4 -20 -20 -20 20 {}", "L 4 -20 -20 15 0 {}", "L 4 -20 20 15 0 {}", "A 4 20 0 5 180 360 {}"]
    elif kind.startswith("nand"):
        lines += [f"L 4 -20 -{half} -20 {half} {{}}", f"L 4 -20 -{half} 0 -{half} {{}}", f"L 4 -20 {half} 0 {half} {{}}",
                  f"A 4 0 0 {half} 270 180 {{}}", f"A 4 {half + 5} 0 5 180 360 {{}}"]
    else:
        lines += [f"A 4 -45 0 {half + 10} 315 90 {{}}", f"L 4 -25 -{half} 0 -{half} {{}}", f"L 4 -25 {half} 0 {half} {{}}",
                  f"A 4 0 {half} {2 * half} 30 60 {{}}", f"A 4 0 -{half} {2 * half} 270 60 {{}}", "A 4 25 0 5 180 360 {}"]
    lines += ["L 4 30 0 40 0 {}", "L 4 0 -40 0 -20 {}", "L 4 20 -40 20 -20 {}", "L 4 0 20 0 40 {}"]
    for pin, (x, y) in gate_pins(kind).items():
        if x < 0:
            lines.append(f"L 4 {x} {y} -20 {y} {{}}")
        direction = "in" if pin in inputs else "out" if pin == "Y" else "inout"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
    lines += ["T {@name} 25 -35 0 0 0.2 0.2 {}", f"T {{@wn / @wp}} 10 {half + 5} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


def gate_schematic(kind):
    """Transistor schematic of one gate, first input nearest the output."""
    inputs = GATES[kind]["inputs"]
    ports = [(pin, "in") for pin in inputs] + [("Y", "out"), ("VPWR", "inout"), ("VPB", "inout"), ("VGND", "inout")]
    sheet = Sheet(kind, f"static CMOS {kind}", ports)
    inverter = kind == "inv"
    sizes = {"length": "l", "fingers": "nf"} if inverter else {}
    count = len(inputs)
    right = 300 + 160 * count + 100

    if kind == "nor2":
        # series pull-up, input A next to the output
        upper = mos(sheet, "p", "MPB", 280, -160, "wp", S="VPWR", B="VPB")
        lower = mos(sheet, "p", "MPA", 280, -60, "wp", B="VPB")
        sheet.wire("p0", upper["D"], lower["S"])
        sheet.label(upper["D"], "p0", right=True)
        left_n = mos(sheet, "n", "MNA", 280, 60, "wn", S="VGND", B="VGND")
        right_n = mos(sheet, "n", "MNB", 440, 60, "wn", S="VGND", B="VGND", G="B")
        sheet.wire("A", (100, -60), lower["G"], left_n["G"])
        sheet.wire("B", (100, -160), upper["G"])
        sheet.pin("A", (100, -60))
        sheet.pin("B", (100, -160))
        sheet.wire("Y", lower["D"], (300, 0), left_n["D"])
        sheet.wire("Y", (300, 0), (460, 0), (right, 0))
        sheet.wire("Y", right_n["D"], (460, 0))
    else:
        # pull-down stack, input A next to the output
        stack = []
        for index, pin in enumerate(inputs):
            nets = {"B": "VGND"}
            if index == count - 1:
                nets["S"] = "VGND"
            pins = mos(sheet, "n", f"MN{pin}" if count > 1 else "MN", 280, 60 + 100 * index, "wn", **sizes, **nets)
            sheet.wire(pin, (100, 60 + 100 * index), pins["G"])
            sheet.pin(pin, (100, 60 + 100 * index))
            if stack:
                sheet.wire(f"n{index - 1}", stack[-1]["S"], pins["D"])
                sheet.label(stack[-1]["S"], f"n{index - 1}", right=True)
            stack.append(pins)
        drains = [300]
        for index, pin in enumerate(inputs):
            x = 280 + 160 * index
            nets = {"S": "VPWR", "B": "VPB"}
            if index:
                nets["G"] = pin
            pins = mos(sheet, "p", f"MP{pin}" if count > 1 else "MP", x, -60, "wp", **sizes, **nets)
            if index:
                drains.append(x + 20)
                sheet.wire("Y", pins["D"], (x + 20, 0))
            else:
                sheet.wire("A", pins["G"], stack[0]["G"])
                sheet.wire("Y", pins["D"], (300, 0), stack[0]["D"])
        for left, right_x in zip(drains, drains[1:]):
            sheet.wire("Y", (left, 0), (right_x, 0))
        sheet.wire("Y", (drains[-1], 0), (right, 0))
    sheet.pin("Y", (right, 0))
    sheet.pin("VPWR", (-200, -300))
    sheet.pin("VPB", (-200, -280))
    sheet.pin("VGND", (-200, 300))
    sheet.write()
    (HERE / f"{kind}.sym").write_text(gate_symbol(kind))


def gate(sheet, kind, name, x, y, inputs, output, wn, wp, reason=None, supply="VDDP", well="VDD",
         length=0.15, fingers=1, labels=None, flip=False):
    """Place a gate instance with its rails. Inputs named in labels get a stub."""
    params = f"wn={wn:g} wp={wp:g}" + (f" l={length:g} nf={fingers}" if kind == "inv" else "")
    sheet.put(f"{kind}.sym", x, y, f"name=X{name} {params}", int(flip))
    sign = -1 if flip else 1
    pins = {pin: (x + sign * dx, y + dy) for pin, (dx, dy) in gate_pins(kind).items()}
    sheet.stub(pins["VPWR"], supply, "up")
    sheet.wire(well, pins["VPB"], (pins["VPB"][0], pins["VPB"][1] - 20))
    sheet.label((pins["VPB"][0], pins["VPB"][1] - 20), well, right=not flip)
    sheet.stub(pins["VGND"], "VSS", "down")
    for pin, net in zip(GATES[kind]["inputs"], inputs):
        if labels is None or net in labels:
            sheet.stub(pins[pin], net, "right" if flip else "left")
    if reason:
        sheet.text((x - 40, y + 70), reason, 0.15)
    pins["nets"] = dict(zip(GATES[kind]["inputs"], inputs))
    pins["output"] = output
    return pins


def row(sheet, x, y, stages, supply="VDDP", well="VDD", pitch=200, source=None):
    """Gates left to right, each fed by the previous one through a straight wire.

    A stage is (kind, name, inputs, output, wn, wp, reason) with optional
    keyword settings in a trailing dict. Outputs always carry their net name.
    A source (net, point) is wired to the first gate.
    """
    placed = []
    previous = {"output": source[0], "Y": source[1]} if source else None
    for index, stage in enumerate(stages):
        kind, name, inputs, output, wn, wp, reason, *extra = stage
        options = extra[0] if extra else {}
        through = None
        if previous and previous["output"] in inputs:
            through = GATES[kind]["inputs"][inputs.index(previous["output"])]
        offset = gate_pins(kind)[through][1] if through else 0
        gate_y = (previous["Y"][1] - offset) if previous else y
        gate_x = x + pitch * index
        labels = [net for pin, net in zip(GATES[kind]["inputs"], inputs) if pin != through]
        pins = gate(sheet, kind, name, gate_x, gate_y, inputs, output, wn, wp, reason, supply, well,
                    labels=labels, **options)
        if through:
            sheet.wire(previous["output"], previous["Y"], pins[through])
        sheet.label(pins["Y"], output, right=True)
        placed.append(pins)
        previous = pins
    return placed


def chain(name, source, output, stages, wn, wp, length, reason):
    """Inverter chain with nets named NAME0, NAME1 and so on."""
    result, node = [], source
    for stage in range(stages):
        out = output if stage == stages - 1 else f"{name}{stage}"
        result.append(("inv", f"{name}{stage}", [node], out, wn, wp, reason if stage == 0 else None,
                       {"length": length}))
        node = out
    return result


# ----------------------------------------------------------------------------
# Leaf symbols
# ----------------------------------------------------------------------------

SUPPLIES = ("VDDP", "VDD", "VSS")


def leaf_symbol(name, ports):
    left = [port for port, direction in ports if direction == "in" or (direction == "inout" and port not in SUPPLIES
                                                                       and not port.startswith(("Q", "WL", "SN")))]
    right = [port for port, direction in ports if port not in left and port not in SUPPLIES]
    top = [port for port, _ in ports if port in ("VDDP", "VDD")]
    bottom = [port for port, _ in ports if port == "VSS"]
    height = 20 * max(len(left), len(right), 2) + 20
    width = 160
    lines = [VERSION, "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
             "V {}", "S {}", "E {}",
             f"B 4 -{width // 2} -{height // 2} {width // 2} {height // 2} {{}}",
             f"T {{{name}}} -{width // 2} -{height // 2 + 25} 0 0 0.25 0.25 {{}}", "T {@name} -20 -10 0 0 0.2 0.2 {}"]
    place = {}
    for index, port in enumerate(left):
        place[port] = (-width // 2 - 20, -height // 2 + 20 + 20 * index, "left")
    for index, port in enumerate(right):
        place[port] = (width // 2 + 20, -height // 2 + 20 + 20 * index, "right")
    for index, port in enumerate(top):
        place[port] = (-40 + 40 * index, -height // 2 - 20, "top")
    for index, port in enumerate(bottom):
        place[port] = (0, height // 2 + 20, "bottom")
    for port, direction in ports:
        x, y, side = place[port]
        if side in ("left", "right"):
            edge = -width // 2 if side == "left" else width // 2
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
            text_x = edge + 5 if side == "left" else edge - 5
            lines.append(f"T {{{port}}} {text_x} {y - 6} 0 {0 if side == 'left' else 1} 0.15 0.15 {{}}")
        else:
            edge = -height // 2 if side == "top" else height // 2
            lines.append(f"L 4 {x} {y} {x} {edge} {{}}")
            lines.append(f"T {{{port}}} {x + 3} {edge + (5 if side == 'top' else -20)} 0 0 0.15 0.15 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    (HERE / f"{name}.sym").write_text("\n".join(lines) + "\n")


LEAVES = {}


def leaf(name, title, ports):
    def register(function):
        LEAVES[name] = (title, ports, function)
        return function
    return register


def transmission_gate(sheet, x, y, names, source, drain, gates, widths, reason):
    """Vertical pass pair, source node at x - 80 and drain node at x."""
    upper = mos(sheet, "p", names[1], x - 20, y - 80, widths[1], G=gates[1], B="VDD")
    lower = mos(sheet, "n", names[0], x - 20, y + 80, widths[0], G=gates[0], B="VSS")
    sheet.wire(drain, upper["D"], (x, y), lower["D"])
    sheet.wire(source, upper["S"], (x - 80, y - 110), (x - 80, y))
    sheet.wire(source, lower["S"], (x - 80, y + 110), (x - 80, y))
    sheet.text((x + 40, y - 20), reason, 0.15)


# ----------------------------------------------------------------------------
# Bitcell and column periphery
# ----------------------------------------------------------------------------

@leaf("bitcell", "6T cell", [("BL", "inout"), ("BLB", "inout"), ("WL", "in"), ("VDD", "inout"), ("VSS", "inout")])
def bitcell(sheet):
    left_up = mos(sheet, "p", "MU1", 280, -60, 0.42, S="VDD", B="VDD")
    left_down = mos(sheet, "n", "MD1", 280, 60, 0.84, S="VSS", B="VSS")
    right_up = mos(sheet, "p", "MU2", 520, -60, 0.42, flip=True, S="VDD", B="VDD")
    right_down = mos(sheet, "n", "MD2", 520, 60, 0.84, flip=True, S="VSS", B="VSS")
    left_access = mos(sheet, "n", "MA1", 120, -30, 0.42, B="VSS")
    right_access = mos(sheet, "n", "MA2", 680, -20, 0.42, flip=True, B="VSS", G="WL")

    # cross-coupled pair
    sheet.wire("q", left_up["D"], (300, 0), left_down["D"])
    sheet.wire("qb", right_up["D"], (500, 10), right_down["D"])
    sheet.wire("qb", left_up["G"], (260, 10), left_down["G"])
    sheet.wire("q", right_up["G"], (540, 0), right_down["G"])
    sheet.wire("q", left_access["S"], (300, 0), (540, 0))
    sheet.wire("qb", (260, 10), (500, 10), right_access["S"])
    sheet.label((300, 0), "q")
    sheet.label((500, 10), "qb", right=True)

    # bitlines and word line
    sheet.wire("BL", left_access["D"], (140, -100))
    sheet.pin("BL", (140, -100))
    sheet.wire("BLB", right_access["D"], (660, -100))
    sheet.pin("BLB", (660, -100))
    sheet.wire("WL", (40, -30), left_access["G"])
    sheet.pin("WL", (40, -30))

    sheet.text((40, 160), "MD1, MD2 0.84 um: cell ratio 2 for read SNM")
    sheet.text((40, 190), "MA1, MA2 0.42 um: minimum access, sets read current")
    sheet.text((40, 220), "MU1, MU2 0.42 um: minimum pull-up, weak against access for write")


@leaf("precharge", "bitline precharge and equalizer",
      [("BL", "inout"), ("BLB", "inout"), ("PCH_N", "in"), ("VDDP", "inout"), ("VDD", "inout")])
def precharge(sheet):
    left = mos(sheet, "p", "MP1", 180, -60, 0.5, S="VDDP", B="VDD",
               reason="restores a written bitline in 1.5 ns at ss_cold")
    right = mos(sheet, "p", "MP2", 580, -60, 0.5, S="VDDP", B="VDD", G="PCH_N")
    equalizer = mos(sheet, "p", "MEQ", 380, 60, 0.42, B="VDD", G="PCH_N", reason="equalize, smaller than precharge")
    sheet.wire("PCH_N", (0, -60), left["G"])
    sheet.pin("PCH_N", (0, -60))
    sheet.wire("BL", (0, 120), (200, 120), (400, 120))
    sheet.wire("BL", left["D"], (200, 120))
    sheet.wire("BL", equalizer["D"], (400, 120))
    sheet.pin("BL", (0, 120))
    sheet.wire("BLB", right["D"], (600, 20), (600, 120), (800, 120))
    sheet.wire("BLB", equalizer["S"], (400, 20), (600, 20))
    sheet.pin("BLB", (800, 120))


@leaf("write_driver", "bitline pull-down for writes",
      [("BL", "inout"), ("BLB", "inout"), ("WCLK", "in"), ("D", "in"), ("DB", "in"), ("VSS", "inout")])
def write_driver(sheet):
    reason = "stack of 2, for a flip well inside 1 ns at sf_cold"
    top_left = mos(sheet, "n", "MN1", 280, 0, 2.0, fingers=2, B="VSS", G="WCLK")
    bottom_left = mos(sheet, "n", "MN2", 280, 100, 2.0, fingers=2, B="VSS", G="DB", S="VSS")
    top_right = mos(sheet, "n", "MN3", 520, 0, 2.0, fingers=2, flip=True, B="VSS", G="WCLK")
    bottom_right = mos(sheet, "n", "MN4", 520, 100, 2.0, fingers=2, flip=True, B="VSS", G="D", S="VSS")
    sheet.wire("wl_n", top_left["S"], bottom_left["D"])
    sheet.wire("wr_n", top_right["S"], bottom_right["D"])
    sheet.label(top_left["S"], "wl_n", right=True)
    sheet.label(top_right["S"], "wr_n")
    sheet.wire("BL", top_left["D"], (300, -80))
    sheet.pin("BL", (300, -80))
    sheet.wire("BLB", top_right["D"], (500, -80))
    sheet.pin("BLB", (500, -80))
    sheet.text((200, 200), "MN1 to MN4 2 um in 2 fingers: " + reason)


@leaf("sense_amp", "latch-type sense amplifier with isolation",
      [("BL", "inout"), ("BLB", "inout"), ("ISO", "in"), ("SAE", "in"), ("SN", "inout"), ("SNB", "inout"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def sense_amp(sheet):
    left_up = mos(sheet, "p", "MP1", 280, -60, 0.6, length=0.35, S="VDDP", B="VDD")
    left_down = mos(sheet, "n", "MN1", 280, 60, 1.4, length=0.3, fingers=2, B="VSS")
    right_up = mos(sheet, "p", "MP2", 520, -60, 0.6, length=0.35, flip=True, S="VDDP", B="VDD")
    right_down = mos(sheet, "n", "MN2", 520, 60, 1.4, length=0.3, fingers=2, flip=True, B="VSS")
    left_pass = mos(sheet, "p", "MI1", 120, -30, 0.6, B="VDD", G="ISO")
    right_pass = mos(sheet, "p", "MI2", 680, -20, 0.6, flip=True, B="VDD", G="ISO")
    tail = mos(sheet, "n", "MT", 380, 180, 0.84, fingers=2, G="SAE", S="VSS", B="VSS")

    # cross-coupled pair
    sheet.wire("SN", left_up["D"], (300, 0), left_down["D"])
    sheet.wire("SNB", right_up["D"], (500, 10), right_down["D"])
    sheet.wire("SNB", left_up["G"], (260, 10), left_down["G"])
    sheet.wire("SN", right_up["G"], (540, 0), right_down["G"])
    sheet.wire("SN", left_pass["D"], (300, 0), (540, 0))
    sheet.wire("SNB", (260, 10), (500, 10), right_pass["D"])
    sheet.pin("SN", (300, 0))
    sheet.pin("SNB", (500, 10))

    # tail and bitlines
    sheet.wire("tail", left_down["S"], (300, 120), (400, 120), (500, 120), right_down["S"])
    sheet.wire("tail", (400, 120), tail["D"])
    sheet.label((400, 120), "tail", right=True)
    sheet.wire("BL", left_pass["S"], (140, -100))
    sheet.pin("BL", (140, -100))
    sheet.wire("BLB", right_pass["S"], (660, -100))
    sheet.pin("BLB", (660, -100))

    sheet.text((40, 260), "MI1, MI2 0.6 um: small pass gate, ISO closes after the sense node settles")
    sheet.text((40, 290), "MP1, MP2 0.6/0.35: restores the high side, light sense node")
    sheet.text((40, 320), "MN1, MN2 1.4/0.3 in 2 fingers: 0.42 um2 for offset sigma under 12 mV")
    sheet.text((40, 350), "MT 0.84 um in 2 fingers: two fingers under the pair, light SAE line")

    # pair dummies and their match on SNB, held off
    mos(sheet, "n", "MD1", 200, 180, 0.7, length=0.3, D="SN", G="VSS", B="VSS", S="VSS")
    mos(sheet, "n", "MD2", 600, 180, 0.7, length=0.3, flip=True, D="SN", G="VSS", B="VSS", S="VSS")
    mos(sheet, "n", "MD3", 760, 180, 0.7, length=0.3, D="SNB", G="VSS", B="VSS", S="VSS")
    mos(sheet, "n", "MD4", 880, 180, 0.7, length=0.3, D="SNB", G="VSS", B="VSS", S="VSS")
    sheet.text((40, 380), "MD1, MD2 0.7/0.3: pair dummies, held off, share the outer SN drains of MN1")
    sheet.text((40, 410), "MD3, MD4 0.7/0.3: SNB dummy strip, same drain and gate overlap as MD1, MD2 give SN")


@leaf("output_latch", "SAE-enabled latch and Q buffer",
      [("SN", "in"), ("SNB", "in"), ("SAE", "in"), ("QRST", "in"), ("Q", "out"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def output_latch(sheet):
    trips = "trips low, so the common dip is ignored"
    reset = gate(sheet, "inv", "R", 0, -160, ["SN"], "reset", 0.42, 0.42, trips, labels=[])
    sheet.wire("SN", (-120, -160), reset["A"])
    sheet.pin("SN", (-120, -160))
    set_ = gate(sheet, "inv", "S", 0, 160, ["SNB"], "set", 0.42, 0.42, trips, labels=[])
    sheet.wire("SNB", (-120, 160), set_["A"])
    sheet.pin("SNB", (-120, 160))
    sheet.label(set_["Y"], "set", right=True)

    # keeper pair
    forward = gate(sheet, "inv", "XB", 400, -80, ["x"], "xb", 0.42, 0.42, "minimum keeper pair", labels=[])
    backward = gate(sheet, "inv", "X", 400, 80, ["xb"], "x", 0.42, 0.42, labels=[], flip=True)
    sheet.wire("x", forward["A"], (340, -80), (340, 80), (340, 100), (340, 190))
    sheet.wire("x", backward["Y"], (340, 80))
    sheet.wire("xb", forward["Y"], (460, -80), (460, 80), (460, 190))
    sheet.wire("xb", backward["A"], (460, 80))
    sheet.label((340, -80), "x")
    sheet.label((460, -80), "xb", right=True)

    # set and reset pull-downs on a shared foot
    pull_reset = mos(sheet, "n", "MNRE", 320, 220, 0.84, B="VSS")
    pull_set = mos(sheet, "n", "MNSE", 480, 220, 0.84, flip=True, B="VSS", G="set")
    foot = mos(sheet, "n", "MNF", 380, 340, 0.42, G="SAE", S="VSS", B="VSS",
               reason="MNF: writes the latch only while SAE is high")
    sheet.text((560, 200), "MNSE, MNRE 0.84 um: overpower the latch pull-up")
    sheet.wire("reset", reset["Y"], (120, -160), (120, 220), pull_reset["G"])
    sheet.label(reset["Y"], "reset", right=True)
    sheet.wire("foot", pull_reset["S"], (340, 280), (400, 280), (460, 280), pull_set["S"])
    sheet.wire("foot", (400, 280), foot["D"])
    sheet.label((400, 280), "foot", right=True)

    clear = mos(sheet, "n", "MNQR", 240, 130, 0.42, flip=True, S="VSS", B="VSS", G="QRST")
    sheet.wire("x", clear["D"], (340, 100))
    sheet.text((120, 40), "MNQR: QRST clears the latch", 0.15)

    buffer = gate(sheet, "inv", "B", 560, -80, ["xb"], "Q", 0.42, 0.84,
                  "drives inv_2 and 20 fF within budget at ss_cold", labels=[])
    sheet.wire("xb", (460, -80), buffer["A"])
    sheet.wire("Q", buffer["Y"], (700, -80))
    sheet.pin("Q", (700, -80))


# ----------------------------------------------------------------------------
# Inputs and decode
# ----------------------------------------------------------------------------

@leaf("input_latch", "transparent input latch with reset",
      [("D", "in"), ("G", "in"), ("GB", "in"), ("RST", "in"), ("Q", "out"), ("QB", "out"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def input_latch(sheet):
    sheet.pin("D", (-100, 0))
    delay = row(sheet, 0, 0, [("inv", "IN", ["D"], "din1", 0.42, 0.84, "input stage, small pin load")] +
                chain("ID", "din1", "din", 4, 0.42, 0.42, 0.15, "delays D past the latch closing, negative hold"),
                source=("D", (-100, 0)))
    transmission_gate(sheet, 1200, 0, ("MNT", "MPT"), "din", "x", ("G", "GB"), (0.42, 0.84), "transmission gate")
    sheet.wire("din", delay[-1]["Y"], (1120, 0))

    # keeper, on only when closed
    pull_up = mos(sheet, "p", "MPF1", 1280, -200, 0.42, S="VDDP", B="VDD", G="y")
    open_up = mos(sheet, "p", "MPF2", 1280, -100, 0.42, B="VDD", G="G")
    open_down = mos(sheet, "n", "MNF2", 1280, 100, 0.42, B="VSS", G="GB")
    pull_down = mos(sheet, "n", "MNF1", 1280, 200, 0.42, S="VSS", B="VSS", G="y")
    sheet.wire("f1", pull_up["D"], open_up["S"])
    sheet.wire("f2", open_down["S"], pull_down["D"])
    sheet.label(pull_up["D"], "f1", right=True)
    sheet.label(open_down["S"], "f2", right=True)
    sheet.wire("x", open_up["D"], (1300, 0), open_down["D"])
    sheet.wire("x", (1200, 0), (1300, 0))
    sheet.label((1300, 0), "x", right=True)
    sheet.text((1340, 220), "MPF1, MPF2, MNF2, MNF1: keeper, on only when closed", 0.15)

    stages = [("nor2", "S", ["x", "RST"], "y", 0.42, 0.84, "storage NOR, RST forces Q low"),
              ("inv", "B", ["y"], "QB", 0.42, 0.84, "drives two decoder gates"),
              ("inv", "O", ["QB"], "Q", 0.42, 0.84, "drives two decoder gates")]
    storage = row(sheet, 1500, 0, stages, source=("x", (1300, 0)))
    sheet.pin("Q", (storage[-1]["Y"][0] + 100, storage[-1]["Y"][1]))
    sheet.wire("Q", storage[-1]["Y"], (storage[-1]["Y"][0] + 100, storage[-1]["Y"][1]))


def decoder(sheet, kind, inputs, wn, wp, reason):
    for index, nets in enumerate(inputs):
        output = f"Y{index}_N"
        pins = gate(sheet, kind, f"D{index}", 400, -300 + 200 * index, nets, output, wn, wp, reason)
        sheet.wire(output, pins["Y"], (600, pins["Y"][1]))
        sheet.pin(output, (600, pins["Y"][1]))


@leaf("predecoder", "gated 2-to-4 predecoder",
      [("A0", "in"), ("A0B", "in"), ("A1", "in"), ("A1B", "in"), ("G", "in"),
       ("Y0_N", "out"), ("Y1_N", "out"), ("Y2_N", "out"), ("Y3_N", "out"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def predecoder(sheet):
    decoder(sheet, "nand3", [["G", "A1B", "A0B"], ["G", "A1B", "A0"], ["G", "A1", "A0B"], ["G", "A1", "A0"]],
            8.0, 10.0, "gated by ACLK; sharp PA_N edges into four 20 um NOR pull-ups")


@leaf("predecoder_static", "static 2-to-4 predecoder",
      [("A0", "in"), ("A0B", "in"), ("A1", "in"), ("A1B", "in"),
       ("Y0_N", "out"), ("Y1_N", "out"), ("Y2_N", "out"), ("Y3_N", "out"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def predecoder_static(sheet):
    decoder(sheet, "nand2", [["A1B", "A0B"], ["A1B", "A0"], ["A1", "A0B"], ["A1", "A0"]],
            0.84, 0.84, "settles in the low phase")


@leaf("wordline_driver", "word-line NOR",
      [("PA_N", "in"), ("PB_N", "in"), ("WL", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def wordline_driver(sheet):
    pins = gate(sheet, "nor2", "W", 200, 0, ["PA_N", "PB_N"], "WL", 4.0, 20.0,
                "series 20 um pull-up: 10-90% rise under a third of the FAST window at sf_cold; "
                "4 um pull-down ends the pulse sharply", labels=[])
    sheet.wire("PA_N", (0, pins["A"][1]), pins["A"])
    sheet.pin("PA_N", (0, pins["A"][1]))
    sheet.wire("PB_N", (0, pins["B"][1]), pins["B"])
    sheet.pin("PB_N", (0, pins["B"][1]))
    sheet.wire("WL", pins["Y"], (400, 0))
    sheet.pin("WL", (400, 0))


# ----------------------------------------------------------------------------
# Timing and control
# ----------------------------------------------------------------------------

@leaf("sae_chain", "word-line window, ISO and SAE timing",
      [("RCLK", "in"), ("MODE", "in"), ("RD_N", "out"), ("ISO", "out"), ("SAE", "out"),
       ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def sae_chain(sheet):
    sheet.pin("RCLK", (-100, 0))
    row(sheet, 0, 0, chain("F", "RCLK", "fast", 2, 0.42, 0.42, 0.15,
                           "FAST window: the word line's 10-90% rise under a third of it at sf_cold") +
        [("nand2", "HF", ["fast", "MODE"], "hold_fast", 0.42, 0.42, "FAST release")], source=("RCLK", (-100, 0)))
    sheet.pin("MODE", (-100, 200))
    row(sheet, 0, 200, [("inv", "M", ["MODE"], "modeb", 0.42, 0.42, "mode select")], source=("MODE", (-100, 200)))
    row(sheet, 0, 400, [("nand2", "SI", ["fast", "modeb"], "safe_in", 0.42, 0.42, "SAFE extension idle in FAST reads")] +
        chain("S", "safe_in", "safe", 5, 0.42, 0.42, 0.15, "SAFE pulse more than twice FAST") +
        [("nand2", "HS", ["safe", "modeb"], "hold_safe", 0.42, 0.42, "SAFE release")])
    window = row(sheet, 1600, 200, [("nand3", "W", ["RCLK", "hold_fast", "hold_safe"], "RD_N", 6.0, 6.0,
                                     "square window edges into the 10/12 um ACLK gate")])
    sheet.wire("RD_N", window[-1]["Y"], (1800, 200))
    sheet.pin("RD_N", (1800, 200))
    release = row(sheet, 0, 600,
                  [("nand2", "R", ["hold_fast", "hold_safe"], "released", 0.42, 0.42, "word line released")] +
                  chain("D", "released", "settled_f", 2, 0.42, 0.42, 0.15, "word line falls, sense nodes settle") +
                  [("nand2", "IF", ["settled_f", "MODE"], "iso_fast_n", 0.42, 0.42, "FAST: ISO once the split is there"),
                   ("nand2", "IJ", ["iso_fast_n", "iso_safe_n"], "settled", 0.42, 0.42, "ISO from the selected tap"),
                   ("nor2", "I", ["settled", "SAE"], "isob", 0.42, 0.84, "ISO holds until SAE has fallen"),
                   ("inv", "IB", ["isob"], "ISO", 0.84, 1.68, "drives 32 pass gates of 0.6 um and wire")] +
                  chain("ID", "ISO", "iso_late", 2, 0.42, 0.42, 0.15, "SAE waits for ISO at the line end"))
    sheet.pin("ISO", (release[6]["Y"][0], release[6]["Y"][1] - 60))
    sheet.wire("ISO", release[6]["Y"], (release[6]["Y"][0], release[6]["Y"][1] - 60))
    row(sheet, 0, 1000, [("nand2", "IS", ["settled_f", "modeb"], "iso_safe_in", 0.42, 0.42,
                          "SAFE ISO extension, idle in FAST reads")] +
        chain("IS", "iso_safe_in", "iso_safe_n", 6, 0.42, 0.42, 0.15,
              "SAFE sense nodes settle nearer the isolation ceiling"))
    enable = row(sheet, 0, 800, [("nand2", "E", ["released", "iso_late"], "saeb", 0.84, 0.84, "SAE falls first with RCLK"),
                                 ("inv", "EB", ["saeb"], "SAE", 0.84, 1.68, "drives 16 tails and latch feet")])
    sheet.wire("SAE", enable[-1]["Y"], (400, 800))
    sheet.pin("SAE", (400, 800))


@leaf("control", "clock gate, access clocks, precharge and latch gates",
      [("CLK", "in"), ("EN", "in"), ("WE", "in"), ("WEB", "in"), ("RD_N", "in"),
       ("RCLK", "out"), ("WCLK", "out"), ("ACLK", "out"), ("PCH_N", "out"), ("G", "out"), ("GB", "out"),
       ("GD", "out"), ("GDB", "out"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def control(sheet):
    sheet.pin("CLK", (-100, 0))
    clock = row(sheet, 0, 0, [("inv", "C", ["CLK"], "clkn", 1.5, 3.0, "short path closes the latches"),
                              ("inv", "C2", ["clkn"], "clki", 0.84, 1.68, "gating clock"),
                              ("nand3", "R", ["clki", "EN", "WEB"], "rclk_n", 0.84, 0.84, "read clock gate"),
                              ("inv", "RB", ["rclk_n"], "RCLK", 0.84, 1.68, "drives the SAE chain")],
                source=("CLK", (-100, 0)))
    sheet.wire("RCLK", clock[-1]["Y"], (800, clock[-1]["Y"][1]))
    sheet.pin("RCLK", (800, clock[-1]["Y"][1]))
    write = row(sheet, 400, 200, [("nand3", "W", ["clki", "EN", "WE"], "wclk_n", 1.5, 1.0, "write clock gate"),
                                  ("inv", "WB", ["wclk_n"], "WCLK", 3.0, 6.0, "drives 16 write drivers",
                                   {"fingers": 2})])
    sheet.wire("WCLK", write[-1]["Y"], (800, write[-1]["Y"][1]))
    sheet.pin("WCLK", (800, write[-1]["Y"][1]))
    access = row(sheet, 400, 400, [("nand2", "A", ["RD_N", "wclk_n"], "ACLK", 10.0, 12.0,
                                    "sharp edges into the four 8/10 um gated predecoder gates")])
    sheet.wire("ACLK", access[-1]["Y"], (800, access[-1]["Y"][1]))
    sheet.pin("ACLK", (800, access[-1]["Y"][1]))

    # precharge and latch reopening
    stages = [("nand2", "P1", ["rclk_n", "wclk_n"], "busy", 0.84, 0.84, "precharge off in any access"),
              ("inv", "P2", ["busy"], "idle", 0.84, 1.68, "precharge buffer"),
              ("inv", "P3", ["idle"], "PCH_N", 1.5, 3.0, "drives 16 precharge cells ahead of the word line",
               {"fingers": 2})]
    stages += chain("H", "PCH_N", "busy_late", 4, 0.42, 0.42, 0.15, "outlasts the word line fall")
    stages += [("inv", "H4", ["busy_late"], "done", 0.42, 0.42, "latch reopen")]
    precharge_row = row(sheet, 0, 600, stages)
    sheet.wire("PCH_N", precharge_row[2]["Y"], (precharge_row[2]["Y"][0], 520))
    sheet.pin("PCH_N", (precharge_row[2]["Y"][0], 520))

    gates = row(sheet, 0, 900, [("nand2", "G", ["clkn", "done"], "GB", 3.0, 3.0,
                                 "closes 22 latches in writes, six in reads"),
                                ("inv", "GI", ["GB"], "G", 2.0, 4.0, "closes 22 latches in writes, six in reads")])
    sheet.wire("G", gates[-1]["Y"], (400, gates[-1]["Y"][1]))
    sheet.pin("G", (400, gates[-1]["Y"][1]))
    sheet.wire("GB", gates[0]["Y"], (gates[0]["Y"][0], 820))
    sheet.pin("GB", (gates[0]["Y"][0], 820))

    # data-latch gates, passed in writes and held open in reads
    transmission_gate(sheet, 1000, 900, ("MNGT", "MPGT"), "GB", "GDB", ("WE", "WEB"), (1.0, 2.0),
                      "GB passed to the data latches in writes")
    sheet.label((920, 900), "GB")
    hold_low = mos(sheet, "n", "MNGO", 1080, 1000, 0.42, G="WEB", S="VSS", B="VSS",
                   reason="data latches held open in reads")
    sheet.wire("GDB", (1000, 900), (1100, 900), (1200, 900))
    sheet.wire("GDB", hold_low["D"], (1100, 900))
    sheet.pin("GDB", (1200, 900))

    transmission_gate(sheet, 1000, 1300, ("MNDT", "MPDT"), "G", "GD", ("WE", "WEB"), (1.0, 2.0),
                      "G passed to the data latches in writes")
    sheet.label((920, 1300), "G")
    hold_high = mos(sheet, "p", "MPDO", 1080, 1200, 0.42, G="WE", S="VDDP", B="VDD",
                    reason="data latches held open in reads")
    sheet.wire("GD", (1000, 1300), (1100, 1300), (1200, 1300))
    sheet.wire("GD", hold_high["D"], (1100, 1300))
    sheet.pin("GD", (1200, 1300))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

DECAPS = 6
MAIN_STAGES = 2
WAKE_STAGES = 2


@leaf("header", "power headers and VDDP decoupling",
      [("HDR_N", "in"), ("HDRS_N", "in"), ("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])
def header(sheet):
    small = mos(sheet, "ph", "MHS", 180, -60, 48.0, fingers=8, S="VDD", B="VDD",
                reason="MHS: 6 mA saturated at ff_hot bounds the wake current")
    main = mos(sheet, "ph", "MH", 580, -60, 400.0, fingers=40, S="VDD", B="VDD",
               reason="MH: 13 ohm at ss_cold carries the read mean, hvt for leakage")
    sheet.wire("HDRS_N", (0, -60), small["G"])
    sheet.pin("HDRS_N", (0, -60))
    sheet.wire("HDR_N", (400, -60), main["G"])
    sheet.pin("HDR_N", (400, -60))
    sheet.wire("VDDP", small["D"], (200, 0), (600, 0))
    sheet.wire("VDDP", main["D"], (600, 0))
    x_last = 600
    for index in range(DECAPS):
        x = 800 + 200 * index
        cap = mos(sheet, "n", f"MC{index}", x, 80, 10.0, length=10.0, S="VSS")
        sheet.wire("VDDP", (x_last, 0), (x - 20, 0))
        sheet.wire("VDDP", (x - 20, 0), cap["G"])
        sheet.wire("VSS", cap["D"], (x + 40, 50), (x + 40, 80), (x + 40, 110), cap["S"])
        sheet.wire("VSS", cap["B"], (x + 40, 80))
        x_last = x - 20
    sheet.wire("VDDP", (x_last, 0), (x_last + 200, 0))
    sheet.pin("VDDP", (x_last + 200, 0))
    sheet.text((780, 160), "MC0 to MC5 10/10: 0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%")


@leaf("power_control", "power-down sequence, headers, discharge and clamps",
      [("PD", "in"), ("HDR_N", "out"), ("HDRS_N", "out"), ("QRST", "out"), ("VDDP", "inout"),
       *[(f"WL{index}", "inout") for index in range(16)], *[(f"Q{index}", "inout") for index in range(16)],
       ("VDD", "inout"), ("VSS", "inout")])
def power_control(sheet):
    rails = {"supply": "VDD", "well": "VDD"}
    sheet.pin("PD", (-100, 0))
    buffer = row(sheet, 0, 0,
                 [("inv", "B0", ["PD"], "pdn", 0.42, 0.84, "PD buffer"),
                  ("inv", "B1", ["pdn"], "pdi", 0.84, 1.68, "PD buffer")] +
                 chain("X", "pdi", "pdx", 2, 0.42, 0.84, 0.15, "holds the header off past the discharge") +
                 [("nand2", "HN", ["pdx", "pd_a"], "hdr0", 0.84, 0.84, "headers off after reset"),
                  ("inv", "HS", ["hdr0"], "HDRS_N", 1.0, 2.0, "drives 48 um of small header gate")],
                 source=("PD", (-100, 0)), **rails)
    sheet.wire("HDRS_N", buffer[-1]["Y"], (buffer[-1]["Y"][0] + 100, buffer[-1]["Y"][1]))
    sheet.pin("HDRS_N", (buffer[-1]["Y"][0] + 100, buffer[-1]["Y"][1]))

    delay = row(sheet, 0, 200,
                chain("DA", "pdi", "pd_a", 2, 0.42, 0.84, 1.0, "latch reset before the header opens") +
                chain("DB", "pd_a", "pd_b", 2, 0.42, 0.84, 1.0, "discharge after the header is off") +
                chain("DM", "pd_b", "pd_m", MAIN_STAGES, 0.42, 0.84, 1.0, "small header charges VDDP first") +
                chain("DW", "pd_m", "pd_w", WAKE_STAGES, 0.42, 0.84, 1.0, "VDDP within 5% before the release") +
                [("nor2", "QR", ["pdi", "pd_w"], "qrst_n", 0.42, 0.84, "reset from PD rise to wake end"),
                 ("inv", "QB", ["qrst_n"], "QRST", 1.0, 2.0, "drives 16 latch resets and EN")], **rails)
    sheet.wire("QRST", delay[-1]["Y"], (delay[-1]["Y"][0] + 100, delay[-1]["Y"][1]))
    sheet.pin("QRST", (delay[-1]["Y"][0] + 100, delay[-1]["Y"][1]))

    # main header, on after the wait
    main = row(sheet, 0, 400,
               [("inv", "HM", ["pd_m"], "pdm_n", 0.42, 0.84, "main header waits for pd_m"),
                ("nand2", "HG", ["hdr0", "pdm_n"], "main0", 0.84, 0.84, "main header on after the wait"),
                ("inv", "H1", ["main0"], "main1", 2.0, 4.0, "main header gate buffer")], **rails)
    x, y = main[-1]["Y"]
    up = mos(sheet, "p", "MPH2", x + 100, y - 60, 24.0, fingers=4, S="VDD", B="VDD",
             reason="MPH2: main header off fast, before the discharge")
    down = mos(sheet, "n", "MNH2", x + 100, y + 60, 1.0, S="VSS", B="VSS",
               reason="MNH2: slow fall ramps the main header on")
    sheet.wire("main1", (x, y), (x + 60, y))
    sheet.wire("main1", up["G"], (x + 60, y), down["G"])
    sheet.wire("HDR_N", up["D"], (x + 120, y), down["D"])
    sheet.wire("HDR_N", (x + 120, y), (x + 400, y))
    sheet.pin("HDR_N", (x + 400, y))

    # discharge and clamps
    clamp = row(sheet, 0, 700,
                [("nand2", "DS", ["pdi", "pd_b"], "dis_n", 0.42, 0.84, "discharge on after header off"),
                 ("inv", "DI", ["dis_n"], "dis", 1.0, 2.0, "discharge gate"),
                 ("nor2", "CL", ["dis", "pd_w"], "clamp_n", 0.42, 0.84, "clamps until the wake delay ends"),
                 ("inv", "CB", ["clamp_n"], "clamp", 2.0, 4.0, "drives 32 clamps")], **rails)
    x, y = clamp[1]["Y"]
    discharge = mos(sheet, "n", "MDIS", x + 60, y + 180, 8.0, fingers=4, S="VSS", B="VSS",
                    reason="MDIS: VDDP under 1 mV within 30 ns of PD")
    sheet.wire("dis", (x, y), (x, y + 180), discharge["G"])
    sheet.wire("VDDP", discharge["D"], (x + 80, y + 120))
    sheet.pin("VDDP", (x + 80, y + 120))

    for index in range(16):
        word = mos(sheet, "n", f"MCW{index}", 100 + 120 * index, 1100, 0.84, S="VSS", B="VSS", G="clamp")
        sheet.wire(f"WL{index}", word["D"], (120 + 120 * index, 1040))
        sheet.pin(f"WL{index}", (120 + 120 * index, 1040))
        output = mos(sheet, "n", f"MCQ{index}", 100 + 120 * index, 1300, 0.42, S="VSS", B="VSS", G="clamp")
        sheet.wire(f"Q{index}", output["D"], (120 + 120 * index, 1240))
        sheet.pin(f"Q{index}", (120 + 120 * index, 1240))
    sheet.text((80, 1160), "MCW0 to MCW15 0.84 um: word line clamp")
    sheet.text((80, 1360), "MCQ0 to MCQ15 0.42 um: Q clamp")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(names):
    for name in names or list(GATES) + list(LEAVES):
        if name in GATES:
            gate_schematic(name)
            continue
        title, ports, draw = LEAVES[name]
        sheet = Sheet(name, title, ports)
        draw(sheet)
        sheet.write()
        leaf_symbol(name, ports)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Places the leaf cells as xschem schematics and symbols. The committed schematics were written by it and then saved by xschem, and are edited in xschem since."""
import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PMOS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
NMOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
CAP = {"c0": (0, -30), "c1": (0, 30)}


class Sheet:
    def __init__(self):
        self.wires = []
        self.instances = []
        self.texts = []
        self.pins = {}
        self.label_count = 0

    def mos(self, kind, name, x, y, w, l, flip=0):
        pins = PMOS if kind == "p" else NMOS
        for pin, (dx, dy) in pins.items():
            self.pins[(name, pin)] = (x - dx if flip else x + dx, y + dy)
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        self.instances.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 {flip} {{name={name}\n"
            f"l={l}\nw={w}\nng=1\nm=1\nmodel={model}\nspiceprefix=\"\"\n}}")

    def cap(self, name, x, y, value):
        for pin, (dx, dy) in CAP.items():
            self.pins[(name, pin)] = (x + dx, y + dy)
        self.instances.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\n"
            f"model=cparasitic\nC={value}\nspiceprefix=\"\"\n}}")

    def at(self, ref):
        return self.pins[ref] if isinstance(ref, tuple) and isinstance(ref[0], str) else ref

    def wire(self, *points):
        points = [self.at(p) for p in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, (x1, y1, x2, y2)
            self.wires.append((x1, y1, x2, y2))

    def label(self, point, net, side):
        x, y = self.at(point)
        self.label_count += 1
        flip = 1 if side == "right" else 0
        self.instances.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def stub(self, ref, net, side, length=None, vertical=None):
        """Short wire from a pin and a label at its end."""
        if length is None:
            length = 60 if isinstance(ref[0], str) and ref[1] == "B" else 40
        x, y = self.at(ref)
        if vertical == "up":
            end = (x, y - length)
        elif vertical == "down":
            end = (x, y + length)
        else:
            end = (x + length, y) if side == "right" else (x - length, y)
        self.wire((x, y), end)
        self.label(end, net, side)

    def port(self, kind, net, index, x, y):
        self.instances.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def text(self, x, y, body, size=0.3):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def split_wires(self):
        """Break wires wherever another wire end or a pin lies inside them."""
        points = {(x, y) for w in self.wires for (x, y) in (w[:2], w[2:])}
        points |= set(self.pins.values())
        out = []
        for x1, y1, x2, y2 in self.wires:
            if x1 == x2:
                lo, hi = sorted((y1, y2))
                cuts = sorted({lo, hi} | {py for px, py in points if px == x1 and lo < py < hi})
                out += [(x1, a, x1, b) for a, b in zip(cuts, cuts[1:])]
            else:
                lo, hi = sorted((x1, x2))
                cuts = sorted({lo, hi} | {px for px, py in points if py == y1 and lo < px < hi})
                out += [(a, y1, b, y1) for a, b in zip(cuts, cuts[1:])]
        self.wires = out

    def render(self):
        self.split_wires()
        lines = [HEAD.rstrip("\n")]
        lines += [f"N {x1} {y1} {x2} {y2} {{}}" for x1, y1, x2, y2 in self.wires]
        lines += self.instances
        lines += self.texts
        return "\n".join(lines) + "\n"


def ports(sheet, spec, x=-420, y=-160):
    for index, (kind, net) in enumerate(spec):
        px = x if kind == "ipin" else x + 20
        sheet.port(kind, net, index + 1, px, y + 30 * index)


def pmos_top(s, name, vdd="vdd", bulk="vdd"):
    s.stub((name, "S"), vdd, "right", 30, vertical="up")
    s.stub((name, "B"), bulk, "right")


def unit():
    s = Sheet()
    ports(s, [("iopin", "vdd"), ("ipin", "vbp"), ("ipin", "vcas"), ("opin", "out")], x=-260, y=-60)
    s.mos("p", "xm1", 0, 0, "0.6u", "5u")
    s.mos("p", "xm2", 0, 160, "2u", "2u")
    pmos_top(s, "xm1")
    s.stub(("xm1", "G"), "vbp", "left")
    s.wire(("xm1", "D"), ("xm2", "S"))
    s.wire((20, 80), (-60, 80))
    s.label((-60, 80), "n1", "left")
    s.stub(("xm2", "G"), "vcas", "left")
    s.stub(("xm2", "B"), "vdd", "right")
    s.stub(("xm2", "D"), "out", "right", 30, vertical="down")
    s.text(160, -40, "long source for matching\ncurrent sigma near 1.5 %")
    s.text(160, 120, "cascode in weak inversion\nlow vdsat, l = 2u for gain")
    return s


def inverter(s, top, bottom, x, y, wp, lp, wn, ln, high, inp, out):
    s.mos("p", top, x, y, wp, lp)
    s.mos("n", bottom, x, y + 140, wn, ln)
    s.stub((top, "S"), high, "right", 30, vertical="up")
    s.stub((top, "B"), "vdd", "right")
    s.stub((bottom, "B"), "vss", "right")
    s.stub((bottom, "S"), "vss", "right", 30, vertical="down")
    s.wire((top, "D"), (bottom, "D"))
    s.wire((top, "G"), (x - 40, y), (x - 40, y + 140), (bottom, "G"))
    s.wire((x - 40, y + 70), (x - 80, y + 70))
    s.label((x - 80, y + 70), inp, "left")
    s.wire((x + 20, y + 70), (x + 100, y + 70))
    return (x + 100, y + 70)


def pair(s, on, dump, x, y, on_gate, dump_gate, on_drain):
    """The steering pair, sources on cell: on to on_drain, dump to vss. The
    mirror places the same pair as the replica that closes the diode."""
    s.mos("p", on, x, y, "2u", "0.13u")
    s.mos("p", dump, x + 280, y, "2u", "0.13u", flip=1)
    s.wire((on, "S"), (x + 20, y - 60), (x + 260, y - 60), (dump, "S"))
    s.stub((x + 140, y - 60), "cell", "right", 40, vertical="up")
    s.stub((on, "B"), "vdd", "right")
    s.stub((dump, "B"), "vdd", "left")
    s.stub((on, "G"), on_gate, "left")
    s.stub((dump, "G"), dump_gate, "right")
    s.stub((on, "D"), on_drain, "right", 40, vertical="down")
    s.stub((dump, "D"), "vss", "right", 40, vertical="down")


def switch():
    s = Sheet()
    ports(s, [("ipin", "on"), ("iopin", "cell"), ("opin", "iout"), ("ipin", "vswh"),
              ("iopin", "vdd"), ("iopin", "vss")], x=-300, y=-100)
    end = inverter(s, "xmip", "xmin", 0, 0, "0.3u", "0.13u", "0.3u", "0.13u", "vdd", "on", "onb")
    s.label(end, "onb", "right")
    s.text(-80, -130, "full-swing inverter\nfor the dump side")

    end = inverter(s, "xmop", "xmon", 440, 0, "0.15u", "1u", "0.5u", "0.13u", "vswh", "on", "gout")
    s.wire(end, (end[0] + 80, end[1]))
    s.cap("xcg", end[0] + 40, end[1] + 30, "1f")
    s.stub(("xcg", "c1"), "vss", "right", 30, vertical="down")
    s.label((end[0] + 80, end[1]), "gout", "right")

    end = inverter(s, "xmdp", "xmdn", 880, 0, "0.15u", "1u", "0.5u", "0.13u", "vswh", "onb", "gdump")
    s.wire(end, (end[0] + 80, end[1]))
    s.cap("xcd", end[0] + 40, end[1] + 30, "1f")
    s.stub(("xcd", "c1"), "vss", "right", 30, vertical="down")
    s.label((end[0] + 80, end[1]), "gdump", "right")
    s.text(360, -150, "low-swing drivers\nstrong pull-down, weak long pull-up\noff switch turns off late")

    pair(s, "xmso", "xmsd", 1380, 70, "gout", "gdump", "iout")
    s.text(1420, 200, "steering pair\n13 mV at 1.6 uA\none size for every weight")
    return s


def mirror():
    s = Sheet()
    ports(s, [("iopin", "cell"), ("iopin", "vbp"), ("iopin", "vdd"),
              ("iopin", "vss")], x=-280, y=-120)
    pair(s, "xmsr", "xmsd", 0, 0, "vss", "vdd", "vbp")
    s.text(-120, 110, "always-on output switch\nreplica closes the diode")
    s.text(200, 110, "off replica of the dump switch,\ngate on vdd: its source sits\nat the diode level, where a\ngate on vswh leaks")
    return s


def bias():
    s = Sheet()
    ports(s, [("ipin", "vbp"), ("opin", "vcas"), ("opin", "vswh"), ("iopin", "vdd"),
              ("iopin", "vss")], x=-600, y=-200)

    # source copies and the diode stack
    s.mos("p", "xmb2", -280, 0, "0.6u", "5u")
    s.mos("p", "xmb1", 0, 0, "0.6u", "5u")
    pmos_top(s, "xmb2")
    pmos_top(s, "xmb1")
    s.stub(("xmb2", "G"), "vbp", "left")
    s.stub(("xmb1", "G"), "vbp", "left")
    s.wire(("xmb2", "D"), (-260, 70), (20, 70))
    s.mos("n", "xmn2", 0, 220, "4u", "2u")
    s.mos("n", "xmn1", 0, 360, "4u", "2u")
    s.wire(("xmb1", "D"), ("xmn2", "D"))
    s.wire(("xmn2", "G"), (-40, 220), (-40, 130), (20, 130))
    s.wire((20, 100), (180, 100))
    s.label((180, 100), "nb", "right")
    s.cap("xcb", 120, 130, "2f")
    s.stub(("xcb", "c1"), "vss", "right", 20, vertical="down")
    s.wire(("xmn2", "S"), ("xmn1", "D"))
    s.wire(("xmn1", "G"), (-40, 360), (-40, 290), (20, 290))
    s.wire((20, 290), (-100, 290))
    s.label((-100, 290), "nx", "left")
    s.stub(("xmn2", "B"), "vss", "right")
    s.stub(("xmn1", "B"), "vss", "right")
    s.stub(("xmn1", "S"), "vss", "right", 30, vertical="down")
    s.text(-380, -130, "bare copies of the source\n2 x 100 nA, no cascode\nso no loop through vcas")
    s.text(-200, 440, "cascoded nmos mirror\noutput held at its diode vds")

    # vcas diode and mirror output
    s.mos("p", "xm5", 400, 0, "0.3u", "6u")
    pmos_top(s, "xm5")
    s.wire(("xm5", "G"), (360, 0), (360, 70), (420, 70))
    s.mos("n", "xmn4", 400, 220, "4u", "2u")
    s.mos("n", "xmn3", 400, 360, "4u", "2u")
    s.wire(("xm5", "D"), ("xmn4", "D"))
    s.wire((420, 100), (580, 100))
    s.label((580, 100), "vcas", "right")
    s.cap("xcc", 520, 130, "5f")
    s.stub(("xcc", "c1"), "vss", "right", 20, vertical="down")
    s.stub(("xmn4", "G"), "nb", "left")
    s.wire(("xmn4", "S"), ("xmn3", "D"))
    s.wire((420, 290), (520, 290))
    s.label((520, 290), "ny", "right")
    s.stub(("xmn3", "G"), "nx", "left")
    s.stub(("xmn4", "B"), "vss", "right")
    s.stub(("xmn3", "B"), "vss", "right")
    s.stub(("xmn3", "S"), "vss", "right", 30, vertical="down")
    s.text(340, -130, "vcas diode in strong inversion\nw/l = 0.05\nvsg5 - vsg2 near 0.22 V")

    # vswh branch and its decap
    s.mos("p", "xmb3", 800, 0, "0.6u", "5u")
    pmos_top(s, "xmb3")
    s.stub(("xmb3", "G"), "vbp", "left")
    s.mos("p", "xmw1", 800, 160, "0.3u", "10u")
    s.mos("n", "xmw2", 800, 360, "0.3u", "20u")
    s.wire(("xmb3", "D"), ("xmw1", "S"))
    s.wire((820, 80), (920, 80))
    s.label((920, 80), "vswh", "right")
    s.wire(("xmw1", "D"), ("xmw2", "D"))
    s.wire(("xmw1", "G"), (760, 160), (760, 360), ("xmw2", "G"))
    s.wire((760, 260), (820, 260))
    s.wire((820, 260), (920, 260))
    s.label((920, 260), "nw", "right")
    s.stub(("xmw1", "B"), "vdd", "right")
    s.stub(("xmw2", "B"), "vss", "right")
    s.stub(("xmw2", "S"), "vss", "right", 30, vertical="down")
    s.text(740, 440, "vswh branch, 100 nA\nlong pmos and nmos diodes")

    s.mos("n", "xmcw", 1160, 160, "5u", "5u")
    s.stub(("xmcw", "D"), "vss", "right", 30, vertical="up")
    s.stub(("xmcw", "G"), "vswh", "left")
    s.stub(("xmcw", "B"), "vss", "right")
    s.stub(("xmcw", "S"), "vss", "right", 30, vertical="down")
    s.text(1100, 260, "decap on vswh\nholds it while\n19 drivers switch")
    return s


def symbol(name, left, right):
    """Box symbol, pins listed in subcircuit order."""
    rows = max(len(left), len(right))
    top, bottom = -20 * rows, 20 * rows
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}"]
    lines += [f"L 4 -80 {top} 80 {top} {{}}", f"L 4 80 {top} 80 {bottom} {{}}",
              f"L 4 80 {bottom} -80 {bottom} {{}}", f"L 4 -80 {bottom} -80 {top} {{}}"]
    pins, graphics = [], []
    order = []
    for side, names in (("left", left), ("right", right)):
        for index, (pin, direction) in enumerate(names):
            y = top + 20 + 40 * index
            x = -100 if side == "left" else 100
            edge = -80 if side == "left" else 80
            order.append((pin, f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}"))
            graphics.append(f"L 4 {x} {y} {edge} {y} {{}}")
            if side == "left":
                graphics.append(f"T {{{pin}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
            else:
                graphics.append(f"T {{{pin}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    return lines, order, graphics


def write_symbol(path, name, port_order, left, right):
    lines, order, graphics = symbol(name, left, right)
    boxes = dict(order)
    lines += [boxes[pin] for pin in port_order]
    lines += graphics
    lines.append(f"T {{@symname}} -60 {-20 * max(len(left), len(right)) - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -60 {20 * max(len(left), len(right)) + 5} 0 0 0.2 0.2 {{}}")
    path.write_text("\n".join(lines) + "\n")


SYMBOLS = {
    "idac_unit": (["vdd", "vbp", "vcas", "out"],
                  [("vbp", "in"), ("vcas", "in")], [("vdd", "inout"), ("out", "out")]),
    "idac_switch": (["on", "cell", "iout", "vswh", "vdd", "vss"],
                    [("on", "in"), ("vswh", "in"), ("cell", "inout")],
                    [("iout", "out"), ("vdd", "inout"), ("vss", "inout")]),
    "idac_mirror": (["cell", "vbp", "vdd", "vss"],
                    [("cell", "inout")],
                    [("vbp", "inout"), ("vdd", "inout"), ("vss", "inout")]),
    "idac_bias": (["vbp", "vcas", "vswh", "vdd", "vss"],
                  [("vbp", "in")],
                  [("vcas", "out"), ("vswh", "out"), ("vdd", "inout"), ("vss", "inout")]),
}

if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, build in (("idac_unit", unit), ("idac_switch", switch),
                        ("idac_mirror", mirror), ("idac_bias", bias)):
        (out / f"{name}.sch").write_text(build().render())
        order, left, right = SYMBOLS[name]
        write_symbol(out / f"{name}.sym", name, order, left, right)

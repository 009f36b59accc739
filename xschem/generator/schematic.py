"""xschem schematic writer"""
import math

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MODEL = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}


class Cell:
    def __init__(self, title):
        self.title = title
        self.pins = []      # (kind, name)
        self.groups = []    # (label, [items])
        self.count = 0

    def pin(self, kind, name):
        self.pins.append((kind, name))

    def group(self, label):
        self.groups.append((label, []))

    def fet(self, kind, name, w, d, g, s, reason, nf=None, b=None):
        if b is None:
            b = "vss" if kind.startswith("n") else "vdd"
        if nf is None:
            nf = max(1, math.ceil(w / 4.0 - 1e-9))
        if kind == "n" and nf > 1 and 5.2 <= w <= 7.8:
            raise ValueError("%s: nfet_01v8 W %g nf %d falls in a broken fast-corner bin" % (name, w, nf))
        self.groups[-1][1].append(("fet", kind, name, w, nf, d, g, s, b, reason))

    def note(self, text):
        self.groups[-1][1].append(("note", text))

    def cap(self, name, net, value, other="vss"):
        self.groups[-1][1].append(("cap", name, net, other, value))

    # gates
    def inv(self, name, a, y, wp, wn, rp, rn, lvt=False):
        self.fet("p", "MP" + name, wp, y, a, "vdd", rp)
        self.fet("nl" if lvt else "n", "MN" + name, wn, y, a, "vss", rn)

    def nand2(self, name, a, b, y, wp, wn, rp, rn, lvt=False):
        p = "p"
        n = "nl" if lvt else "n"
        self.fet(p, "MP" + name + "a", wp, y, a, "vdd", rp)
        self.fet(p, "MP" + name + "b", wp, y, b, "vdd", rp)
        self.fet(n, "MN" + name + "a", wn, y, a, y + "_stack", rn)
        self.fet(n, "MN" + name + "b", wn, y + "_stack", b, "vss", rn)

    def nor2(self, name, a, b, y, wp, wn, rp, rn, lvt=False):
        # a is the input whose PMOS sits next to the output
        p = "p"
        n = "nl" if lvt else "n"
        self.fet(p, "MP" + name + "a", wp, y, a, y + "_stack", rp)
        self.fet(p, "MP" + name + "b", wp, y + "_stack", b, "vdd", rp)
        self.fet(n, "MN" + name + "a", wn, y, a, "vss", rn)
        self.fet(n, "MN" + name + "b", wn, y, b, "vss", rn)

    def tg(self, name, a, y, on_high, on_low, wp, wn, rp, rn):
        self.fet("n", "MN" + name, wn, y, on_high, a, rn)
        self.fet("p", "MP" + name, wp, y, on_low, a, rp)

    def write(self, path):
        out = [HEADER]
        items = []
        lab = [0]

        def label(x, y, net, flip):
            lab[0] += 1
            items.append("C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                         % (x, y, flip, lab[0], net))

        items.append("T {%s} 0 -260 0 0 0.6 0.6 {}" % self.title)
        items.append("T {Written by xschem/generator/clock_cells.py, where its sizes are kept} 0 -200 0 0 0.3 0.3 {}")
        for i, (kind, name) in enumerate(self.pins):
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
            items.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym, 40, -160 + 40 * i, i + 1, name))
        y = 100 + 40 * len(self.pins)
        for label_text, group in self.groups:
            items.append("T {%s} 0 %d 0 0 0.4 0.4 {}" % (label_text, y))
            y += 90
            col = 0
            for it in group:
                if it[0] == "note":
                    items.append("T {%s} 0 %d 0 0 0.3 0.3 {}" % (it[1], y - 40))
                    y += 50
                    continue
                if col == 5:
                    col = 0
                    y += 200
                x = 100 + col * 460
                if it[0] == "fet":
                    _, kind, name, w, nf, d, g, s, b, reason = it
                    self.count += 1
                    sym = MODEL[kind]
                    items.append(
                        "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=0.15\nW=%g\nnf=%d\nmult=1\n"
                        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}"
                        % (sym, x, y, name, w, nf, sym))
                    label(x - 20, y, g, 0)
                    if kind.startswith("n"):
                        label(x + 20, y - 30, d, 1)
                        label(x + 20, y + 30, s, 1)
                    else:
                        label(x + 20, y + 30, d, 1)
                        label(x + 20, y - 30, s, 1)
                    label(x + 20, y, b, 1)
                    items.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 90, y - 20))
                else:
                    _, name, net, other, value = it
                    items.append("C {devices/capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice=\"ceramic capacitor\"}"
                                 % (x, y, name, value))
                    label(x, y - 30, net, 1)
                    label(x, y + 30, other, 1)
                    items.append("T {wire load} %d %d 0 0 0.2 0.2 {}" % (x + 40, y - 10))
                col += 1
            y += 260
        out.append("\n".join(items) + "\n")
        with open(path, "w") as f:
            f.write("".join(out))
        return self.count

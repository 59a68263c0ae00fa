"""Transistor-level cell builder and xschem writer shared by the generators in xschem/gen/.

A Cell is a list of sg13_lv MOS (and rppd) devices grouped into gates; every group carries a one-line
reason for its sizes, which the schematic prints above the devices. Cell.spice() gives a flat .subckt
for scratch benches; sch() and sym() give the xschem schematic (devices connected by net labels, one
column per device, gates left to right in build order) and its symbol.
Widths and lengths in um; L = 0.13 um unless given. Bulk: VSS for NMOS, VDD for PMOS.
"""

XSCHEM_HEAD = "v {xschem version=3.4.7 file_version=1.2\n}"


def fmt(x):
    return ("%.3f" % x).rstrip("0").rstrip(".")


class Cell:
    def __init__(self, name, ports, title, ins, outs):
        self.name, self.ports, self.title = name, ports, title
        self.ins, self.outs = set(ins), set(outs)
        self.devs = []      # (kind, name, d, g, s, b, w, l)
        self.groups = []    # (title, why, [device indices])
        self.k = 0

    # ---- devices ----
    def _dev(self, kind, d, g, s, w, l=0.13):
        b = "VSS" if kind == "n" else "VDD"
        n = sum(1 for x in self.devs if x[0] == kind) + 1
        self.devs.append((kind, f"M{kind.upper()}{n}", d, g, s, b, w, l))
        return len(self.devs) - 1

    def _mid(self):
        self.k += 1
        return f"i{self.k}"

    def _group(self, title, why, idx):
        self.groups.append((title, why, idx))

    def mos_count(self):
        return sum(1 for d in self.devs if d[0] in "np")

    # ---- gates ----
    def rppd(self, a, b, w, l, why):
        n = sum(1 for x in self.devs if x[0] == "r") + 1
        self.devs.append(("r", f"R{n}", a, b, "VSS", "VSS", w, l))
        self._group(f"rppd {a} - {b}  (w {fmt(w)} um, l {fmt(l)} um)", why, [len(self.devs) - 1])

    def inv(self, a, y, wn, wp, why, l=0.13):
        i = [self._dev("p", y, a, "VDD", wp, l), self._dev("n", y, a, "VSS", wn, l)]
        ls = "" if l == 0.13 else f", L {fmt(l)}"
        self._group(f"INV {a} -> {y}  (N {fmt(wn)}, P {fmt(wp)}{ls})", why, i)

    def nor2(self, a, b, y, wn, wp, why, wnb=None):
        """y = not(a or b); a (the switching input) on the PMOS next to y, b on the PMOS at VDD;
        wnb: width of b's NMOS where it only holds y low."""
        m = self._mid()
        i = [self._dev("p", m, b, "VDD", wp), self._dev("p", y, a, m, wp),
             self._dev("n", y, a, "VSS", wn), self._dev("n", y, b, "VSS", wnb or wn)]
        nb = f" / {fmt(wnb)}" if wnb else ""
        self._group(f"NOR2 {y} = not({a} + {b})  (N {fmt(wn)}{nb}, P {fmt(wp)} in series)", why, i)

    def nand2(self, a, b, y, wn, wp, why):
        """y = not(a and b); a (the switching input) on the NMOS next to y, b on the NMOS at VSS."""
        m = self._mid()
        i = [self._dev("p", y, a, "VDD", wp), self._dev("p", y, b, "VDD", wp),
             self._dev("n", y, a, m, wn), self._dev("n", m, b, "VSS", wn)]
        self._group(f"NAND2 {y} = not({a}.{b})  (N {fmt(wn)} in series, P {fmt(wp)})", why, i)

    def mcap(self, a, w, l, why):
        """NMOS gate capacitor from a to VSS (source, drain and bulk on VSS)."""
        i = [self._dev("n", "VSS", a, "VSS", w, l)]
        self._group(f"MOS capacitor {a}  (N {fmt(w)}/{fmt(l)})", why, i)

    def aoi22(self, a1, a2, b1, b2, y, wn, wp, wnk, wpk, why):
        """y = not(a1.a2 + b1.b2), for a line that rises on b1 falling and falls on a1 rising.
        NMOS: stack a1 (next to y) - a2 drives the fall (wn each); stack b1 - b2 only holds y low (wnk).
        PMOS: (a1 | a2) next to y in series with (b1 | b2) at VDD; a2 and b1 carry the rise (wp),
        a1 and b2 only hold y high (wpk)."""
        m, na, nb = self._mid(), self._mid(), self._mid()
        i = [self._dev("p", m, b1, "VDD", wp), self._dev("p", m, b2, "VDD", wpk),
             self._dev("p", y, a1, m, wpk), self._dev("p", y, a2, m, wp),
             self._dev("n", y, a1, na, wn), self._dev("n", na, a2, "VSS", wn),
             self._dev("n", y, b1, nb, wnk), self._dev("n", nb, b2, "VSS", wnk)]
        self._group(f"AOI22 {y} = not({a1}.{a2} + {b1}.{b2})  (N {fmt(wn)} / holders {fmt(wnk)}, "
                    f"P {fmt(wp)} / holders {fmt(wpk)})", why, i)

    def c2mos(self, a, y, en, enb, wn, wp, why):
        """Clocked inverter y = not a while en = 1 (enb = 0); data devices at the rails, clock devices
        next to y, so a change of a while it is off cannot reach y."""
        mp, mn = self._mid(), self._mid()
        i = [self._dev("p", mp, a, "VDD", wp), self._dev("p", y, enb, mp, wp),
             self._dev("n", y, en, mn, wn), self._dev("n", mn, a, "VSS", wn)]
        self._group(f"C2MOS {y} = not {a} while {en} = 1  (N {fmt(wn)}, P {fmt(wp)}, in series)", why, i)

    def tg(self, a, y, wn, wp, why):
        """Always-on transmission gate from a to y (NMOS gate VDD, PMOS gate VSS): an RC delay."""
        i = [self._dev("n", y, "VDD", a, wn), self._dev("p", y, "VSS", a, wp)]
        self._group(f"TG {a} -> {y}, always on  (N {fmt(wn)}, P {fmt(wp)})", why, i)

    def tgc(self, a, y, en, enb, wn, wp, why):
        """Transmission gate from a to y, on while en = 1 (enb = 0)."""
        i = [self._dev("n", y, en, a, wn), self._dev("p", y, enb, a, wp)]
        self._group(f"TG {a} -> {y} while {en} = 1  (N {fmt(wn)}, P {fmt(wp)})", why, i)

    def hold(self, y, g, level, w, why):
        """Holder: NMOS (level 0) or PMOS (level 1) from y to the rail, gated by g."""
        if level == 0:
            i = [self._dev("n", y, g, "VSS", w)]
        else:
            i = [self._dev("p", y, g, "VDD", w)]
        self._group(f"hold {y} {'low' if level == 0 else 'high'} by {g}  ({'N' if level == 0 else 'P'} {fmt(w)})", why, i)

    def pkeep(self, y, g, w, l, why):
        """Half keeper: PMOS from y to VDD gated by g (= not y): holds y high, lets it float low."""
        i = [self._dev("p", y, g, "VDD", w, l)]
        self._group(f"half keeper {y} high  (P {fmt(w)}/{fmt(l)})", why, i)

    def nkeep(self, y, g, w, l, why):
        """Half keeper: NMOS from y to VSS gated by g (= not y): holds y low, lets it float high."""
        i = [self._dev("n", y, g, "VSS", w, l)]
        self._group(f"half keeper {y} low  (N {fmt(w)}/{fmt(l)})", why, i)

    def tie(self, y, level, w, why):
        if level == 0:
            i = [self._dev("n", y, "VDD", "VSS", w)]
        else:
            i = [self._dev("p", y, "VSS", "VDD", w)]
        self._group(f"tie {y} {'low' if level == 0 else 'high'}  ({'N' if level == 0 else 'P'} {fmt(w)})", why, i)

    # ---- output ----
    def nets(self):
        s = set()
        for d in self.devs:
            s.update(d[2:6])
        return s

    def check(self):
        """ngspice is case-blind: no two nets may differ only in case."""
        seen = {}
        for n in self.nets() | set(self.ports):
            seen.setdefault(n.lower(), set()).add(n)
        clash = {k: v for k, v in seen.items() if len(v) > 1}
        assert not clash, f"{self.name}: nets differ only in case: {clash}"

    def spice(self):
        out = [f"* {self.name}: {self.title}", f".subckt {self.name} " + " ".join(self.ports)]
        for kind, nm, d, g, s, b, w, l in self.devs:
            if kind == "r":
                out.append(f"X{nm} {d} {g} {s} rppd w={fmt(w)}e-6 l={fmt(l)}e-6 m=1 b=0")
                continue
            mod = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            out.append(f"X{nm} {d} {g} {s} {b} {mod} w={fmt(w)}u l={fmt(l)}u ng=1 m=1")
        out.append(".ends")
        return "\n".join(out) + "\n"

    def sch(self, notes, banner):
        L = [XSCHEM_HEAD, "G {}", "K {}", "V {}", "S {}", "E {}"]
        lid = [0]

        def lab(x, y, net, right):
            lid[0] += 1
            L.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lid[0]} sig_type=std_logic lab={net}}}")

        def wire(x1, y1, x2, y2, net):
            L.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

        for i, p in enumerate(self.ports):
            kind = "ipin" if p in self.ins else ("opin" if p in self.outs else "iopin")
            L.append(f"C {{{kind}.sym}} -700 {-600 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
        text = [banner, f"{self.name}: {self.title}"] + notes
        L.append("T {" + "\n".join(text) + f"}} -700 {-700 - 25 * len(text)} 0 0 0.3 0.3 {{}}")
        x0, y0, width = -300, -600 + 30 * 0, 3600
        gx, gy = x0, y0
        for title, why, idx in self.groups:
            w = 170 * len(idx) + 60
            if gx + w > x0 + width:
                gx, gy = x0, gy + 330
            L.append(f"T {{{title}\n{why}}} {gx - 40} {gy - 110} 0 0 0.17 0.17 {{}}")
            for j, i in enumerate(idx):
                kind, nm, d, g, s_, b, wd, ln = self.devs[i]
                x, y = gx + 170 * j + 40, gy
                if kind == "r":
                    L.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={nm}\nw={fmt(wd)}e-6\nl={fmt(ln)}e-6\n"
                             f"model=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}")
                    wire(x, y - 30, x + 40, y - 30, d)
                    lab(x + 40, y - 30, d, True)
                    wire(x, y + 30, x + 40, y + 30, g)
                    lab(x + 40, y + 30, g, True)
                    continue
                L.append(f"C {{sg13g2_pr/sg13_lv_{'nmos' if kind == 'n' else 'pmos'}.sym}} {x} {y} 0 0 "
                         f"{{name={nm}\nl={fmt(ln)}u\nw={fmt(wd)}u\nng=1\nm=1\n"
                         f"model=sg13_lv_{'nmos' if kind == 'n' else 'pmos'}\nspiceprefix=X\n}}")
                yd, ys = (y - 30, y + 30) if kind == "n" else (y + 30, y - 30)
                wire(x - 20, y, x - 40, y, g)
                lab(x - 40, y, g, False)
                wire(x + 20, yd, x + 60, yd, d)
                lab(x + 60, yd, d, True)
                wire(x + 20, ys, x + 60, ys, s_)
                lab(x + 60, ys, s_, True)
                wire(x + 20, y, x + 40, y, b)
                lab(x + 40, y, b, True)
            gx += w
        return "\n".join(L) + "\n"

    def sym(self):
        sig_in = [p for p in self.ports if p in self.ins]
        sig_out = [p for p in self.ports if p in self.outs]
        n = max(len(sig_in), len(sig_out))
        h = 20 * n + 40
        L = [XSCHEM_HEAD, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "L 4 -80 -20 80 -20 {}", f"L 4 80 -20 80 {h} {{}}", f"L 4 80 {h} -80 {h} {{}}", f"L 4 -80 {h} -80 -20 {{}}"]
        pos = {}
        for i, p in enumerate(sig_in):
            pos[p] = (-100, 20 * i, "in")
        for i, p in enumerate(sig_out):
            pos[p] = (100, 20 * i, "out")
        pos["VDD"] = (0, -40, "inout")
        pos["VSS"] = (0, h + 20, "inout")
        for p in self.ports:             # pins in .subckt order
            x, y, d = pos[p]
            L.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
            if d == "in":
                L.append(f"L 4 -100 {y} -80 {y} {{}}")
                L.append(f"T {{{p}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
            elif d == "out":
                L.append(f"L 4 80 {y} 100 {y} {{}}")
                L.append(f"T {{{p}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
        L.append("L 4 0 -40 0 -20 {}")
        L.append(f"L 4 0 {h} 0 {h + 20} {{}}")
        L.append("T {VDD} 4 -18 0 0 0.12 0.12 {}")
        L.append(f"T {{VSS}} 4 {h - 14} 0 0 0.12 0.12 {{}}")
        L.append(f"T {{@symname}} -30 {h / 2 - 10} 0 0 0.2 0.2 {{}}")
        L.append("T {@name} 85 -35 0 0 0.2 0.2 {}")
        return "\n".join(L) + "\n"

import os

HERE = os.path.dirname(os.path.abspath(__file__))

GEOM = '''mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
class Sheet:
    def __init__(self):
        self.lines = []
        self.n = 0
    def lab(self, x, y, net, flip=0):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.n} lab={net}}}")
    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def mos(self, kind, name, x, y, w, l, nf, d, g, s, b, note):
        model = {"p": "pfet_01v8", "n": "nfet_01v8", "l": "pfet_01v8_lvt", "nl": "nfet_01v8_lvt"}[kind]
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\n{GEOM}\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (s, d) if kind in ("p", "l") else (d, s)
        self.lab(x + 20, y - 30, top, 1)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, bottom, 1)
        self.lab(x + 20, y, b, 1)
        self.text(x + 60, y + 40, note)
    def res(self, name, x, y, l, a, bnode, body, note, model="res_high_po_0p35"):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nmodel={model}\nspiceprefix=X\nmult=1}}")
        self.lab(x, y - 30, a, 1)
        self.lab(x, y + 30, bnode, 1)
        self.lab(x - 20, y, body)
        self.text(x + 20, y - 20, note)
    def cap(self, name, x, y, w, l, units, top, bottom, note):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF={units} spiceprefix=X}}")
        self.lab(x, y - 30, top, 1)
        self.lab(x, y + 30, bottom, 1)
        self.text(x + 20, y - 20, note)
    def pins(self, pins):
        for i, (kind, net) in enumerate(pins):
            sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[kind]
            x = 60 if kind == "i" else 200
            self.lines.append(f"C {{{sym}}} {x} {-1000 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    def write(self, path):
        self.text(60, -1120, "typed out by xschem/ota_sheets.py, which is the source to edit", 0.3)
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")

# ota
o = Sheet()
o.pins([("i", "inp"), ("i", "inn"), ("o", "out"), ("io", "tail"), ("io", "cz"), ("i", "vbp"), ("i", "vbn"), ("io", "vdd"), ("io", "vdd_tail"), ("io", "vss")])
o.text(260, -760, "first stage", 0.3)
o.text(900, -760, "second stage", 0.3)
o.text(1500, -760, "compensation", 0.3)
o.mos("p", "Mt", 440, -640, 36, 1, 9, "tail", "vbp", "vdd_tail", "vdd_tail", "9 vbp units: 45 uA quiescent tail, sized with Cc from the settling budget")
o.mos("l", "M1", 300, -500, 120, 0.75, 24, "o1", "inp", "tail", "vdd_tail", "vsg 0.83 V with the whole boosted tail at ss_cold; L 0.75 for first-stage gain; well on vdd_tail, so the body effect lifts vsg and the drains keep 0.19 V beyond saturation at fs_hot")
o.mos("l", "M2", 640, -500, 120, 0.75, 24, "d2", "inn", "tail", "vdd_tail", "matches M1")
o.mos("nl", "M4", 300, -360, 28, 2, 4, "o1", "d2", "vss", "vss", "matches M3")
o.mos("nl", "M3", 640, -360, 28, 2, 4, "d2", "d2", "vss", "vss", "W/L 14: lower vgs for the pair's headroom at fs_hot; at W/L 7 the boosted tail pushed M2 into triode there and the stage latched; L 2 for the offset that the replica reads as imbalance, which moved the falling boost; lvt makes less channel noise per gm than nfet_01v8")
o.mos("p", "M7", 1000, -640, 160, 1, 32, "out", "g7", "vdd", "vdd", "16 times Mb7: 88 uA at about 0.1 V overdrive, so it stays saturated at 1.5 V out")
o.mos("p", "Mb7", 1300, -640, 10, 1, 2, "g7b", "g7b", "vdd", "vdd", "local diode of low current density for M7")
o.mos("n", "Mc7", 1300, -460, 2, 1, 1, "g7b", "vbn", "vss", "vss", "one vbn unit: about 5.5 uA into Mb7")
o.res("Rf", 1100, -460, 30, "g7b", "g7", "vss", "about 31 kohm (36 at ss_hot): with Cg7 a corner near 2 MHz, and the gate recovers within the amplify phase")
o.cap("Cg7", 1300, -300, 22.35, 22.35, 2, "g7", "vdd", "2 pF: puts the noise of Rf and the bias below the reset crossover; two units, as the kit draws 30 um at most; bottom plate (c1) on vdd")
o.mos("n", "M6", 1000, -300, 120, 1, 30, "out", "o1", "vss", "vss", "W120: gm6 well above gm7, so M7 and M6 add less at out, and the falling step ends with less overshoot at ff_hot")
o.res("Rz", 1600, -560, 1.5, "o1", "cz", "vss", "about 1.5 kohm: of L1.25, L1.5 and L2 the shortest that kept the falling overshoot at ff_hot below 4% on the extracted core (4.2% since the replica grew); longer takes back falling boost, and the first cut of 2.9 kohm cost noise", "res_high_po_0p69")
o.cap("Cc", 1600, -420, 25.75, 25.75, 3, "cz", "out", "4 pF: the mirror and pair noise held on x falls with Cc; three units, as the kit draws 30 um at most; bottom plate (c1) on out")
o.write(os.path.join(HERE, "ota.sch"))

# abias
a = Sheet()
a.pins([("i", "inp"), ("i", "inn"), ("o", "tail"), ("o", "out"), ("i", "vbp"), ("io", "vdd"), ("io", "vdd_tail"), ("io", "vss")])
a.text(160, -760, "replica pair", 0.3)
a.text(700, -760, "rectifier, inn side (rising output)", 0.3)
a.text(1900, -760, "rectifier, inp side (falling output)", 0.3)
a.text(700, -200, "Each sink mirrors one replica branch and each source the other, so an imbalance raises the sink and lowers the source at once. At balance each source can carry 1.5 to 2 times its sink, so at balance y rests about 50 mV and z 80 to 290 mV below vdd (tt, ss_cold, ff_hot), well short of the threshold of the boost devices.")
a.mos("p", "Mrt", 200, -640, 10, 1, 2, "rtail", "vbp", "vdd", "vdd", "2.5 vbp units: 12.5 uA, scaled with the main tail (45/35)")
a.mos("l", "Mr1", 200, -500, 40, 0.5, 10, "ra", "inp", "rtail", "vdd", "40/0.5 in weak inversion for the most current per mV; 20 um2, because the replica offset led the spread of the falling boost under mismatch; well on vdd for the body effect")
a.mos("l", "Mr2", 460, -500, 40, 0.5, 10, "rb", "inn", "rtail", "vdd", "matches Mr1")
a.mos("nl", "Mna", 200, -360, 10, 1, 2, "ra", "ra", "vss", "vss", "lvt at W/L 10: a low diode voltage gives the replica pair its drain-source headroom at fs_hot; L 1 for matching")
a.mos("nl", "Mnb", 460, -360, 10, 1, 2, "rb", "rb", "vss", "vss", "matches Mna")

# rising side
a.mos("nl", "Mny", 760, -360, 40, 1, 8, "y", "rb", "vss", "vss", "4x Mnb: 25 uA at balance, 50 uA fully switched")
a.mos("nl", "Mmy", 1000, -360, 10, 1, 2, "gy", "ra", "vss", "vss", "1x Mna into the source's diode")
a.mos("p", "Mgy", 1000, -640, 12, 0.25, 3, "gy", "gy", "vdd", "vdd", "near weak inversion; L 0.25 keeps gy fast")
a.mos("p", "Mry", 760, -640, 96, 0.25, 24, "y", "gy", "vdd", "vdd", "8x Mgy: 50 uA at balance, twice the sink")
a.mos("p", "Mdy", 1240, -640, 4, 0.18, 4, "y", "y", "vdd", "vdd", "W4: a diode of W1 let the boosted tail latch the first-stage mirror at ss_hot")
a.mos("p", "Mty", 1480, -640, 48, 0.18, 48, "tail", "y", "vdd_tail", "vdd_tail", "12x Mdy: a rising boost of 5.5 to 6.6 at the five corners on the extracted core; L 0.18 leaks little at ff_hot")
a.mos("p", "Msy", 1720, -640, 60, 0.18, 60, "out", "y", "vdd", "vdd", "15x Mdy: the rising output must outrun the boosted tail")

# falling side
a.mos("nl", "Mnz", 1960, -360, 40, 1, 8, "z", "ra", "vss", "vss", "4x Mna: 25 uA at balance, 50 uA fully switched")
a.mos("nl", "Mmz", 2200, -360, 20, 1, 4, "gz", "rb", "vss", "vss", "2x Mnb: 12.5 uA, so that the source follows rb within the short falling imbalance")
a.mos("p", "Mgz", 2200, -640, 24, 0.25, 6, "gz", "gz", "vdd", "vdd", "W24 for twice the current of Mgy at the same density near weak inversion")
a.mos("p", "Mrz", 1960, -640, 64, 0.25, 16, "z", "gz", "vdd", "vdd", "8/3 x Mgz: 33 uA at balance, 1.33 times the sink; 1.5 left more dies short of falling boost, while 1.33 leaves a few dies in a hundred with Mtz on at rest")
a.mos("p", "Mdz", 2440, -640, 3, 0.18, 3, "z", "z", "vdd", "vdd", "W3 in three 1 um fingers like Mtz, so the ratio holds; pfet_01v8 because the lvt device leaks 0.12 uA per um at ff_hot with its gate at vdd")
a.mos("p", "Mtz", 2680, -640, 70, 0.18, 70, "tail", "z", "vdd_tail", "vdd_tail", "23x Mdz: a falling boost of 5.8 to 7.0 at the five corners on the extracted core; more overshoots at ff_hot")
a.write(os.path.join(HERE, "abias.sch"))

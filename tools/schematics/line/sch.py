"""Writes xschem schematics from device lists."""
FET_PINS = {'n': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
            'p': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)}}
JUNC = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0
        self.npin = 0

    def label(self, x, y, net, right):
        self.nlab += 1
        flip = 1 if right else 0
        self.lines.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} sig_type=std_logic lab={net}}}')

    def port(self, kind, net, x, y):
        self.npin += 1
        self.lines.append(f'C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.npin} lab={net}}}')

    def text(self, s, x, y, size=0.2):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def fet(self, name, kind, model, x, y, W, L, d, g, s, b, note):
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf=1\nmult=1\n{JUNC}\nmodel={model}\nspiceprefix=X\n}}')
        pins = FET_PINS[kind]
        for pin, net in (('d', d), ('g', g), ('s', s), ('b', b)):
            px, py = pins[pin]
            self.label(x + px, y + py, net, right=(pin != 'g'))
        self.text(note, x + 45, y + 40)

    def mim(self, name, x, y, W, L, top, bottom, note):
        self.lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}')
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)
        self.text(note, x + 45, y + 40)

    def res(self, name, model, x, y, L, plus, minus, body, note):
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1}}')
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)
        self.label(x - 20, y, body, right=False)
        self.text(note, x + 45, y + 40)

    def write(self, path):
        with open(path, 'w') as handle:
            handle.write('\n'.join(self.lines) + '\n')


def symbol(path, pins):
    """pins: list of (name, dir, side) in port order; side 'l' or 'r'."""
    left = [p for p in pins if p[2] == 'l']
    right = [p for p in pins if p[2] == 'r']
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {type=subcircuit',
           'format="@name @pinlist @symname"', 'template="name=x1"', '}', 'V {}', 'S {}', 'E {}',
           f'P 4 5 -60 -20 60 -20 60 {height - 20} -60 {height - 20} -60 -20 {{}}',
           f'T {{@symname}} -50 {height - 15} 0 0 0.25 0.25 {{}}', 'T {@name} -50 -35 0 0 0.25 0.25 {}']
    count = {'l': 0, 'r': 0}
    for name, direction, side in pins:
        y = 20 * count[side]
        count[side] += 1
        if side == 'l':
            out += [f'L 7 -80 {y} -60 {y} {{}}', f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}',
                    f'T {{{name}}} -55 {y - 5} 0 0 0.15 0.15 {{}}']
        else:
            out += [f'L 7 60 {y} 80 {y} {{}}', f'B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={name} dir={direction}}}',
                    f'T {{{name}}} 55 {y - 5} 0 1 0.15 0.15 {{}}']
    with open(path, 'w') as handle:
        handle.write('\n'.join(out) + '\n')

"""Writes an xschem schematic and symbol for a leaf cell from a device list."""
import sys

NMOS_T = '''name={name}
L={L}
W={W}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
'''
CAP_T = '''name={name}
W={W}
L={L}
MF=1
model=cap_mim_m3_1
spiceprefix=X
'''
PINS = {  # kit symbol pin offsets
    'nfet': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'pfet': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
    'cap': {'p': (0, -30), 'n': (0, 30)},
}


def sym_pins(sym):
    pins = []
    for line in open(f'xschem/{sym}'):
        if line.startswith('B 5 '):
            x0, y0, x1, y1 = map(float, line.split()[2:6])
            pins.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return [(int(px) if px == int(px) else px, int(py) if py == int(py) else py) for px, py in pins]


def build(cell, ports, devices, texts=(), columns=6, sym_extra=''):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    label = 0
    for i, (kind, port) in enumerate(ports):
        sym = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[kind]
        out.append(f'C {{devices/{sym}.sym}} -200 {-40 * i - 100} 0 0 {{name=p{i + 1} lab={port}}}')
    for i, dev in enumerate(devices):
        x = 260 * (i % columns) + 100
        y = -220 * (i // columns) - 100
        kind = dev['kind']
        if kind == 'sub':
            out.append(f'C {{{dev["sym"]}}} {x} {y} 0 0 {{name={dev["name"]}}}')
            for (px, py), net in zip(sym_pins(dev['sym']), dev['pins']):
                label += 1
                flip = 0 if px < 0 else 1
                out.append(f'C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} '
                           f'{{name=l{label} sig_type=std_logic lab={net}}}')
            continue
        if kind in ('nfet', 'pfet'):
            model = dev.get('model', kind + '_01v8')
            body = NMOS_T.format(name=dev['name'], L=dev['L'], W=dev['W'], model=model)
            sym = f'sky130_fd_pr/{model}.sym'
        else:
            body = CAP_T.format(name=dev['name'], L=dev['L'], W=dev['W'])
            sym = 'sky130_fd_pr/cap_mim_m3_1.sym'
        out.append(f'C {{{sym}}} {x} {y} 0 0 {{{body}}}')
        for pin, (dx, dy) in PINS[kind].items():
            label += 1
            flip = 0 if pin == 'g' else 1
            out.append(f'C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} '
                       f'{{name=l{label} sig_type=std_logic lab={dev[pin]}}}')
        if dev.get('why'):
            out.append(f'T {{{dev["why"]}}} {x + 45} {y + 40} 0 0 0.2 0.2 {{}}')
    for j, text in enumerate(texts):
        out.append(f'T {{{text}}} -200 {60 + 30 * j} 0 0 0.3 0.3 {{}}')
    with open(f'xschem/{cell}.sch', 'w') as f:
        f.write('\n'.join(out) + '\n')

    height = 20 * max(sum(k != 'out' for k, _ in ports), sum(k == 'out' for k, _ in ports)) + 20
    sym = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n' + sym_extra + '}',
           'V {}', 'S {}', 'E {}',
           f'P 4 5 -60 -20 60 -20 60 {height - 20} -60 {height - 20} -60 -20 {{}}',
           f'T {{@symname}} -50 {height - 15} 0 0 0.25 0.25 {{}}',
           'T {@name} -50 -35 0 0 0.25 0.25 {}']
    sides = {'left': 0, 'right': 0}
    for kind, port in ports:
        side = 'right' if kind == 'out' else 'left'
        y = 20 * sides[side]
        sides[side] += 1
        if side == 'left':
            x0, x1, pin_x = -80, -60, -80
            txt = f'T {{{port}}} -55 {y - 5} 0 0 0.15 0.15 {{}}'
        else:
            x0, x1, pin_x = 60, 80, 80
            txt = f'T {{{port}}} 55 {y - 5} 0 1 0.15 0.15 {{}}'
        sym.append(f'L 7 {x0} {y} {x1} {y} {{}}')
        sym.append(f'B 5 {pin_x - 2.5} {y - 2.5} {pin_x + 2.5} {y + 2.5} {{name={port} dir={kind}}}')
        sym.append(txt)
    with open(f'xschem/{cell}.sym', 'w') as f:
        f.write('\n'.join(sym) + '\n')

import json
import os
import sys

from sch import Sheet, symbol

X = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', '..', 'xschem')

def write_stage(s):
    sh = Sheet()
    for kind, net in (('ipin', 'in'), ('opin', 'out'), ('ipin', 'b0'), ('ipin', 'b1'), ('ipin', 'pbias'),
                      ('ipin', 'nbias'), ('iopin', 'vdd'), ('iopin', 'vss')):
        sh.port(kind, net, -200, -100 - 40 * sh.npin)
    names = iter(range(1, 100))
    caps = iter(range(1, 100))
    for k, (a, y, x0) in enumerate((('in', 'mid', 0), ('mid', 'out', 900))):
        top = 'pup' if k == 0 else 'pdn'
        pnode, nnode = f'psrc{k + 1}', f'nsrc{k + 1}'
        sh.text(('FIRST' if k == 0 else 'SECOND') + ' STARVED INVERTER', x0, -760, 0.4)
        g = lambda key: s[key + str(k + 1)] if key + str(k + 1) in s else s[key]
        sh.fet(f'M{next(names)}', 'p', s['pmod'], x0 + 100, -600, g('wsp'), s['lsp'], pnode, 'pbias', 'vdd', 'vdd', g('note_sp'))
        sh.fet(f'M{next(names)}', 'p', 'pfet_01v8', x0 + 100, -450, g('wp'), s['lp'], y, a, pnode, 'vdd', g('note_p'))
        sh.fet(f'M{next(names)}', 'n', 'nfet_01v8', x0 + 100, -300, g('wn'), s['ln'], y, a, nnode, 'vss', g('note_n'))
        sh.fet(f'M{next(names)}', 'n', s['nmod'], x0 + 100, -150, g('wsn'), s['lsn'], nnode, 'nbias', 'vss', 'vss', g('note_sn'))
        sh.text('BAND CAPACITORS', x0 + 400, -760, 0.3)
        c, cb0, cb1 = s['cw1'] if k == 0 else s['cw2'], f'band0_{k + 1}', f'band1_{k + 1}'
        sh.mim(f'C{next(caps)}', x0 + 400, -600, c, c, y, cb0, g('note_c'))
        sh.mim(f'C{next(caps)}', x0 + 600, -600, c, c, y, cb1, 'half of the 2C step')
        sh.mim(f'C{next(caps)}', x0 + 750, -600, c, c, y, cb1, 'half of the 2C step')
        sh.fet(f'M{next(names)}', 'n', 'nfet_01v8', x0 + 400, -400, g('wsw'), 0.15, cb0, 'b0', 'vss', 'vss', s['note_sw'])
        sh.fet(f'M{next(names)}', 'n', 'nfet_01v8', x0 + 600, -400, 2 * g('wsw'), 0.15, cb1, 'b1', 'vss', 'vss', s['note_sw2'])
    sh.write(f'{X}/et_stage.sch')
    symbol(f'{X}/et_stage.sym', [('in', 'in', 'l'), ('out', 'out', 'r'), ('b0', 'in', 'l'), ('b1', 'in', 'l'),
                                 ('pbias', 'in', 'l'), ('nbias', 'in', 'l'), ('vdd', 'inout', 'l'), ('vss', 'inout', 'l')])

def write_bias(s):
    sh = Sheet()
    for kind, net in (('ipin', 'vctrl'), ('ipin', 'en'), ('opin', 'pbias'), ('opin', 'nbias'), ('iopin', 'vdd'), ('iopin', 'vss')):
        sh.port(kind, net, -200, -100 - 40 * sh.npin)
    sh.text('INPUT BRANCH', 0, -860, 0.4)
    sh.fet('M1', 'p', s['pmod'], 100, -700, s['wpd'], s['lsp'], 'pdiode', 'pbias', 'vdd', 'vdd', s['note_pd'])
    sh.fet('M2', 'p', 'pfet_01v8', 100, -550, s['wen'], 0.15, 'pbias', 'enb', 'pdiode', 'vdd', s['note_en'])
    sh.fet('M3', 'n', s['inmod'], 100, -400, s['win'], s['lin'], 'pbias', 'vctrl', 'vss', 'vss', s['note_in'])
    sh.text('MIRROR TO NBIAS', 500, -860, 0.4)
    sh.fet('M4', 'p', s['pmod'], 600, -700, s['wpd'], s['lsp'], 'nbias', 'pbias', 'vdd', 'vdd', s['note_pm'])
    sh.fet('M5', 'n', 'nfet_01v8', 600, -550, s['wen'], 0.15, 'nbias', 'en', 'ndiode', 'vss', s['note_en'])
    sh.fet('M6', 'n', s['nmod'], 600, -400, s['wnd'], s['lsn'], 'ndiode', 'nbias', 'vss', 'vss', s['note_nd'])
    sh.text('STANDBY PARKING', 1000, -860, 0.4)
    sh.fet('M7', 'p', 'pfet_01v8', 1100, -700, 1, 0.15, 'enb', 'en', 'vdd', 'vdd', 'logic, minimum')
    sh.fet('M8', 'n', 'nfet_01v8', 1100, -550, 1, 0.15, 'enb', 'en', 'vss', 'vss', 'logic, minimum')
    sh.fet('M9', 'n', 'nfet_01v8', 1100, -400, 1, 0.15, 'pbias', 'enb', 'vss', 'vss', 'holds pbias at vss in standby')
    sh.fet('M10', 'p', 'pfet_01v8', 1100, -250, 1, 0.15, 'nbias', 'en', 'vdd', 'vdd', 'holds nbias at vdd in standby')
    sh.write(f'{X}/et_bias.sch')
    symbol(f'{X}/et_bias.sym', [('vctrl', 'in', 'l'), ('en', 'in', 'l'), ('pbias', 'out', 'r'), ('nbias', 'out', 'r'),
                                ('vdd', 'inout', 'l'), ('vss', 'inout', 'l')])

if __name__ == '__main__':
    sizes = json.load(open(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), 'sizes.json')))
    write_stage(sizes)
    write_bias(sizes)

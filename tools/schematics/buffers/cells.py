import json
import os
import sys

from gen import build

LINE = json.load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'line', 'sizes.json')))


def n(name, d, g, s, W, L, why='', b='vss', model='nfet_01v8'):
    return dict(kind='nfet', name=name, d=d, g=g, s=s, b=b, W=W, L=L, why=why, model=model)


def p(name, d, g, s, W, L, why='', b='vdd', model='pfet_01v8'):
    return dict(kind='pfet', name=name, d=d, g=g, s=s, b=b, W=W, L=L, why=why, model=model)


def tapbuf():
    build('et_tapbuf', [('in', 'in'), ('out', 'out'), ('inout', 'vdd'), ('inout', 'vss')], [
        n('M1', 'mid', 'in', 'vss', 2, 0.3, 'line matching rule, slow input edge'),
        p('M2', 'mid', 'in', 'vdd', 4, 0.3, 'line matching rule, slow input edge'),
        n('M3', 'out', 'mid', 'vss', 2.5, 0.15, 'flop clock plus 150 um met2'),
        p('M4', 'out', 'mid', 'vdd', 7, 0.15, 'flop clock plus 150 um met2'),
    ], columns=2)


def saff():
    build('et_saff', [('in', 'clk'), ('in', 'd'), ('out', 'q'), ('out', 'qb'),
                      ('inout', 'vdd'), ('inout', 'vss')], [
        n('M1', 'db', 'd', 'vss', 0.5, 0.15, 'small load on d'),
        p('M2', 'db', 'd', 'vdd', 1, 0.15, 'small load on d'),
        n('M3', 'tail', 'clk', 'vss', 2, 0.15, 'clock load kept small'),
        n('M4', 'ia', 'd', 'tail', 2, 0.15, 'input pair'),
        n('M5', 'ib', 'db', 'tail', 2, 0.15, 'input pair'),
        n('M6', 'xa', 'xb', 'ia', 1.5, 0.15, 'regeneration'),
        n('M7', 'xb', 'xa', 'ib', 1.5, 0.15, 'regeneration'),
        p('M8', 'xa', 'xb', 'vdd', 1, 0.15, 'regeneration'),
        p('M9', 'xb', 'xa', 'vdd', 1, 0.15, 'regeneration'),
        p('M10', 'xa', 'clk', 'vdd', 0.6, 0.15, 'precharge'),
        p('M11', 'xb', 'clk', 'vdd', 0.6, 0.15, 'precharge'),
        p('M12', 'ia', 'clk', 'vdd', 0.42, 0.15, 'minimum, internal precharge'),
        p('M13', 'ib', 'clk', 'vdd', 0.42, 0.15, 'minimum, internal precharge'),
        p('M14', 'q', 'xa', 'vdd', 1.5, 0.15, 'SR latch, drives the output load'),
        p('M15', 'q', 'qb', 'vdd', 1.5, 0.15, 'SR latch, drives the output load'),
        n('M16', 'q', 'xa', 'na', 1.5, 0.15, 'SR latch, series pair'),
        n('M17', 'na', 'qb', 'vss', 1.5, 0.15, 'SR latch, series pair'),
        p('M18', 'qb', 'xb', 'vdd', 1.5, 0.15, 'SR latch, drives the output load'),
        p('M19', 'qb', 'q', 'vdd', 1.5, 0.15, 'SR latch, drives the output load'),
        n('M20', 'qb', 'xb', 'nb', 1.5, 0.15, 'SR latch, series pair'),
        n('M21', 'nb', 'q', 'vss', 1.5, 0.15, 'SR latch, series pair'),
    ], sym_extra='spice_sym_def="** et_saff is included from its own netlist"\n')



def nand2(name, out, a, b, wp=1, wn=1, why=''):
    return [p(f'{name}_pa', out, a, 'vdd', wp, 0.15, why), p(f'{name}_pb', out, b, 'vdd', wp, 0.15, why),
            n(f'{name}_na', out, a, f'{name}_x', wn, 0.15, why), n(f'{name}_nb', f'{name}_x', b, 'vss', wn, 0.15, why)]


def inv(name, out, a, wp=1, wn=0.5, why='', l=0.15):
    return [p(f'{name}_p', out, a, 'vdd', wp, l, why), n(f'{name}_n', out, a, 'vss', wn, l, why)]


def phasemon():
    ports = [('in', 'up'), ('in', 'dn'), ('in', 's3'), ('in', 's7'), ('in', 'open'), ('in', 'pbias'),
             ('in', 'nbias'), ('out', 'early'), ('out', 'inwin'), ('out', 'harmonic'),
             ('inout', 'vdd'), ('inout', 'vss')]
    devs = []
    devs += inv('Mclr', 'clear', 'open', 1, 0.5, 'small logic gate')
    # arbiter
    devs += nand2('Mga', 'ga', 'up', 'gb', 1, 1, 'arbiter, symmetric')
    devs += nand2('Mgb', 'gb', 'dn', 'ga', 1, 1, 'arbiter, symmetric')
    devs += [p('Mfu_p', 'win_up', 'ga', 'gb', 1, 0.15, 'metastability filter'),
             n('Mfu_n', 'win_up', 'ga', 'vss', 0.5, 0.15, 'metastability filter'),
             p('Mfd_p', 'win_dn', 'gb', 'ga', 1, 0.15, 'metastability filter'),
             n('Mfd_n', 'win_dn', 'gb', 'vss', 0.5, 0.15, 'metastability filter')]
    # NOR latch: e = NOR(win_up, clear, eb), eb = NOR(win_dn, e)
    devs += [p('Me_p1', 'e_1', 'win_up', 'vdd', 2, 0.15, 'series pull-up'),
             p('Me_p2', 'e_2', 'clear', 'e_1', 2, 0.15, 'series pull-up'),
             p('Me_p3', 'e', 'eb', 'e_2', 2, 0.15, 'series pull-up'),
             n('Me_n1', 'e', 'win_up', 'vss', 0.5, 0.15, 'small logic gate'),
             n('Me_n2', 'e', 'clear', 'vss', 0.5, 0.15, 'small logic gate'),
             n('Me_n3', 'e', 'eb', 'vss', 0.5, 0.15, 'small logic gate'),
             p('Meb_p1', 'eb_1', 'win_dn', 'vdd', 2, 0.15, 'series pull-up'),
             p('Meb_p2', 'eb', 'e', 'eb_1', 2, 0.15, 'series pull-up'),
             n('Meb_n1', 'eb', 'win_dn', 'vss', 0.5, 0.15, 'small logic gate'),
             n('Meb_n2', 'eb', 'e', 'vss', 0.5, 0.15, 'small logic gate')]
    devs += inv('Meo1', 'early_n', 'e', 1, 0.5, 'small logic gate')
    devs += inv('Meo2', 'early', 'early_n', 2, 1, 'drives the wire to the logic')
    # window: the second edge samples the first one delayed by a starved inverter
    devs += nand2('Mboth', 'both_n', 'up', 'dn', 1, 1, 'small logic gate')
    devs += inv('Mboth_i', 'both', 'both_n', 1, 0.5, 'small logic gate')
    devs += [p('Many_pa', 'any_1', 'up', 'vdd', 2, 0.15, 'series pull-up'),
             p('Many_pb', 'any_n', 'dn', 'any_1', 2, 0.15, 'series pull-up'),
             n('Many_na', 'any_n', 'up', 'vss', 0.5, 0.15, 'small logic gate'),
             n('Many_nb', 'any_n', 'dn', 'vss', 0.5, 0.15, 'small logic gate')]
    devs += [p('Mdp_s', 'dly_p', 'pbias', 'vdd', LINE['wsp1'], LINE['lsp'], 'copy of the stage starving device', model=LINE['pmod']),
             p('Mdp', 'dly', 'any_n', 'dly_p', LINE['wp1'], LINE['lp'], 'copy of the stage switching device'),
             n('Mdn', 'dly', 'any_n', 'dly_n', LINE['wn1'], LINE['ln'], 'copy of the stage switching device'),
             n('Mdn_s', 'dly_n', 'nbias', 'vss', LINE['wsn1'], LINE['lsn'], 'copy of the stage starving device', model=LINE['nmod']),
             dict(kind='cap', name='Cb0', p='dly', n='dly_c0', W=LINE['cw1'], L=LINE['cw1'], why='band 0 capacitor, switch off'),
             n('Msw0', 'dly_c0', 'vss', 'vss', LINE['wsw1'], 0.15, 'band switch held off'),
             dict(kind='cap', name='Cb1a', p='dly', n='dly_c1', W=LINE['cw1'], L=LINE['cw1'], why='band 1 capacitor, switch off'),
             dict(kind='cap', name='Cb1b', p='dly', n='dly_c1', W=LINE['cw1'], L=LINE['cw1'], why='band 1 capacitor, switch off'),
             n('Msw1', 'dly_c1', 'vss', 'vss', 2 * LINE['wsw1'], 0.15, 'band switch held off')]
    devs += inv('Mdl', 'dly_load', 'dly', 13, 6.5, 'load trim, sets delta above the logic overhead')
    devs += inv('Mdo1', 'dly_inv', 'dly', 2, 1, 'sharpens the delayed edge')
    devs.append(dict(kind='sub', name='xwin', sym='et_saff.sym',
                     pins=['both', 'dly_inv', 'hit', 'late', 'vdd', 'vss']))
    devs += nand2('Mwo', 'inwin_n', 'hit', 'open', 1, 1, 'small logic gate')
    devs += inv('Mwo_i', 'inwin', 'inwin_n', 2, 1, 'drives the wire to the logic')
    # harmonic pattern
    devs += inv('Ms3', 's3_n', 's3', 1, 0.5, 'small logic gate')
    devs += nand2('Mhm', 'harmonic', 's3_n', 's7', 2, 2, 'drives the wire to the logic')
    build('et_phasemon', ports, devs, columns=8)


if __name__ == '__main__':
    for name in sys.argv[1:]:
        globals()[name]()

#!/usr/bin/env python3
# Types out xschem/pp_testmux.sch and .sym: a regular sheet of label-connected devices.
# Run from the project root: python3 scripts/draw_testmux.py
import os

KIT_GEOMETRY = '''nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

# tail unit of the filter, as the vbn diode M6 of pp_bias; the vbn copy below must use the same device
TAIL_W = 4
TAIL_L = 1

lines = []
label_count = [0]


def label(x, y, net, flip=0):
    label_count[0] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} lab={net}}}')


def text(words, x, y, size=0.2):
    lines.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{}}')


def device(kind, name, x, y, width, length, drain, gate, source, body, mult=1, note=''):
    model = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
    geometry = KIT_GEOMETRY.replace('mult=1', f'mult={mult}')
    lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nW={width}\n'
                 f'{geometry}\nmodel={model}\nspiceprefix=X\n}}')
    if note:
        text(note, x + 60, y - 20)
    if kind == 'n':
        pins = [(x + 20, y - 30, drain), (x - 20, y, gate), (x + 20, y + 30, source), (x + 20, y, body)]
    else:
        pins = [(x + 20, y + 30, drain), (x - 20, y, gate), (x + 20, y - 30, source), (x + 20, y, body)]
    for px, py, net in pins:
        label(px, py, net, 1 if px > x else 0)


lines.append('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}')
text('analog test mux', 0, -300, 0.4)
text('sel 0 open, 1 outputs I, 2 outputs Q, 3 copies of vcm and vbn', 0, -260, 0.25)
text('typed out by scripts/draw_testmux.py', 0, -235, 0.15)

ports = [('ipin', 'sel0'), ('ipin', 'sel1'), ('iopin', 'out_i_p'), ('iopin', 'out_i_n'),
         ('iopin', 'out_q_p'), ('iopin', 'out_q_n'), ('iopin', 'vcm'), ('iopin', 'vbn'),
         ('iopin', 'atest_p'), ('iopin', 'atest_n'), ('iopin', 'vdd'), ('iopin', 'vss')]
for index, (kind, net) in enumerate(ports):
    lines.append(f'C {{{kind}.sym}} {40 + (index // 6) * 160} {-200 + 20 * (index % 6)} 0 0 '
                 f'{{name=p{index + 1} lab={net}}}')

# select inverters
text('select inverters', 0, -40, 0.3)
text('minimum size logic', 0, -15)
for index, (net, inverse) in enumerate([('sel0', 'sel0_b'), ('sel1', 'sel1_b')]):
    x = 100 + 300 * index
    device('p', f'MI{2 * index + 1}', x, 40, 0.84, 0.15, inverse, net, 'vdd', 'vdd')
    device('n', f'MI{2 * index + 2}', x, 140, 0.42, 0.15, inverse, net, 'vss', 'vss')

# decoder
text('2-to-4 decoder, one NOR2 per channel', 0, 240, 0.3)
text('series pfets twice as wide as the inverter pfet', 0, 265)
for index, (enable, first, second) in enumerate([('en1', 'sel0_b', 'sel1'), ('en2', 'sel0', 'sel1_b'),
                                                 ('en3', 'sel0_b', 'sel1_b')]):
    x = 100 + 400 * index
    middle = f'{enable}_mid'
    device('p', f'MD{4 * index + 1}', x, 340, 1.68, 0.15, middle, first, 'vdd', 'vdd')
    device('p', f'MD{4 * index + 2}', x, 440, 1.68, 0.15, enable, second, middle, 'vdd')
    device('n', f'MD{4 * index + 3}', x, 540, 0.42, 0.15, enable, first, 'vss', 'vss')
    device('n', f'MD{4 * index + 4}', x + 200, 540, 0.42, 0.15, enable, second, 'vss', 'vss')

# switches
text('differential switches to the test pins', 0, 640, 0.3)
text('pp_tgate: about 2.5 kOhm at tt, for DC and slow measurements into 2 pF', 0, 665)
switches = [('XS1', 'out_i_p', 'atest_p', 'en1'), ('XS2', 'out_i_n', 'atest_n', 'en1'),
            ('XS3', 'out_q_p', 'atest_p', 'en2'), ('XS4', 'out_q_n', 'atest_n', 'en2'),
            ('XS5', 'vcm_copy', 'atest_p', 'en3'), ('XS6', 'vbn_copy', 'atest_n', 'en3')]
for index, (name, a, b, enable) in enumerate(switches):
    x = 100 + 250 * index
    y = 780
    lines.append(f'C {{pp_tgate.sym}} {x} {y} 0 0 {{name={name}}}')
    label(x - 60, y, a, 0)
    label(x + 60, y, b, 1)
    label(x, y + 60, enable, 0)
    label(x - 20, y + 60, f'{name.lower()}_en_b', 0)
    label(x, y - 60, 'vdd', 0)
    label(x + 20, y + 60, 'vss', 1)

# copies of vcm and vbn for sel 3
text('copies of vcm and vbn, on only at sel 3', 0, 900, 0.3)
text('The pins never reach vcm or vbn. A tester pin of 100 pF, discharged or left at another level,', 0, 925)
text('would otherwise share its charge with the vcm decoupling and the tail gates of the whole filter.', 0, 945)

text('vbn copy: a tail unit at vbn mirrored into four tail units as a diode', 0, 990, 0.25)
text('reads 1 to 3 mV below vbn (testmux bench, corners and crossings), mostly the 10 MOhm meter on 4 I_t', 0, 1015)
device('n', 'MC1', 100, 1080, TAIL_W, TAIL_L, 'copy_sink', 'vbn', 'vss', 'vss',
       note='tail unit, the only load of this cell on vbn')
device('n', 'MC2', 100, 1220, 1, 0.15, 'copy_mirror', 'en3', 'copy_sink', 'vss',
       note='enable, in the drain so it does not move the copied current')
device('p', 'MC3', 500, 1080, 8, 4, 'copy_mirror', 'copy_mirror', 'vdd', 'vdd')
device('p', 'MC4', 500, 1220, 8, 4, 'vbn_copy', 'copy_mirror', 'vdd', 'vdd', mult=4,
       note='4 I_t, to charge the pin faster')
device('n', 'MC5', 900, 1080, TAIL_W, TAIL_L, 'vbn_copy', 'vbn_copy', 'vss', 'vss', mult=4,
       note='diode of tail units, so vbn_copy is the tail gate voltage at I_t')

text('vcm copy: unity-gain follower, its tail from vbn', 0, 1320, 0.25)
text('reads 4 to 9 mV below vcm (testmux bench), its finite loop gain and the meter', 0, 1345)
device('n', 'MF1', 100, 1400, 8, 1, 'follow_mirror', 'vcm', 'follow_tail', 'vss',
       note='wide pair, so its gate-source drop leaves the mirror side in saturation at ss, -40 C')
device('n', 'MF2', 500, 1400, 8, 1, 'vcm_copy', 'vcm_copy', 'follow_tail', 'vss')
device('p', 'MF3', 100, 1540, 16, 1, 'follow_mirror', 'follow_mirror', 'vdd', 'vdd',
       note='short and wide for a small source-gate drop')
device('p', 'MF4', 500, 1540, 16, 1, 'vcm_copy', 'follow_mirror', 'vdd', 'vdd')
device('n', 'MF5', 900, 1400, 1, 0.15, 'follow_tail', 'en3', 'follow_sink', 'vss', note='enable')
device('n', 'MF6', 900, 1540, TAIL_W, TAIL_L, 'follow_sink', 'vbn', 'vss', 'vss', mult=4,
       note='4 I_t tail')

symbol = '''v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
'''
for index, net in enumerate(
        ['out_i_p', 'out_i_n', 'out_q_p', 'out_q_n', 'vcm', 'vbn', 'sel0', 'sel1',
         'atest_p', 'atest_n', 'vdd', 'vss']):
    direction = 'in' if net.startswith('sel') else 'inout'
    if index < 8:
        y = -70 + 20 * index
        symbol += f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={direction}}}\nL 7 -80 {y} -60 {y} {{}}\n'
    else:
        y = -70 + 20 * (index - 8)
        symbol += f'B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={net} dir={direction}}}\nL 7 60 {y} 80 {y} {{}}\n'
symbol += 'T {@symname} -40 60 0 0 0.2 0.2 {}\nT {@name} -40 -100 0 0 0.2 0.2 {}\n'

folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'xschem')
with open(os.path.join(folder, 'pp_testmux.sch'), 'w') as handle:
    handle.write('\n'.join(lines) + '\n')
with open(os.path.join(folder, 'pp_testmux.sym'), 'w') as handle:
    handle.write(symbol)

# Types out xschem/pp_bias.sch: python3 scripts/draw_bias.py > xschem/pp_bias.sch
import sys

FET = '''C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
L={L}
W={W}
nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
'''
RES = '''C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
model=res_high_po
spiceprefix=X
mult={mult}}}
'''
CAP = '''C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}
'''
out = []
label_count = [0]

def lab(x, y, net, right=True):
    label_count[0] += 1
    flip = '0 1' if right else '0 0'
    out.append(f'C {{lab_pin.sym}} {x} {y} {flip} {{name=l{label_count[0]} lab={net}}}\n')

def text(x, y, s, size=0.2):
    out.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}\n')

def fet(model, name, x, y, W, L, mult, d, g, s, b, note=None):
    out.append(FET.format(model=model, name=name, x=x, y=y, W=W, L=L, mult=mult))
    if model.startswith('n'):
        lab(x + 20, y - 30, d); lab(x - 20, y, g, right=False); lab(x + 20, y + 30, s); lab(x + 20, y, b)
    else:
        lab(x + 20, y + 30, d); lab(x - 20, y, g, right=False); lab(x + 20, y - 30, s); lab(x + 20, y, b)
    if note:
        text(x + 60, y - 20, note)

def res(name, x, y, W, L, p, m, b='vss', note=None, mult=1):
    out.append(RES.format(name=name, x=x, y=y, W=W, L=L, mult=mult))
    lab(x, y - 30, p); lab(x, y + 30, m); lab(x - 20, y, b, right=False)
    if note:
        text(x + 60, y - 20, note)

def cap(name, x, y, W, L, c0, c1, note=None):
    out.append(CAP.format(name=name, x=x, y=y, W=W, L=L))
    lab(x, y - 30, c0); lab(x, y + 30, c1)
    if note:
        text(x + 60, y - 20, note)

P = dict(a.split('=') for a in sys.argv[1:])
g = lambda k, d: P.get(k, d)

out.append('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
text(0, -420, 'constant-gm bias with trimmed resistor, start-up and vcm replica', 0.4)
text(0, -380, 'typed out by scripts/draw_bias.py', 0.15)
pins = [('ipin', 'trim0'), ('ipin', 'trim1'), ('ipin', 'trim2'), ('ipin', 'trim3'),
        ('opin', 'vbn'), ('opin', 'vbp'), ('opin', 'vcm'), ('iopin', 'vdd'), ('iopin', 'vss')]
for i, (kind, net) in enumerate(pins):
    out.append(f'C {{{kind}.sym}} 40 {-360 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}\n')

pl = g('pl', '4'); pw = g('pw', '8')
# core
text(0, -100, 'beta-multiplier core', 0.3)
n1 = int(g('n1', '2'))
fet('nfet_01v8', 'M1', 100, 100, 1, 2, n1, 'ng', 'ng', 'vss', 'vss', 'two pair devices at I_t each, for matching')
fet('nfet_01v8', 'M2', 100, 260, 1, 2, 4 * n1, 'nd', 'ng', 'rtop', 'vss', 'K = 4')
fet('pfet_01v8', 'M3', 400, 100, pw, pl, n1, 'nd', 'nd', 'vdd', 'vdd', 'same unit as M4')
fet('pfet_01v8', 'M4', 400, 260, pw, pl, n1, 'ng', 'nd', 'vdd', 'vdd', 'mirror unit: the load device at I_t')

# trimmed resistor
text(0, 420, 'R = (33 - code) units of res_high_po', 0.3)
rl = g('rl', '3.4'); rw = g('rw', '1')
res('RF[17:0]', 100, 500, rw, rl, 'rtop,f[16:0]', 'f[16:0],s8', mult=n1, note='fixed 18 units')
res('R8[7:0]', 300, 500, rw, rl, 's8,e[6:0]', 'e[6:0],s4', mult=n1, note='8 units')
res('R4[3:0]', 500, 500, rw, rl, 's4,d[2:0]', 'd[2:0],s2', mult=n1, note='4 units')
res('R2[1:0]', 700, 500, rw, rl, 's2,c[0]', 'c[0],s1', mult=n1, note='2 units')
res('R1', 900, 500, rw, rl, 's1', 'vss', note='unit: two in parallel, L sets I_t at code 9', mult=n1)
sw = g('sw', '20')
fet('nfet_01v8', 'MT3', 300, 700, sw, 0.15, 1, 's8', 'trim3', 's4', 'vss', 'as MT0')
fet('nfet_01v8', 'MT2', 500, 700, sw, 0.15, 1, 's4', 'trim2', 's2', 'vss', 'as MT0')
fet('nfet_01v8', 'MT1', 700, 700, sw, 0.15, 1, 's2', 'trim1', 's1', 'vss', 'as MT0')
fet('nfet_01v8', 'MT0', 900, 700, sw, 0.15, 1, 's1', 'trim0', 'vss', 'vss',
    'wide, so its on-resistance is small beside a unit')

# start-up
text(700, -100, 'start-up', 0.3)
fet('pfet_01v8', 'MS1', 800, 20, g('suw', '0.42'), g('sul', '4'), 1, 'su', 'ng', 'vdd', 'vdd',
    'weak, and off once ng is up')
fet('nfet_01v8', 'MS2', 800, 140, g('dtw', '2'), g('dtl', '0.5'), 1, 'su', 'ng', 'vss', 'vss', 'outweighs MS1 well before ng is up')
fet('nfet_01v8', 'MS3', 800, 260, g('injw', '4'), g('injl', '0.5'), 1, 'nd', 'su', 'vss', 'vss',
    'pulls the PMOS gates down while the core is off')

# vbn
text(1200, -100, 'vbn', 0.3)
nn = g('nn', '4')
fet('pfet_01v8', 'M5', 1300, 20, pw, pl, nn, 'vbn', 'nd', 'vdd', 'vdd', '4 I_t')
fet('nfet_01v8', 'M6', 1300, 180, 2, 4, nn, 'vbn', 'vbn', 'vss', 'vss',
    'tail device copies at 4 I_t, to charge the heavy tail gate load quickly')

# vbp
text(1700, -100, 'vbp', 0.3)
npn = g('np', '7')
fet('nfet_01v8', 'M7', 1800, 180, g('sinkw', '2.10'), 4, npn, 'vbp', 'vbn', 'vss', 'vss',
    'W 2.26 against 2, so the loads carry 1.15 I_t with their drains at vcm')
fet('pfet_01v8', 'M8', 1800, 20, 8, 4, npn, 'vbp', 'vbp', 'vdd', 'vdd', 'load device copies, drive for about 40 pF of load gates')

if g('kick', '1') == '1':
    text(1700, 800, 'vbp slew boost', 0.3)
    fet('pfet_01v8', 'MQ', 1800, 900, 8, 4, 1, 'kj', 'vbp', 'vdd', 'vdd', 'load copy, conducts only once vbp is near its final value')
    fet('nfet_01v8', 'MJ', 1800, 1020, g('mjw', '0.5'), g('mjl', '8'), 1, 'kj', 'vbn', 'vss', 'vss', 'small sink, so kj goes high well before vbp settles')
    fet('pfet_01v8', 'MI1', 2300, 900, 0.42, 0.5, 1, 'kg', 'kj', 'vdd', 'vdd', 'inverter')
    fet('nfet_01v8', 'MI2', 2300, 1020, 0.42, 0.5, 1, 'kg', 'kj', 'vss', 'vss', 'inverter')
    fet('nfet_01v8', 'MK', 2300, 1140, g('mkw', '1'), 0.5, 1, 'vbp', 'kg', 'vss', 'vss', 'pulls vbp down from vdd at power-up, then off')

# vcm
text(2200, -100, 'vcm', 0.3)
nc = g('nc', '2')
fet('pfet_01v8', 'M9', 2300, 20, pw, pl, g('ncp', '2'), 'vcm', 'nd', 'vdd', 'vdd', '2 I_t, a small part of it goes to the divider')
fet('nfet_01v8', 'M10', 2300, 180, 1, 2, nc, 'vcm', 'vcm', 'vs', 'vss', 'pair replica, source at the tail voltage of the cells')
fet('nfet_01v8', 'M11', 2300, 340, 2, 4, nc, 'vs', 'vg', 'vss', 'vss',
    'tail replica with its gate on the divider, so vcm = vgs(I_t) / 0.629')
ra = int(g('ra', '13')); rb = int(g('rb', '22')); dl = g('dl', '61'); dw = g('dw', '0.35')
res(f'RA[{ra - 1}:0]', 2600, 180, dw, dl, f'vcm,a[{ra - 2}:0]', f'a[{ra - 2}:0],vg', note='13 units: vcm about 70 mV below 15 units, which the loads need at ss, 85 C, code 15')
res(f'RB[{rb - 1}:0]', 2600, 340, dw, dl, f'vg,b[{rb - 2}:0]', f'b[{rb - 2}:0],vss',
    note='22 of 35 units, 2.1 Mohm in all')
cw = g('cw', '10')
cap('CA', 2800, 180, cw, cw, 'vcm', 'vg', note='cancels the divider pole at vg')
sys.stdout.write(''.join(out))

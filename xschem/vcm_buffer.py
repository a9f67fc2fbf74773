from sheet import Sheet

s = Sheet("vcm_buffer")
for i, (kind, net) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('opin', 'vcm'), ('ipin', 'fb'), ('iopin', 'ibias')]):
    s.port(kind, net, -700, -400 + 20 * i)

# divider and filter
s.text('filtered divider', -700, -250, 0.3)
top = ['vdd', 'dt1', 'dt2', 'dt3', 'div']
bot = ['div', 'db1', 'db2', 'db3', 'vss']
flt = ['div', 'df1', 'df2', 'df3', 'mid']
last = ['mid', 'dg1', 'dg2', 'dg3', 'ref']
for i in range(4):
    s.rhigh(f'RT{i + 1}', -700, -150 + 100 * i, '0.5e-6', '279e-6', p=top[i], m=top[i + 1], note='rhigh, rppd would be 6.4 mm a leg' if i == 0 else None)
    s.rhigh(f'RB{i + 1}', -550, -150 + 100 * i, '0.5e-6', '279e-6', p=bot[i], m=bot[i + 1])
    s.rhigh(f'RF{i + 1}', -400, -150 + 100 * i, '0.5e-6', '279e-6', p=flt[i], m=flt[i + 1])
    s.rhigh(f'RG{i + 1}', -250, -150 + 100 * i, '0.5e-6', '279e-6', p=last[i], m=last[i + 1])
s.mim('CA', -700, 300, '89e-6', '89e-6', p='div', m='vss', note='first pole near 8 khz')
s.mim('CF', -550, 300, '63e-6', '63e-6', p='mid', m='vss', note='second pole near 8 khz')
s.mim('CG', -400, 300, '44.7e-6', '44.7e-6', p='ref', m='vss', note='third pole near 16 khz, rhigh drops 17% at 105 c')

# bias mirror
s.text('bias mirror', 100, -250, 0.3)
s.pmos('MB', 100, -150, '2e-6', '4e-6', 1, d='ibias', g='ibias', s='vdd', b='vdd', note='diode for 1 ua')
s.rhigh('RN', 100, -50, '0.5e-6', '169e-6', p='ibias', m='pbias', note='bias noise filter, 500 kohm')
s.mim('CN', 200, -50, '44.7e-6', '44.7e-6', p='vdd', m='pbias', note='pole near 100 khz')
s.pmos('MT', 300, -150, '12e-6', '4e-6', 6, d='tail', g='pbias', s='vdd', b='vdd', note='tail, 6 units')
s.pmos('M7', 500, -150, '36e-6', '4e-6', 18, d='vcm', g='pbias', s='vdd', b='vdd', note='second stage load, 18 units for 1/gm6 near 2 kohm at 2 mhz')

# input pair and mirror load
s.text('input stage', 100, 0, 0.3)
s.pmos('M1', 100, 100, '40e-6', '1e-6', 4, d='n1', g='fb', s='tail', b='tail', note='weak inversion for noise')
s.pmos('M2', 300, 100, '40e-6', '1e-6', 4, d='out1', g='ref', s='tail', b='tail', note='matches m1')
s.nmos('M3', 100, 250, '1e-6', '4e-6', 1, d='n1', g='n1', s='vss', b='vss', note='low gm load')
s.nmos('M4', 300, 250, '1e-6', '4e-6', 1, d='out1', g='n1', s='vss', b='vss', note='matches m3')

# output stage and compensation
s.text('output stage', 500, 0, 0.3)
s.nmos('M6', 500, 250, '80e-6', '2e-6', 8, d='vcm', g='out1', s='vss', b='vss', note='gm well above the pair for p2, and vcm stiff against the outputs\' loads')
s.rppd('RZ', 700, 100, '0.5e-6', '19e-6', p='out1', m='zc', note='10 kohm, zero above crossover')
s.mim('CC', 700, 250, '44.7e-6', '44.7e-6', p='zc', m='vcm', note='3 pf miller')

s.text('wire load estimate', 100, 400, 0.2)
for i, net in enumerate(['tail', 'n1', 'out1', 'zc', 'ibias', 'pbias']):
    s.wire_load(f'CW{i + 1}', 100 + 100 * i, 500, net)

s.write()

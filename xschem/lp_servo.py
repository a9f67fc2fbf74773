from sheet import Sheet

s = Sheet("lp_servo")
for i, (kind, net) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'sense'), ('opin', 'inject'), ('ipin', 'vcm'), ('iopin', 'ibias')]):
    s.port(kind, net, -1100, -500 + 20 * i)

# bias and power-up timer
s.text('bias and power-up timer', -1000, -550, 0.3)
s.pmos('MB', -1000, -400, '2e-6', '10e-6', 1, d='ibias', g='ibias', s='vdd', b='vdd', note='diode for 0.5 ua')
s.pmos('MTM', -800, -400, '1e-6', '62e-6', 1, d='tq', g='ibias', s='vdd', b='vdd', note='40 na ramps tm at 7 v/ms')
s.pmos('MTU', -600, -400, '0.3e-6', '750e-6', 1, d='tm', g='ibias', s='vdd', b='vdd', note='1 na ends the decay and holds tm at vdd')
s.pmos('MD', -800, -250, '1e-6', '4e-6', 1, d='tm', g='tm', s='tq', b='vdd', note='a quarter of msi')
s.mim('CTM', -800, 200, '63e-6', '63e-6', p='tm', m='vss', note='6 pf')
s.text('msi copies the current that charges ctm, so the fast tail fades as 1/t, slowly enough for the m3 mirror to follow', -1000, 350, 0.15)

# integrator
s.text('integrator', 0, -550, 0.3)
s.pmos('MT', 0, -400, '0.4e-6', '250e-6', 1, d='t1', g='ibias', s='vdd', b='vdd', note='4 na tail, 2 na a side stays above leakage')
s.pmos('MFI', 200, -400, '2e-6', '10e-6', 1, d='fi', g='ibias', s='vdd', b='vdd', note='0.5 ua power-up tail slews y in 100 us')
s.pmos('MSI', 200, -250, '1e-6', '1e-6', 1, d='t1', g='tm', s='fi', b='vdd', note='four times md')
s.pmos('M1', 0, -100, '6e-6', '10e-6', 1, d='d1', g='sense', s='t1', b='t1', note='60 um2 for offset')
s.pmos('M2', 400, -100, '6e-6', '10e-6', 1, d='y', g='vcm', s='t1', b='t1', note='matches m1')
s.nmos('M3', 0, 200, '1e-6', '40e-6', 1, d='d1', g='d1', s='vss', b='vss', note='low gm load for offset')
s.nmos('M4', 400, 200, '1e-6', '40e-6', 1, d='y', g='d1', s='vss', b='vss', note='matches m3')
s.rhigh('RZ', 600, 50, '0.5e-6', '300e-6', p='y', m='ci', note='820 kohm, the power-up mode takes its proportional gain here')
s.mim('CI', 600, 200, '163e-6', '163e-6', p='ci', m='vss', note='40 pf')

# proportional path
s.text('proportional path', 800, -550, 0.3)
s.pmos('MTP', 800, -400, '0.5e-6', '280e-6', 1, d='tp', g='ibias', s='vdd', b='vdd', note='4 na tail sets the normal crossover')
s.pmos('MP1', 800, -100, '2e-6', '4e-6', 1, d='inject', g='sense', s='tp', b='tp', note='its offset is integrated out')
s.pmos('MP2', 1200, -100, '2e-6', '4e-6', 1, d='pd', g='vcm', s='tp', b='tp', note='matches mp1')
s.nmos('MPN1', 800, 200, '1e-6', '20e-6', 1, d='inject', g='pd', s='vss', b='vss', note='mirror load')
s.nmos('MPN2', 1200, 200, '1e-6', '20e-6', 1, d='pd', g='pd', s='vss', b='vss', note='matches mpn1')

# output
s.text('output', 1400, -550, 0.3)
s.pmos('MQ', 1400, -400, '3e-6', '10e-6', 1, d='inject', g='ibias', s='vdd', b='vdd', note='0.75 ua standing, about four sigma of the offset current at x')
s.nmos('MO', 1400, 200, '2e-6', '8e-6', 1, d='inject', g='y', s='so', b='vss', note='sinks 0 to 1.5 ua')
s.rhigh('RS', 1400, 350, '0.5e-6', '190e-6', p='so', m='vss', note='520 kohm holds gm near 1.5 us over the range')

s.text('wire load estimate', 0, 400, 0.2)
for i, net in enumerate(['t1', 'd1', 'y', 'ci', 'tp', 'pd', 'fi', 'tm', 'tq', 'ibias', 'so']):
    s.wire_load(f'CW{i + 1}', 100 * i, 500, net)

s.write()

from sheet import Sheet

s = Sheet("lp_servo")
for i, (kind, net) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'sense'), ('opin', 'inject'), ('ipin', 'vcm'), ('iopin', 'ibias')]):
    s.port(kind, net, -400, -400 + 20 * i)

# bias
s.text('bias mirror', -400, -250, 0.3)
s.pmos('MB', -400, -150, '2e-6', '4e-6', 1, d='ibias', g='ibias', s='vdd', b='vdd', note='diode for 0.5 ua')
s.pmos('MT', -200, -150, '4e-6', '4e-6', 2, d='t1', g='ibias', s='vdd', b='vdd', note='input tail, 1 ua')
s.pmos('MS', -400, 0, '0.5e-6', '20e-6', 1, d='ns', g='ibias', s='vdd', b='vdd', note='about 28 na')
s.nmos('MN1', -400, 150, '10e-6', '1e-6', 1, d='ns', g='ns', s='vss', b='vss', note='weak inversion reference')
s.nmos('MN2', -200, 150, '0.5e-6', '50e-6', 1, d='t2', g='ns', s='vss', b='vss', note='integrator tail near 90 pa')

# input stage
s.text('input stage', 0, -250, 0.3)
s.pmos('M1', 0, -150, '15e-6', '4e-6', 3, d='d1', g='sense', s='t1', b='t1', note='60 um2 for offset')
s.pmos('M2', 200, -150, '15e-6', '4e-6', 3, d='d2', g='vcm', s='t1', b='t1', note='matches m1')
s.nmos('M3', 0, 0, '1e-6', '40e-6', 1, d='d1', g='d1', s='vss', b='vss', note='long diode sets gain near 5')
s.nmos('M4', 200, 0, '1e-6', '40e-6', 1, d='d2', g='d2', s='vss', b='vss', note='matches m3')

# integrator
s.text('integrator', 400, -250, 0.3)
s.pmos('M7', 400, -150, '2e-6', '32e-6', 1, d='m6d', g='m6d', s='vdd', b='vdd', note='narrow drains for low leakage at 105 c')
s.pmos('M8', 600, -150, '2e-6', '32e-6', 1, d='y', g='m6d', s='vdd', b='vdd', note='matches m7')
s.nmos('M6', 400, 0, '4e-6', '16e-6', 1, d='m6d', g='d2', s='t2', b='vss', note='weak inversion, 64 um2')
s.nmos('M5', 600, 0, '4e-6', '16e-6', 1, d='y', g='d1', s='t2', b='vss', note='matches m6')
s.mim('CI', 800, 0, '81.6e-6', '81.6e-6', p='y', m='vss', note='10 pf integrator')
s.mim('CFF', 800, -150, '10.5e-6', '10.5e-6', p='d2', m='y', note='proportional path, 0.17 pf')

# output
s.text('output', 1000, -250, 0.3)
s.pmos('MQ', 1000, -150, '6e-6', '4e-6', 3, d='inject', g='ibias', s='vdd', b='vdd', note='standing 1.5 ua covers -0.5 ua at half bias')
s.nmos('MO', 1000, 0, '1.5e-6', '40e-6', 1, d='inject', g='y', s='vss', b='vss', note='long channel keeps g2 near 3 us')

s.text('wire load estimate', 0, 150, 0.2)
for i, net in enumerate(['t1', 'd1', 'd2', 't2', 'm6d', 'ns', 'ibias']):
    s.wire_load(f'CW{i + 1}', 0 + 100 * i, 250, net)

s.write()

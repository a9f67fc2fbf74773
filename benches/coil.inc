* sense coil: 100 uH with a Q of 20 at 500 kHz, resonated, driven through 10 kohm, low side at vss
.subckt coil drive out
rsource drive out 10k
ltank out tap 100u
rloss tap 0 15.7
ctank out 0 1.013n
.ends coil

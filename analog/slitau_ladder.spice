* Slitau charging ladder, one branch: rhigh segments of 32 down to 1 unit from t0 (sense) to t6 (ex)
.subckt slitau_ladder t0 t1 t2 t3 t4 t5 t6 vss
* w 1.5u for branch matching at the low lock codes; l from R = 106 Ohm + 957.75 Ohm/um at typ,
* so that each segment is its number of 23 kOhm units
* The MSB sits at the sense end. A closed switch there would merge the tap capacitance of every
* closed switch above it into the sense node, so the small sensors, which run at codes of 32 and
* more, see no step in node capacitance at the 31/32 carry.
XR5 t0 t1 vss rhigh w=1.5e-6 l=768.37e-6
XR4 t1 t2 vss rhigh w=1.5e-6 l=384.12e-6
XR3 t2 t3 vss rhigh w=1.5e-6 l=192.0e-6
XR2 t3 t4 vss rhigh w=1.5e-6 l=95.95e-6
XR1 t4 t5 vss rhigh w=1.5e-6 l=47.92e-6
XR0 t5 t6 vss rhigh w=1.5e-6 l=23.905e-6

* tap wires to the switch array in the core
Cw1 t1 vss 8f
Cw2 t2 vss 8f
Cw3 t3 vss 8f
Cw4 t4 vss 8f
Cw5 t5 vss 8f
.ends

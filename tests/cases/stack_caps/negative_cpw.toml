# M3 with a negative p-well capacitance
f0 = 2.45e9
r_load = 100.0

[M1]
gm = 60e-3
cgs = 470e-15
cgd = 130e-15

[M2]
gm = 45e-3
gds = 1.5e-3
cgs = 430e-15
cgd = 130e-15
cdb = 60e-15
cpw = 430e-15
cns = 60e-15

[M3]
gm = 45e-3
gds = 1.5e-3
cgs = 430e-15
cgd = 130e-15
cdb = 60e-15
cpw = -430e-15
cns = 60e-15

[capacitors]
c2 = 2.0e-12
c3 = 1.0e-12
cds2 = 0.0
cds3 = 0.3e-12

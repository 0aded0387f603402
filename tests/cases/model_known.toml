# Known model parameters for the fit tests, near the tt fit of the reference.
# Synthetic block data are made from them by the model's own equations.

[pair]
dvt0 = -0.103
dvt1 = -1.14e-3
dvt2 = -2.2e-6
nf0  = 1.25
nf1  = -6.2e-4
isf0 = 1.9e-6
xf   = 0.8
na0  = 1.22
na1  = -1.5e-3
isa0 = 4.0e-8
xa   = 0.4
lam0 = 0.10
lam1 = -3.5e-4

[units]
u0  = 6.55e-9
xu  = 0.45
nt0 = 54.0
nt1 = -5e-4

[supply]
kv = 0.036
kd = -0.010
ku = 0.004
kn = -0.12

[smooth]
vth     = [1.0105, 8.5e-4, 1.0e-6, -3.5e-9, 0.0]
offset  = [8.7e-5, -5.2e-8, -1.0e-9]
vdd     = 1.8
idd     = 6.2e-6

[impedance]
rdc   = 98.0
fzero = 1.76e3
fpole = 4.2e5

[noise]
white   = 1.77e-12
flicker = 3.06e-10

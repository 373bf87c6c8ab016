* order stimulus, written by giliso/crossings.py (numpy seed 2026); do not edit
Vseed_primary seed_primary 0 pwl(0 0 51000p 0 51001p -4.8167e-06 51010p -4.8167e-06 51011p 0 51089p 0 51090p 1.4610e-06 51099p 1.4610e-06 51100p 0 1051000p 0 1051001p -1.1516e-05 1051010p -1.1516e-05 1051011p 0 1051089p 0 1051090p 8.4766e-06 1051099p 8.4766e-06 1051100p 0 2051000p 0 2051001p 3.8764e-06 2051010p 3.8764e-06 2051011p 0 2051089p 0 2051090p -1.7736e-06 2051099p -1.7736e-06 2051100p 0 3051000p 0 3051001p -1.8945e-06 3051010p -1.8945e-06 3051011p 0 3051089p 0 3051090p 1.8452e-06 3051099p 1.8452e-06 3051100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 51000p 0 51001p -1.4822e-06 51010p -1.4822e-06 51011p 0 51089p 0 51090p -1.2510e-06 51099p -1.2510e-06 51100p 0 1051000p 0 1051001p 3.9875e-06 1051010p 3.9875e-06 1051011p 0 1051089p 0 1051090p 2.8503e-06 1051099p 2.8503e-06 1051100p 0 2051000p 0 2051001p -3.5512e-07 2051010p -3.5512e-07 2051011p 0 2051089p 0 2051090p -4.7334e-07 2051099p -4.7334e-07 2051100p 0 3051000p 0 3051001p 8.9110e-07 3051010p 8.9110e-07 3051011p 0 3051089p 0 3051090p -3.4002e-06 3051099p -3.4002e-06 3051100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

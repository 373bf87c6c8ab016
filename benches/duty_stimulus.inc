* duty stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vseed_primary seed_primary 0 pwl(0 0 51000p 0 51001p -4.8167e-06 51010p -4.8167e-06 51011p 0 51089p 0 51090p 1.4610e-06 51099p 1.4610e-06 51100p 0 1051000p 0 1051001p -1.1516e-05 1051010p -1.1516e-05 1051011p 0 1051089p 0 1051090p 8.4766e-06 1051099p 8.4766e-06 1051100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 51000p 0 51001p 3.5347e-06 51010p 3.5347e-06 51011p 0 51089p 0 51090p -1.6173e-06 51099p -1.6173e-06 51100p 0 1051000p 0 1051001p -1.7275e-06 1051010p -1.7275e-06 1051011p 0 1051089p 0 1051090p 1.6825e-06 1051099p 1.6825e-06 1051100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

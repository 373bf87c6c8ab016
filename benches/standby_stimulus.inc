* standby stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vseed_primary seed_primary 0 pwl(0 0 1051000p 0 1051001p -4.8167e-06 1051010p -4.8167e-06 1051011p 0 1051089p 0 1051090p 1.4610e-06 1051099p 1.4610e-06 1051100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 1051000p 0 1051001p -1.0501e-05 1051010p -1.0501e-05 1051011p 0 1051089p 0 1051090p 7.7293e-06 1051099p 7.7293e-06 1051100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

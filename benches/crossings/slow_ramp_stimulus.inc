* slow_ramp stimulus, written by giliso/crossings.py (numpy seed 2026); do not edit
Vseed_primary seed_primary 0 pwl(0 0 101051000p 0 101051001p -4.8167e-06 101051010p -4.8167e-06 101051011p 0 101051089p 0 101051090p 1.4610e-06 101051099p 1.4610e-06 101051100p 0 102051000p 0 102051001p -1.1516e-05 102051010p -1.1516e-05 102051011p 0 102051089p 0 102051090p 8.4766e-06 102051099p 8.4766e-06 102051100p 0 103051000p 0 103051001p 3.8764e-06 103051010p 3.8764e-06 103051011p 0 103051089p 0 103051090p -1.7736e-06 103051099p -1.7736e-06 103051100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 101051000p 0 101051001p -1.7275e-06 101051010p -1.7275e-06 101051011p 0 101051089p 0 101051090p 1.6825e-06 101051099p 1.6825e-06 101051100p 0 102051000p 0 102051001p -1.4822e-06 102051010p -1.4822e-06 102051011p 0 102051089p 0 102051090p -1.2510e-06 102051099p -1.2510e-06 102051100p 0 103051000p 0 103051001p 3.9875e-06 103051010p 3.9875e-06 103051011p 0 103051089p 0 103051090p 2.8503e-06 103051099p 2.8503e-06 103051100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

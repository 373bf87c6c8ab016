* link stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vdata drive 0 pwl(0 0 2.0000e-07 0 2.0100e-07 {vdd} 6.0000e-07 {vdd} 6.0100e-07 0 9.0000e-07 0 9.0100e-07 {vdd} 1.0000e-06 {vdd} 1.0010e-06 0 1.2000e-06 0 1.2010e-06 {vdd} 1.4000e-06 {vdd} 1.4010e-06 0 1.5000e-06 0 1.5010e-06 {vdd} 1.6000e-06 {vdd} 1.6010e-06 0)
Vseed_primary seed_primary 0 pwl(0 0 201000p 0 201001p -4.8167e-06 201010p -4.8167e-06 201011p 0 201089p 0 201090p 1.4610e-06 201099p 1.4610e-06 201100p 0 901000p 0 901001p -1.1516e-05 901010p -1.1516e-05 901011p 0 901089p 0 901090p 8.4766e-06 901099p 8.4766e-06 901100p 0 1201000p 0 1201001p 3.8764e-06 1201010p 3.8764e-06 1201011p 0 1201089p 0 1201090p -1.7736e-06 1201099p -1.7736e-06 1201100p 0 1501000p 0 1501001p -1.8945e-06 1501010p -1.8945e-06 1501011p 0 1501089p 0 1501090p 1.8452e-06 1501099p 1.8452e-06 1501100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 201000p 0 201001p -1.4822e-06 201010p -1.4822e-06 201011p 0 201089p 0 201090p -1.2510e-06 201099p -1.2510e-06 201100p 0 901000p 0 901001p 3.9875e-06 901010p 3.9875e-06 901011p 0 901089p 0 901090p 2.8503e-06 901099p 2.8503e-06 901100p 0 1201000p 0 1201001p -3.5512e-07 1201010p -3.5512e-07 1201011p 0 1201089p 0 1201090p -4.7334e-07 1201099p -4.7334e-07 1201100p 0 1501000p 0 1501001p 8.9110e-07 1501010p 8.9110e-07 1501011p 0 1501089p 0 1501090p -3.4002e-06 1501099p -3.4002e-06 1501100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

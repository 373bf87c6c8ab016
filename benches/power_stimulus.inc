* power stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vdata drive 0 pwl(0 0 2.0000e-07 0 2.0100e-07 {vdd} 3.0000e-07 {vdd} 3.0100e-07 0 4.0000e-07 0 4.0100e-07 {vdd} 5.0000e-07 {vdd} 5.0100e-07 0 6.0000e-07 0 6.0100e-07 {vdd} 7.0000e-07 {vdd} 7.0100e-07 0 8.0000e-07 0 8.0100e-07 {vdd} 9.0000e-07 {vdd} 9.0100e-07 0 1.0000e-06 0 1.0010e-06 {vdd} 1.1000e-06 {vdd} 1.1010e-06 0 1.2000e-06 0 1.2010e-06 {vdd} 1.3000e-06 {vdd} 1.3010e-06 0)
Vseed_primary seed_primary 0 pwl(0 0 201000p 0 201001p -4.8167e-06 201010p -4.8167e-06 201011p 0 201089p 0 201090p 1.4610e-06 201099p 1.4610e-06 201100p 0 401000p 0 401001p -1.1516e-05 401010p -1.1516e-05 401011p 0 401089p 0 401090p 8.4766e-06 401099p 8.4766e-06 401100p 0 601000p 0 601001p 3.8764e-06 601010p 3.8764e-06 601011p 0 601089p 0 601090p -1.7736e-06 601099p -1.7736e-06 601100p 0 801000p 0 801001p -1.8945e-06 801010p -1.8945e-06 801011p 0 801089p 0 801090p 1.8452e-06 801099p 1.8452e-06 801100p 0 1001000p 0 1001001p -1.6255e-06 1001010p -1.6255e-06 1001011p 0 1001089p 0 1001090p -1.3720e-06 1001099p -1.3720e-06 1001100p 0 1201000p 0 1201001p 4.3730e-06 1201010p 4.3730e-06 1201011p 0 1201089p 0 1201090p 3.1258e-06 1201099p 3.1258e-06 1201100p 0)
Vseed_secondary seed_secondary 0 pwl(0 0 201000p 0 201001p -3.5512e-07 201010p -3.5512e-07 201011p 0 201089p 0 201090p -4.7334e-07 201099p -4.7334e-07 201100p 0 401000p 0 401001p 8.9110e-07 401010p 8.9110e-07 401011p 0 401089p 0 401090p -3.4002e-06 401099p -3.4002e-06 401100p 0 601000p 0 601001p -2.2358e-06 601010p -2.2358e-06 601011p 0 601089p 0 601090p 3.0361e-06 601099p 3.0361e-06 601100p 0 801000p 0 801001p -7.2257e-07 801010p -7.2257e-07 801011p 0 801089p 0 801090p -7.6111e-06 801099p -7.6111e-06 801100p 0 1001000p 0 1001001p -2.6430e-06 1001010p -2.6430e-06 1001011p 0 1001089p 0 1001090p 3.6362e-06 1001099p 3.6362e-06 1001100p 0 1201000p 0 1201001p -1.2863e-06 1201010p -1.2863e-06 1201011p 0 1201089p 0 1201090p -8.2363e-07 1201099p -8.2363e-07 1201100p 0)
Bseed_primary ln lp i = v(seed_primary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)
Bseed_secondary sn sp i = v(seed_secondary) * {seed_scale} * sqrt((temper + 273.15) / 300.15)

* link stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vdata drive 0 pwl(0 0 2.0000e-07 0 2.0100e-07 {vdd} 6.0000e-07 {vdd} 6.0100e-07 0 9.0000e-07 0 9.0100e-07 {vdd} 1.0000e-06 {vdd} 1.0010e-06 0 1.2000e-06 0 1.2010e-06 {vdd} 1.4000e-06 {vdd} 1.4010e-06 0 1.5000e-06 0 1.5010e-06 {vdd} 1.6000e-06 {vdd} 1.6010e-06 0)
Iseedp ln lp pwl(0 0 2.01000e-07 0 2.01001e-07 {seed_scale*-4.8155e-06} 2.01010e-07 {seed_scale*-4.8155e-06} 2.01011e-07 0 2.01089e-07 0 2.01090e-07 {seed_scale*1.4606e-06} 2.01099e-07 {seed_scale*1.4606e-06} 2.01100e-07 0 9.01000e-07 0 9.01001e-07 {seed_scale*-1.1514e-05} 9.01010e-07 {seed_scale*-1.1514e-05} 9.01011e-07 0 9.01089e-07 0 9.01090e-07 {seed_scale*8.4745e-06} 9.01099e-07 {seed_scale*8.4745e-06} 9.01100e-07 0 1.20100e-06 0 1.20100e-06 {seed_scale*3.8754e-06} 1.20101e-06 {seed_scale*3.8754e-06} 1.20101e-06 0 1.20109e-06 0 1.20109e-06 {seed_scale*-1.7732e-06} 1.20110e-06 {seed_scale*-1.7732e-06} 1.20110e-06 0 1.50100e-06 0 1.50100e-06 {seed_scale*-1.8940e-06} 1.50101e-06 {seed_scale*-1.8940e-06} 1.50101e-06 0 1.50109e-06 0 1.50109e-06 {seed_scale*1.8447e-06} 1.50110e-06 {seed_scale*1.8447e-06} 1.50110e-06 0)
Iseeds sn sp pwl(0 0 2.01000e-07 0 2.01001e-07 {seed_scale*-1.4818e-06} 2.01010e-07 {seed_scale*-1.4818e-06} 2.01011e-07 0 2.01089e-07 0 2.01090e-07 {seed_scale*-1.2507e-06} 2.01099e-07 {seed_scale*-1.2507e-06} 2.01100e-07 0 9.01000e-07 0 9.01001e-07 {seed_scale*3.9865e-06} 9.01010e-07 {seed_scale*3.9865e-06} 9.01011e-07 0 9.01089e-07 0 9.01090e-07 {seed_scale*2.8496e-06} 9.01099e-07 {seed_scale*2.8496e-06} 9.01100e-07 0 1.20100e-06 0 1.20100e-06 {seed_scale*-3.5503e-07} 1.20101e-06 {seed_scale*-3.5503e-07} 1.20101e-06 0 1.20109e-06 0 1.20109e-06 {seed_scale*-4.7322e-07} 1.20110e-06 {seed_scale*-4.7322e-07} 1.20110e-06 0 1.50100e-06 0 1.50100e-06 {seed_scale*8.9088e-07} 1.50101e-06 {seed_scale*8.9088e-07} 1.50101e-06 0 1.50109e-06 0 1.50109e-06 {seed_scale*-3.3994e-06} 1.50110e-06 {seed_scale*-3.3994e-06} 1.50110e-06 0)

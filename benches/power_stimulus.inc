* power stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Vdata drive 0 pwl(0 0 2.0000e-07 0 2.0100e-07 {vdd} 3.0000e-07 {vdd} 3.0100e-07 0 4.0000e-07 0 4.0100e-07 {vdd} 5.0000e-07 {vdd} 5.0100e-07 0 6.0000e-07 0 6.0100e-07 {vdd} 7.0000e-07 {vdd} 7.0100e-07 0 8.0000e-07 0 8.0100e-07 {vdd} 9.0000e-07 {vdd} 9.0100e-07 0 1.0000e-06 0 1.0010e-06 {vdd} 1.1000e-06 {vdd} 1.1010e-06 0 1.2000e-06 0 1.2010e-06 {vdd} 1.3000e-06 {vdd} 1.3010e-06 0)
Iseedp ln lp pwl(0 0 2.01000e-07 0 2.01001e-07 {seed_scale*-4.8155e-06} 2.01010e-07 {seed_scale*-4.8155e-06} 2.01011e-07 0 2.01089e-07 0 2.01090e-07 {seed_scale*1.4606e-06} 2.01099e-07 {seed_scale*1.4606e-06} 2.01100e-07 0 4.01000e-07 0 4.01001e-07 {seed_scale*-1.1514e-05} 4.01010e-07 {seed_scale*-1.1514e-05} 4.01011e-07 0 4.01089e-07 0 4.01090e-07 {seed_scale*8.4745e-06} 4.01099e-07 {seed_scale*8.4745e-06} 4.01100e-07 0 6.01000e-07 0 6.01001e-07 {seed_scale*3.8754e-06} 6.01010e-07 {seed_scale*3.8754e-06} 6.01011e-07 0 6.01089e-07 0 6.01090e-07 {seed_scale*-1.7732e-06} 6.01099e-07 {seed_scale*-1.7732e-06} 6.01100e-07 0 8.01000e-07 0 8.01001e-07 {seed_scale*-1.8940e-06} 8.01010e-07 {seed_scale*-1.8940e-06} 8.01011e-07 0 8.01089e-07 0 8.01090e-07 {seed_scale*1.8447e-06} 8.01099e-07 {seed_scale*1.8447e-06} 8.01100e-07 0 1.00100e-06 0 1.00100e-06 {seed_scale*-1.6251e-06} 1.00101e-06 {seed_scale*-1.6251e-06} 1.00101e-06 0 1.00109e-06 0 1.00109e-06 {seed_scale*-1.3716e-06} 1.00110e-06 {seed_scale*-1.3716e-06} 1.00110e-06 0 1.20100e-06 0 1.20100e-06 {seed_scale*4.3719e-06} 1.20101e-06 {seed_scale*4.3719e-06} 1.20101e-06 0 1.20109e-06 0 1.20109e-06 {seed_scale*3.1250e-06} 1.20110e-06 {seed_scale*3.1250e-06} 1.20110e-06 0)
Iseeds sn sp pwl(0 0 2.01000e-07 0 2.01001e-07 {seed_scale*-3.5503e-07} 2.01010e-07 {seed_scale*-3.5503e-07} 2.01011e-07 0 2.01089e-07 0 2.01090e-07 {seed_scale*-4.7322e-07} 2.01099e-07 {seed_scale*-4.7322e-07} 2.01100e-07 0 4.01000e-07 0 4.01001e-07 {seed_scale*8.9088e-07} 4.01010e-07 {seed_scale*8.9088e-07} 4.01011e-07 0 4.01089e-07 0 4.01090e-07 {seed_scale*-3.3994e-06} 4.01099e-07 {seed_scale*-3.3994e-06} 4.01100e-07 0 6.01000e-07 0 6.01001e-07 {seed_scale*-2.2353e-06} 6.01010e-07 {seed_scale*-2.2353e-06} 6.01011e-07 0 6.01089e-07 0 6.01090e-07 {seed_scale*3.0353e-06} 6.01099e-07 {seed_scale*3.0353e-06} 6.01100e-07 0 8.01000e-07 0 8.01001e-07 {seed_scale*-7.2239e-07} 8.01010e-07 {seed_scale*-7.2239e-07} 8.01011e-07 0 8.01089e-07 0 8.01090e-07 {seed_scale*-7.6092e-06} 8.01099e-07 {seed_scale*-7.6092e-06} 8.01100e-07 0 1.00100e-06 0 1.00100e-06 {seed_scale*-2.6423e-06} 1.00101e-06 {seed_scale*-2.6423e-06} 1.00101e-06 0 1.00109e-06 0 1.00109e-06 {seed_scale*3.6352e-06} 1.00110e-06 {seed_scale*3.6352e-06} 1.00110e-06 0 1.20100e-06 0 1.20100e-06 {seed_scale*-1.2860e-06} 1.20101e-06 {seed_scale*-1.2860e-06} 1.20101e-06 0 1.20109e-06 0 1.20109e-06 {seed_scale*-8.2343e-07} 1.20110e-06 {seed_scale*-8.2343e-07} 1.20110e-06 0)

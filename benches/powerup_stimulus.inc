* powerup stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Iseedp ln lp pwl(0 0 5.10000e-08 0 5.10010e-08 {seed_scale*-4.8155e-06} 5.10100e-08 {seed_scale*-4.8155e-06} 5.10110e-08 0 5.10893e-08 0 5.10903e-08 {seed_scale*1.4606e-06} 5.10993e-08 {seed_scale*1.4606e-06} 5.11003e-08 0 1.05100e-06 0 1.05100e-06 {seed_scale*-1.1514e-05} 1.05101e-06 {seed_scale*-1.1514e-05} 1.05101e-06 0 1.05109e-06 0 1.05109e-06 {seed_scale*8.4745e-06} 1.05110e-06 {seed_scale*8.4745e-06} 1.05110e-06 0 2.05100e-06 0 2.05100e-06 {seed_scale*3.8754e-06} 2.05101e-06 {seed_scale*3.8754e-06} 2.05101e-06 0 2.05109e-06 0 2.05109e-06 {seed_scale*-1.7732e-06} 2.05110e-06 {seed_scale*-1.7732e-06} 2.05110e-06 0)
Iseeds sn sp pwl(0 0 5.10000e-08 0 5.10010e-08 {seed_scale*-1.7270e-06} 5.10100e-08 {seed_scale*-1.7270e-06} 5.10110e-08 0 5.10893e-08 0 5.10903e-08 {seed_scale*1.6821e-06} 5.10993e-08 {seed_scale*1.6821e-06} 5.11003e-08 0 1.05100e-06 0 1.05100e-06 {seed_scale*-1.4818e-06} 1.05101e-06 {seed_scale*-1.4818e-06} 1.05101e-06 0 1.05109e-06 0 1.05109e-06 {seed_scale*-1.2507e-06} 1.05110e-06 {seed_scale*-1.2507e-06} 1.05110e-06 0 2.05100e-06 0 2.05100e-06 {seed_scale*3.9865e-06} 2.05101e-06 {seed_scale*3.9865e-06} 2.05101e-06 0 2.05109e-06 0 2.05109e-06 {seed_scale*2.8496e-06} 2.05110e-06 {seed_scale*2.8496e-06} 2.05110e-06 0)

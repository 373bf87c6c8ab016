* cmti stimulus, written by giliso/stimulus.py (numpy seed 2026); do not edit
Iseedp ln lp pwl(0 0 2.10000e-08 0 2.10010e-08 {seed_scale*-4.8155e-06} 2.10100e-08 {seed_scale*-4.8155e-06} 2.10110e-08 0 2.10893e-08 0 2.10903e-08 {seed_scale*1.4606e-06} 2.10993e-08 {seed_scale*1.4606e-06} 2.11003e-08 0)
Iseeds sn sp pwl(0 0 2.10000e-08 0 2.10010e-08 {seed_scale*-1.0499e-05} 2.10100e-08 {seed_scale*-1.0499e-05} 2.10110e-08 0 2.10893e-08 0 2.10903e-08 {seed_scale*7.7274e-06} 2.10993e-08 {seed_scale*7.7274e-06} 2.11003e-08 0)

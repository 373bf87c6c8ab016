* carrier_mode: one burst with the dies at opposite capacitance corners
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* step the data high and seed the burst
Vdata drive 0 pwl(0 0 20n 0 21n {vdd})
.include benches/carrier_mode_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(sp) v(sn)

* count 40 carrier cycles once the burst has settled
.control
set num_threads=1
tran 10p 80n 0 10p
let carrier = v(sp) - v(sn)
meas tran first when carrier=0 rise=1 from=45n
meas tran last when carrier=0 rise=41 from=45n
meas tran peak max carrier from=45n to=80n
let carrier_ghz = 40 / (last - first) / 1e9
let carrier_mv = peak * 1e3
echo "carrier_ghz = $&carrier_ghz"
echo "carrier_mv = $&carrier_mv"
.endc
.end

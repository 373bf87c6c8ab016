* oscillator, resonator pair and preamplifier, keyed twice
.param vdd_hs=1.8
.param seed_scale=1

* key timing, 50% points of the rising edges
.param t_key1=5.05n t_key2=105.05n t_quarter=90p

* kT/C charge at 300 K, sqrt(kT*C) for 0.89 pF and 0.74 pF
.param q_primary=6.07e-17 q_secondary=5.54e-17

* Gaussian draws, numpy default_rng(2801).standard_normal(8)
.param g1=-1.9055 g2=0.0561 g3=-0.2936 g4=0.7236
.param g5=0.7446 g6=-0.9467 g7=-1.2883 g8=0.6734

* supplies, one ground for both sides
Vdd vdd 0 {vdd}
Vddhs vddhs 0 {vdd_hs}

* bias stand-ins
Inbls vdd nbls 20u
XMnbls nbls nbls 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Inbhs vddhs nbhs 20u
XMnbhs nbhs nbhs 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vb replica of the first stage at its current density, lifted by 20 uA in 13 kohm of poly
Ivb vddhs vb 20u
XMvb vb vb vbs 0 sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRvb vbs 0 0 sky130_fd_pr__res_high_po w=1 l=40

* key two 50 ns bursts
Vkey key 0 pulse(0 {vdd} 5n 100p 100p 50n 100n)

* channel
Xosc lp ln key nbls vdd vdd 0 tx_osc
Xpair lp ln vdd sp sn 0 resonator_pair
Xpre sp sn ap an vb nbhs vddhs 0 rx_pre

* detector load
Cap ap 0 50f
Can an 0 50f

* seed both tanks at each key edge, two 10 ps triangles a quarter period apart
Iseedp ln lp pwl(0 0
+ {t_key1} 0 {t_key1+5p} {seed_scale*g1*q_primary/5p} {t_key1+10p} 0
+ {t_key1+t_quarter} 0 {t_key1+t_quarter+5p} {seed_scale*g2*q_primary/5p} {t_key1+t_quarter+10p} 0
+ {t_key2} 0 {t_key2+5p} {seed_scale*g5*q_primary/5p} {t_key2+10p} 0
+ {t_key2+t_quarter} 0 {t_key2+t_quarter+5p} {seed_scale*g6*q_primary/5p} {t_key2+t_quarter+10p} 0)
Iseeds sn sp pwl(0 0
+ {t_key1} 0 {t_key1+5p} {seed_scale*g3*q_secondary/5p} {t_key1+10p} 0
+ {t_key1+t_quarter} 0 {t_key1+t_quarter+5p} {seed_scale*g4*q_secondary/5p} {t_key1+t_quarter+10p} 0
+ {t_key2} 0 {t_key2+5p} {seed_scale*g7*q_secondary/5p} {t_key2+10p} 0
+ {t_key2+t_quarter} 0 {t_key2+t_quarter+5p} {seed_scale*g8*q_secondary/5p} {t_key2+t_quarter+10p} 0)

.include channel/resonator_pair.sp

* The seed is a few tens of uV and the tank currents a few uA at first, so the charge
* tolerance is lowered and the step held to 10 ps to keep the growth set by the circuit.
* Tighter reltol and vntol keep the solver's own asymmetry at the key edge, which seeds the
* pair too, far below kT/C (a zero seed starts about 5 ns later).
.option method=trap chgtol=1e-18 reltol=1e-5 vntol=1e-9
.save v(lp) v(ln) v(sp) v(sn) v(ap) v(an) v(key) v(vdd) v(vddhs) i(vdd) i(vddhs)

.control
set num_threads=1
tran 2p 205n 0 10p

let vs = v(sp) - v(sn)
let va = v(ap) - v(an)
let vs_abs = abs(vs)
let va_abs = abs(va)

* stop without figures if the transient ended early
let t_end = time[length(time) - 1]
if t_end < 204e-9
  echo "Error: transient ended early"
  quit
end

* check for a carrier late in each burst
meas tran peak1 max vs_abs from=40n to=55n
meas tran peak2 max vs_abs from=140n to=155n
if peak1 < 0.05
  echo "started = 0"
  let carrier_mv = peak1 * 1000
  print carrier_mv
  quit
end
echo "started = 1"

* carrier frequency over 20 periods
meas tran cross_first when vs=0 rise=1 from=40n
meas tran cross_last when vs=0 rise=21 from=40n
let carrier_ghz = 20 / (cross_last - cross_first) / 1e9

* steady amplitudes
meas tran carrier max vs from=40n to=55n
meas tran ap_an max va from=40n to=55n
let carrier_mv = carrier * 1000
let ap_an_mv = ap_an * 1000

* growth constant from 10 mV to 30 mV at sp-sn
* Below 10 mV the kick is still passing from the primary to the secondary, so the growth
* is read above it and under a tenth of the carrier.
meas tran t_1mv when vs_abs=1m cross=1 from=5n
meas tran t_10mv when vs_abs=10m cross=1 from=5n
meas tran t_30mv when vs_abs=30m cross=1 from=5n
let tau_g_ns = (t_30mv - t_10mv) / ln(3) / 1e-9
let start_ns = (t_1mv - 5.05n) / 1e-9
let build_ns = (t_10mv - 5.05n) / 1e-9

* start-up, key edge to 90% at ap-an
let ap_an_90 = 0.9 * ap_an
meas tran t_rise1 when va_abs=ap_an_90 cross=1 from=5n
meas tran t_rise2 when va_abs=ap_an_90 cross=1 from=105n
let rise_ns = (t_rise1 - 5.05n) / 1e-9
let rise2_ns = (t_rise2 - 105.05n) / 1e-9

* quenched decay, key fall to 10 mV at sp-sn
meas tran t_decay1 when vs_abs=10m fall=last from=55n to=100n
meas tran t_decay2 when vs_abs=10m fall=last from=155n to=200n
let decay_ns = (t_decay1 - 55.15n) / 1e-9
let decay2_ns = (t_decay2 - 155.15n) / 1e-9

* supply power over one 100 ns period, 50% keyed
let p_ls = -i(vdd) * v(vdd)
let p_hs = -i(vddhs) * v(vddhs)
meas tran power_ls avg p_ls from=100n to=200n
meas tran power_hs avg p_hs from=100n to=200n
let osc_mw = power_ls * 1000
let pre_mw = power_hs * 1000

print carrier_ghz carrier_mv ap_an_mv tau_g_ns start_ns build_ns rise_ns rise2_ns decay_ns decay2_ns osc_mw pre_mw
* the run folder is the working directory
wrdata rf_block.txt vs va v(key)
.endc
.end

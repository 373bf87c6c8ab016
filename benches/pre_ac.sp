* rx_pre gain and input tank, inside the drawn core
.param vdd_hs=1.8

* supplies
Vdd vdd 0 {vdd}
Vddhs vddhs 0 {vdd_hs}

* bias stand-ins
Inb vddhs nb 20u
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vb replica of the first stage at its current density, lifted by 20 uA in 13 kohm of poly
Ivb vddhs vb 20u
XMvb vb vb vbs 0 sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRvb vbs 0 0 sky130_fd_pr__res_high_po w=1 l=40

* drive sp/sn differentially
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
* the core as drawn, so ap/an carry the detector's own load and the extracted wiring
.include top/rx_core.sp
Xgain sp sn gout vb nb vddhs vddhs 0 rx_core

* feed the pair with 0.89 pF across lp/ln
Ctank lp ln 0.89p
Xpair lp ln vdd tsp tsn 0 resonator_pair
Xtank tsp tsn tout vb nb vddhs vddhs 0 rx_core
Iin ln lp dc 0 ac 1

* drive a third copy single-ended for noise, sn held at ground as by the centre tap
Vnoise np 0 dc 0 ac 1
Xnoise np 0 nout vb nb vddhs vddhs 0 rx_core

.include channel/resonator_pair.sp

.control
set num_threads=1

* log the operating point
op
print v(vb) v(xgain.ap) v(xgain.an) v(xgain.env) v(xgain.ref)

* gain from sp/sn to ap/an over the carrier's band, 2.5 to 3.1 GHz
ac lin 7 2.5g 3.1g
let gain = db(v(xgain.ap) - v(xgain.an))
let gain_db_min = vecmin(gain)
let gain_db_2g8 = gain[3]
print gain_db_min gain_db_2g8

* find both modes at lp/ln
ac lin 2201 2.2g 4.4g
let z = mag(v(lp) - v(ln))
meas ac f_lower max_at z from=2.2g to=3.3g
meas ac z_lower_ohm max z from=2.2g to=3.3g
meas ac f_upper max_at z from=3.4g to=4.4g
meas ac z_upper_ohm max z from=3.4g to=4.4g
let f_lower_ghz = f_lower / 1e9
let f_upper_ghz = f_upper / 1e9
print f_lower_ghz f_upper_ghz

* find the band edges and the rejection under the band
ac dec 40 10meg 40g
let gain = db(v(xgain.ap) - v(xgain.an))
meas ac gain_db_300m find gain at=300meg
meas ac gain_db_carrier find gain at=2.8g
meas ac gain_db_peak max gain
meas ac gain_db_3g8 find gain at=3.8g
let reject_db = gain_db_carrier - gain_db_300m
let gain_3db = gain_db_peak - 3
meas ac f_low when gain=gain_3db rise=1
meas ac f_high when gain=gain_3db fall=last
let f_low_ghz = f_low / 1e9
let f_high_ghz = f_high / 1e9
print reject_db f_low_ghz f_high_ghz

* find the input-referred noise of the preamplifier alone over the carrier band
noise v(xnoise.ap, xnoise.an) Vnoise lin 41 2.6g 3.0g
let noise_uv_rms = inoise_total * 1e6
print noise_uv_rms
setplot previous
let noise_nv_rthz = inoise_spectrum[20] * 1e9
print noise_nv_rthz
.endc
.end

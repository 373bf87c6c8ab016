* model_rx: receiver response to a set carrier envelope
.param drive=1

* supply the high side on its own ground
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* set the envelope at sp-sn: one burst, then a slow ramp up and down
* The shape and the carrier frequency are written into the run folder by the model bench.
.include model_rx_stimulus.inc

* drive sp and sn in antiphase through 50 ohm each
* The ac sources set the drive: the first analysis scales it so that the envelope at sp-sn is
* the shape's, since the 50 ohm and the core's input lose part of it at the carrier.
Bp drivep 0 v = {drive} * v(shape) / 2 * sin(2 * pi * {carrier_hz} * time)
Bn driven 0 v = -{drive} * v(shape) / 2 * sin(2 * pi * {carrier_hz} * time)
Vacp drivep acp dc 0 ac 0.5
Vacn driven acn dc 0 ac 0.5 180
Rsp acp sp 50
Rsn acn sn 50

* place the receiver and its load
.include top/rx_core.sp
.include top/rx.sp
Xrx sp sn out nb_hs vdd_hs vss_hs rx
.include benches/load.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(sp) v(sn) v(out) v(xrx.xcore.ap) v(xrx.xcore.an) v(xrx.xcore.env) v(xrx.xcore.ref)

.control
set num_threads=1
ac lin 1 @CARRIER_HZ@ @CARRIER_HZ@
let gain = abs(v(sp) - v(sn))
let drive_new = 1 / gain
echo "drive_gain = $&gain"
alterparam drive = $&drive_new
reset
tran 10p 490n 0 20p
linearize
let secondary = v(sp) - v(sn)
let amplified = v(xrx.xcore.ap) - v(xrx.xcore.an)
wrdata model_rx.txt secondary amplified v(xrx.xcore.env) v(xrx.xcore.ref) v(out)
.endc
.end

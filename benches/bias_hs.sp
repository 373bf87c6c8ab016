* high-side bias loop gain

* supply
Vdd vdd 0 {vdd_hs}

* core with its loop broken for ac
Xcore vdd 0 nb rdy diode gates vdd 0 cgm_core
Lbreak diode gates 1e9
Cinject gates drive 1
Vac drive 0 dc 0 ac 1

* stand in for the gates the break takes off the diode node
* Three lvt pmos W 32 L 4 (mirror, nb and vb branches), channel on at Vds 0 as a gate-capacitance estimate.
XMload1 vdd diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMload2 vdd diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMload3 vdd diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

.control
set num_threads=1

* find the operating point and check the loop runs
op
let loop_current = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let loop_ua = loop_current * 1e6
echo "loop_ua = $&loop_ua"

* measure the return ratio only on a running loop
if loop_current > 1e-6
  ac dec 20 1k 10g
  let ratio = mag(v(diode) / v(gates))
  let loop_gain = vecmax(ratio)
  echo "loop_gain = $&loop_gain"
else
  echo "loop current below 1 uA, no loop gain"
end
.endc
.end

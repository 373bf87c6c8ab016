* pair modes — impedance at lp/ln of the resonator pair with both tanks
.param cp=0.89p cs=0.74p
.include resonator_pair.sp

* tank capacitance stand-ins, differential totals
Cp lp ln {cp}
Cs sp sn {cs}
Xpair lp ln 0 sp sn 0 resonator_pair

* unit differential current into the primary
Ip ln lp dc 0 ac 1

.control
set num_threads=1
foreach scale 0 1 2 3
  if $scale = 0
    alterparam cp=0.89p
    alterparam cs=0.74p
    echo "case = nominal"
  end
  if $scale = 1
    alterparam cp=0.801p
    alterparam cs=0.814p
    echo "case = low side -10 %, high side +10 %"
  end
  if $scale = 2
    alterparam cp=0.979p
    alterparam cs=0.666p
    echo "case = low side +10 %, high side -10 %"
  end
  if $scale = 3
    alterparam cp=0.747p
    alterparam cs=0.913p
    echo "case = equal tanks of 0.83 pF, low side -10 %, high side +10 %"
  end
  reset
  ac lin 2001 2.2g 4.4g
  let z = mag(v(lp) - v(ln))
  meas ac f_lower max_at z from=2.2g to=3.2g
  meas ac z_lower max z from=2.2g to=3.2g
  meas ac f_upper max_at z from=3.4g to=4.4g
  meas ac z_upper max z from=3.4g to=4.4g
end
.endc
.end

* resonator_pair — lumped model of the two coupled on-chip coils and the barrier
* Each 3 nH coil is two uncoupled 1.5 nH halves with 3.3 ohm each (Q 8 at 2.8 GHz), and each
* half couples to the facing half of the other coil with k 0.3, dots at lp and sp. The barrier
* is 200 fF split across the coil ends; skew_pct moves charge share from ln-sn to lp-sp. The
* dies' ground difference enters as one source in series with each barrier capacitor (slew_v
* over slew_ns from slew_t0), the same circuit as moving the high side's ground.
* The half's resistance is a global parameter, not a subcircuit one, so that a corner's .param
* reaches it through the levels above (4.4 ohm gives Q 6).
.param coil_r_half=3.3

.subckt resonator_pair lp ln lct sp sn sct skew_pct=0 slew_v=0 slew_t0=1 slew_ns=20

* primary coil, centre tap to the low side's supply
Lpa lp lpa 1.5n
Rpa lpa lct {coil_r_half}
Lpb lct lpb 1.5n
Rpb lpb ln {coil_r_half}

* secondary coil, centre tap to the high side's ground
Lsa sp ssa 1.5n
Rsa ssa sct {coil_r_half}
Lsb sct ssb 1.5n
Rsb ssb sn {coil_r_half}

* facing halves coupled, flux-aiding with the dots at lp and sp
Ka Lpa Lsa 0.3
Kb Lpb Lsb 0.3

* barrier capacitors, each with the ground slew in series (slew_t0 in us)
Cbp lp bp {100f*(1+skew_pct/100)}
Vbp bp sp pwl(0 0 {slew_t0*1u} 0 {slew_t0*1u+slew_ns*1n} {slew_v})
Cbn ln bn {100f*(1-skew_pct/100)}
Vbn bn sn pwl(0 0 {slew_t0*1u} 0 {slew_t0*1u+slew_ns*1n} {slew_v})
.ends resonator_pair

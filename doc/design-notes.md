# Design notes

## Equal tanks let the upper mode win across dies

With both tanks at 0.83 pF, a low-side die at -10 % capacitance and a high-side die at +10 % give
the two coupled modes nearly the same impedance at lp/ln (289 and 288 ohm at 2.76 and 3.67 GHz).
The upper mode stores less energy for the same voltage, so it would start first. The cause is
that the mode margin came only from the coupling, which a die-to-die detuning cancels. The fix is
to tune the primary below the secondary (0.89 pF and 0.74 pF totals), which keeps the lower mode
ahead by 381 to 215 ohm at the worst opposite corners. Shown by `make ac` on the pair with ideal
tank capacitances.

## The preamplifier had no headroom at the slow corners

The first preamplifier used regular-threshold input pairs, 1.4 kohm loads and a `vb` made of two
stacked diodes. At ss the second stage's tail sat in triode (18 to 35 mV across it) and the gain
at 2.8 GHz fell to 13.6 dB at ss_hot. The cause was a 0.7 V load drop plus a gate-source voltage
near 0.9 V in DC-coupled stages, with `vb` at 1.59 to 1.72 V. The fix is lvt input pairs, 820 ohm
loads (0.43 V drop) and a `vb` taken from a replica of the first stage: an lvt diode at the pair's
current density over 13 kohm of poly, 1.09 V at tt and 1.06 V at ss_cold. The gain is now 25.0 to
30.2 dB at 2.8 GHz over the four corners. Shown by `pre_ac` at each corner and `bias_block` at
ss_cold (the branch carries 13.1 uA, the full bias current there).

## The oscillator's tail mirror pulled nb at every key edge

With the 2 mA tail mirrored straight from `nb`, the tail drain's 0.8 V step at each key edge and
the carrier's ripple kicked `nb` through the tail's gate-drain capacitance. The tail carried 3.8 mA
in the first 5 ns of a burst. The fix is a local re-mirror into a 100 uA diode, which settles in
about 1.5 ns and keeps the kick off `nb`. Shown by `rf_block` at tt (oscillator power 2.19 mW
before, 1.90 mW after, same sizes).

## Start-up at ss_hot was too slow

A 60 um cross-coupled pair at 1.8 mA took 5.6 ns to reach the full carrier at ss_hot (growth time
constant 0.82 ns). The pair is now 80 um at 2 mA, which gives 3.9 ns. Shown by `rf_block` at ss_hot.

## The quench switch seeded the tank

A single multi-finger pfet across lp/ln has unequal drain and source junctions, so every key edge
put a differential charge of the order of kT/C into the tank. The switch is now two halves facing
opposite ways. Its width (2 x 12 um, about 135 ohm) is a compromise, because a wider switch clamps
the primary so hard that the secondary rings on alone. Shown by `rf_block` at tt with
`--at seed_scale=0` and at ss_hot (decay 1.04 to 1.51 ns over the corners).

## A zero seed still starts the oscillator

The control run without a seed should not start within a bit. It starts about 8 ns after the key
edge, because the solver's own asymmetry at the key edge grows like any other seed (a residue of
1e-16 V grows to a full carrier in about 36 growth time constants). Tighter tolerances in
`rf_block` (reltol 1e-5, vntol 1e-9) only move the start from 4.0 to 5.7 ns. The control run is
kept as a listed miss (`seed_control` in `signoff/pending`). The meaningful check that remains is that a zero seed
starts several growth time constants later than the kT/C seed.

## The comparator's input pair had no headroom at L = 1 um

The kit's pfet threshold is about 1.03 V at L = 1 um, so with env at 0.48 V the tail had 0.14 V
left at 1.8 V and none at 1.62 V. The input pair is now L = 0.15 um (0.63 V source-gate at tt,
0.86 V at ss_cold). Shown by the operating point of `det_block` at ss_cold.

## The comparator output stuck high at ff_cold

The inverter after the second stage trips near half the supply, which the second stage's output
does not reach at 1.98 V. The inverter is now a current-source-loaded nfet at the mirror's own
density, and the offset and hysteresis currents use L = 1 um like the tail, so their ratio holds
over corners. Shown by `det_block` at ff_cold (167 and 77 mV trips after the fix).

## The detector's gates held a pumped shift after a burst

A burst pumps a DC shift onto the follower gates through the nonlinear gate capacitance, and 48
kohm bias resistors held it, so env sat 4 mV below ref for 10 ns after each burst. The replica
gate is now fed from the resistive midpoint of the two gates (19 kohm each), so ref follows the
same shift. Shown by `det_block` at tt (about 1 mV left).

## The bias loop did not run below 1.7 V with regular pfets

The pmos diode of the constant-gm loop needed 1.24 V, so the loop carried only 15 uA at 1.8 V. The
mirror is now lvt. Shown by a DC supply sweep of `cgm_core` at tt.

## rdy rose with the supply, before the loop ran

Sensing `nb` alone let subthreshold current pass for a running loop from 0.3 V of supply. The
sense now sits in series with a supply threshold (an lvt pmos over a poly sink, so the threshold
does not depend on the loop current), and a 50 fF capacitor holds the start node at the supply
during the ramp. Shown by `bias_block` at tt and ss_hot (rdy at 0.85 and 0.96 us).

## The output pulsed high as the high side's rdy rose

During the power-up ramp `out` went high for 2 ns at 0.907 us, in both the toggling run and the run
with data held low. `rdy` rises as soon as the bias loop runs, a few nanoseconds before the
comparator's tail and the detector's followers carry their current, and at that instant the
comparator's unbiased second stage reads as a carrier. The comparator now delays `rdy` by a 1 uA
charge of 25 fF (about 20 ns at tt) before its output gate, and clears the delay at once when
`rdy` falls. Shown by `powerup` at tt: two early highs before, none after.

A first delay of 80 ns (100 fF) was too long. At ss_hot the high side's `rdy` comes at 1.03 us,
so the gate opened 52 ns into the data pulse that starts at 1.05 us, and the output rose late,
which counts as an early high. With 20 ns the output follows that pulse at tt, ss_hot and
ss_cold (`powerup`, ready at 1.054 to 1.057 us, no early high).

## The six-transistor Schmitt input was too slow

The first input buffer, a six-transistor Schmitt trigger, took 0.35 and 0.41 ns from the pin to
`key` at tt against a 0.5 ns budget with little margin at ss. It is now an inverter with a weak
keeper, which gives 0.07 V of hysteresis at tt and 0.3 V at ss_cold. The keeper's nfet is L = 1 um
so that the falling trip stays near mid-supply at ss_cold. Shown by `bias_block` (0.29 and 0.25 ns
at tt, 0.42 and 0.46 ns at ss_cold).

## Ground slews rang the receiver into false outputs

At ff_cold with the barrier split 105/95 and data low, a 1 kV ramp in 20 ns gave two output pulses
of 1.3 and 1.8 ns. A copy of `cmti` that also saves sp/sn and ap/an showed two paths. The split
current puts a 1.65 mV differential step on the secondary for the whole ramp, and the DC-coupled
preamplifier passed it as a 37 mV step at ap/an. Each corner of the ramp also rings the pair's
upper mode at 3.8 GHz, 19 mV peak at the input for about 1 ns, which the preamplifier amplifies
almost like the carrier. With the 10 ns ramp and no split, the common mode at sp/sn rang at 10 to
16 GHz with 0.73 V peak and reached `env`, while the replica reference follows only a fifth of a
fast common mode.

The preamplifier's stages are now capacitively degenerated, with one tail a side and two
anti-parallel 8 um MIMs between the sources. The gain below the band is gone (23 to 36 dB less at
300 MHz than at 2.8 GHz over the corners, `pre_ac`) at a cost of 2.5 dB at the carrier. That alone
cleared the 20 ns ramp at ff_cold (0 edges in the four data-low cases). The 10 ns ramp still gave
1.7 ns pulses at ff_cold, so `rx_cmp` now filters out pulses shorter than about 3 ns with equal
10 uA currents into 35 fF, which delays both edges alike. `cmti` and `cmti_stretch` then gave no
edge at any corner on the schematic, and `link` gave 6.5 to 14.2 ns delay (ss_cold worst, was 7.2 ns) with 0.4 to
2.8 ns PWD.

## The release trip had no margin under mismatch

With 10 samples at tt, `det_block` put the falling trip at 37 to 120 mV at ap/an (sigma 24.8 mV,
mean - 3 sigma 9 mV), because the offset current Io of 8 uA set the falling trip (Io - Ih)/gm
at about three sigma of env - ref. Io was first raised to 19 uA, which gave a falling trip of
99 mV at ap/an at mean - 3 sigma at ss_cold (`det_block`, 10 samples, the ramp raised to 0.5 V
so that every sample trips). Io is now 13 uA, because the extracted core needed the rising trip
back (see below), and the falling trip is held at the receiver input by the `trip_fall` row.

## The extracted core lost a third of its sensitivity

The first extraction of `rx_core` raised the smallest detected carrier of the `core` bench from
20.3 to 28.6 mV at ss_hot, against 30 mV. The extracted preamplifier alone lost 1.6 dB at tt and
2.1 dB at ss_hot at 2.8 GHz (`pre_ac` on its extracted netlist), from 11 fF of wiring on each
stage output and the wire from `rx_pre` to `rx_det`. Its rejection at 300 MHz also fell to
19.7 dB at ss_hot, because Magic adds the met4-over-met3 overlap inside every MIM to the device,
which puts 5 % more on the source capacitors and 35 fF more across sp/sn. The fix is 950 ohm
loads (l from 1.4 to 1.7 um), source capacitors of 7.5 um instead of 8 um and Io of 13 uA
instead of 19 uA. The extracted `core` bench then gives 9.2 to 22.4 mV over the corners.

## The extracted chain ran too long

`link` at tt took 145 s on the schematic and 383 s with the extracted core, over the 5-minute
limit a run. Magic extracts every finger as its own device, so the core went from 70 to 247
devices. The preamplifier's tails are now 5 fingers of 20 um instead of 10 of 10 um, and the
comparator's input pair and tails have half their fingers, which brings the core to 195
devices. The chain benches also use the KLU solver, and `link` stops at 1.7 us, 100 ns after
the last data edge. `link` at tt on the schematic then took 110 s.

A longer time step outside the bursts was tried and dropped. ngspice keeps one TMAX for a whole
run, and a PWL source with a point every 10 ps through each start-up forces about 4.5 times as
many steps there as a 10 ps TMAX does, since the step after each breakpoint is cut to a tenth.
A 100 ps TMAX in `powerup` moved the output edges by up to 0.25 ns, so the chain benches keep
10 ps (20 ps in `powerup`), and only `powerup_held`, which has no burst, runs at 100 ps.

## Seed times lost their picoseconds after 1 us

The seed kicks were written with five significant digits in seconds, so after 1 us the 1 ps
ramps of each kick collapsed, ngspice warned of points that do not increase, and every kick
after 1 us was distorted. Times are now written in whole picoseconds. On the same ss_cold
netlist the tPLH of the bursts at 1.2 and 1.5 us moved from 13.05 to 13.01 ns and from 14.34 to
14.10 ns, and the earlier bursts did not move.

## The comparator takes five to ten times its delay budget

The model's block budget (`model` bench, full run) puts `rx_cmp` at 5.6 to 11.4 ns on each edge
against 1.2 ns planned, most of it at ss_cold. The 3 ns pulse filter added for the ground slew
(see above) and the 13 uA output stage, which is slow at -40 C, make it up. The delay limit
still holds (17.4 ns at ss_cold), but the time left for a burst to grow from its seed before the
delay limit shrinks to 12.9 ns at ss_cold, and the estimated bit error rate there, set by bursts
whose kT/C seed is too small to grow in time, is 10^-13.2 against 10^-12. The other corners have
19 decades or more. A faster comparator would buy the margin back at the cost of its trip
currents, which hold `trip_rise` and `trip_fall` to 1 mV of their limits, so it is left as it is.

## Poly resistor noise in .noise

The kit's resistor models under `libs.ref` carry `isnoisy=0`, which would leave the preamplifier's
loads out of every noise figure. The corner header that signoff loads takes the combined models,
whose poly resistors do make their thermal noise. The `model` bench measures every poly resistor
type against a plain resistor before its noise runs and fails if one makes less than 80 % or more
than 120 % of 4kT/R. The poly resistors give 10 to 11 % of the noise power at `ap`/`an` and 21 to 24
% at `env`/`ref`.

## The error rate's start-up window held the start term

The first model bench gave the time a burst may take to grow from its seed as the delay limit
less every other term of tPLH except `start`, the offset of the growth from the key edge, which
also belongs to the growth's fixed part. The miss term then compared the growth term with a
window too long by `start` (0.27 ns at tt) and too short at ss_cold, where `start` is -0.11 ns.
The window is now the delay limit less the whole rising delay at the trip, with a test of its
known answer. The `model` bench at ss_cold moved from 13.03 to 13.17 decades, and the full run
of cb7a030 gives 13.2 to 69.9 decades over the corners.

## The growth from kT/C set the rising delay and its jitter

Every burst grew from the tanks' kT/C state alone, so the build-up to the receiver's rising trip
took 2.42 ns at tt and 3.50 ns at ss_cold at the median seed (`model`), and a small seed added
more (tPLH 17.4 ns at ss_cold in `link`). `tx_osc` now kicks the tank at every rising
key edge. An inverter on `key` steps `kickn` down and a second one steps `kickp` up, each through
a 1 um MIM (2.8 fF, the kit's smallest) onto `ln` and `lp`, which is a differential charge of about
5e-15 C with a fixed sign, 80 times the primary's kT/C charge. `kickn` falls 50 ps and `kickp`
87 ps after the midpoint of `key` at tt, once `key` has passed three quarters of its swing, near
where the quench pfets turn off (a copy of `rf_block` at tt that saves both nodes, schematic).

The kick stands for a seed at sp-sn of 4.62, 1.89, 1.81 and 18.4 mV at tt, ss_hot, ss_cold and
ff_cold, 104, 37, 46 and 471 times the sigma of the kT/C part (`model`). The build-up is now
0.61 ns at tt and 0.88 ns at ss_cold at the median seed, and 0.88 ns at ss_cold at the smallest
seed of the `link` pattern (`model`). `link` gives tPLH 7.58 ns at tt (was 10.18 ns) and
13.06 ns at ss_cold (was 17.38 ns) on the extracted core.
The carrier loses 0.5 % of its amplitude or less and 0.05 % of its frequency at all four corners
(`rf_block`, schematic).

## The falling key edge seemed to slow the decay

With the kick, the quenched decay to 3 mV at sp-sn looked up to 0.17 ns slower in a copy of
`rf_block` at tt. Each key fall also steps the kick nodes back, so the return kick was suspected.
It is not the cause. Holding the kick drivers' input high through the fall moved the decay by
under 3 ps at four fall instants a quarter period apart. The decay depends on the carrier's phase
at the key fall, which the kick now fixes, and it spans 1.19 to 1.52 ns to 10 mV over those four
instants without the kick and 1.24 to 1.44 ns with it. Slow return edges (pull-ups and
pull-downs at L = 2 and 4 um) were tried and dropped. `rf_block` gives a decay of 1.20, 1.06,
1.12 and 1.56 ns at tt, ss_hot, ss_cold and ff_cold (was 1.16 to 1.23, 1.06 to 1.11, 1.08 to
1.13 and 1.52 to 1.55 ns over its two bursts). The worst tPHL of `link` is 10.21 ns at tt
(was 10.18 ns) and 15.43 ns at ss_cold, as before.

## The model could not read the growth from a tenfold seed

The model read tau_g from the lead of a second burst seeded ten times harder than the first.
With the kick in every burst a tenfold kT/C draw no longer scales the seed, and the first `model`
run at tt stopped because the kicked burst passed 10 mV within the first nanosecond.

The next version keyed one burst with no kT/C seed and one with a known 2e-15 C seed added, and
read the kick from the ratio of the two bursts while the pair stays linear. At ss_cold it first
failed its own check, since the ratio drifted from 1.94 to 2.05 as the pair began to compress at
about a twentieth of its 223 mV carrier. With a shorter window it agreed with the chain to
0.11 ns at tt and 0.01 ns at ss_cold, but at ff_cold the kicked burst reaches a tenth of the
carrier 0.55 ns after the key edge. The known seed lands at the benches' seed instant, 0.31 ns
after the key edge there, and had not settled into the growing mode by then, so there was no
window to read it in (`model` at ff_cold).

The oscillator run now keys two bursts with no kT/C seed. The growing mode is taken out of lp-ln
and sp-sn with the tanks' capacitances as weights, which leaves out the pair's other mode, and
fitted as a growing carrier from the benches' seed instant. That gives the kick as the seed it
stands for at that instant, and both bursts must give the same kick to 5 % and 0.1 rad. Each
chain burst's seed is the phasor sum of the kick and the burst's kT/C draw, and `model_delay` is
0.19, 0.08, 0.07 and 0.35 ns at tt, ss_hot, ss_cold and ff_cold.

## The kick hid the model's planted growth fault

With every seed near the kick, the growth term tau_g ln(Vth/Vseed) is small. The planted fault
that turns its log upside down then moves the model's rising delays by only 0.7 ns at tt and
1.5 ns at ss_cold, under the 2 ns of `model_delay`, so the row no longer caught it. The chain
run's second burst now has four fifths of the kick taken away by a counter-seed on the primary,
so that the growth law is compared where the kick does not hide it. That burst starts from
0.88, 0.42 and 0.39 mV at tt, ss_hot and ss_cold, and the chain and the model agree on it to
0.19, 0.04 and 0.05 ns (`model`). Worked out from the same runs, the planted fault misses it by
1.4 ns at tt, 3.4 ns at ss_hot and 2.6 ns at ss_cold, so the row fails at the two slow corners.
The faults check itself was not run. At ff_cold the counter-seed does not move the chain's
rising edge at all (6.32 ns on both bursts), because the kicked burst crosses the rising trip
about 0.1 ns after the benches' seed instant, and the model's 0.35 ns error there comes from that
burst.

## The kick turned the pulse-width distortion round

Before the kick the build-up (2.4 to 3.5 ns with its jitter) offset the detector's slow release
(1.40 ns at tt, 2.00 ns at ss_cold) and the quenched decay. Now the fall is the longer edge, and
`link` gives a PWD of 2.63 ns at tt and 2.40 ns at ss_cold (was 1.09 and 2.00 ns), with tPHL the
worst delay at both corners. The `model` budget puts tx_osc at -0.64 ns and rx_det at -1.20 ns of
PWD at tt, and -0.46 and -1.78 ns at ss_cold. Taking the growth back would bring the jitter
back with it, so the kick is kept. The PWD is met (limit 6 ns), and it can be centred by the
detector's release or by a matched delay of the rising key edge, which costs no worst delay while
tPHL is the longer edge.

## The trip and power-up benches took most of CI's simulation time

`sens` took 98 of the 190 core-minutes of CI. Each of its 40 runs swept the carrier up to 210 uA
over 0.5 us and back at a 10 ps step, 1.3 us in all, although the sweep above the rising trip and
back down to it shows nothing, and neither does the ramp below the falling trip. The drive now
turns back down at the output's rise, at 630 uA/us both ways, drops to zero within 5 ns of the
output's fall, and the run stops 57 ns later. A run holds 22k to 36k time points over the corners
instead of 130k. The steeper ramp puts a trip further behind the output's edge, so both trips are
read 7 ns before the edge instead of 5 ns. On the same three samples at ss_hot and ss_cold
(extracted core) both trips moved by less than 0.2 mV, and a run took 36 to 56 s at tt, 43 to 48 s
at ss_cold and 64 to 111 s at ss_hot instead of 211 to 254 s, on a machine shared with other jobs.

`powerup` ran 2.6 us at a 20 ps TMAX. Inside a burst the carrier's truncation error already holds
the step near 17 ps, so a 100 ps TMAX lets the step grow only between the bursts. The run was
also cut to end at 2.02 us, once the bias currents are read at 2 us, without the third data
pulse; with the rebuilt receiver that left ss_hot and ss_cold with no instant from which the
output follows to the end of the run (full run on 34b0915), so the run ends at 2.6 us again. The ready
instant moved by 0.17 ns at tt (1.0594 to 1.0596 us) and by 0.02 ns at ss_hot, the bias currents
by less than 0.001 uA, and the runs took 163 s at tt and 159 s at ss_hot instead of 352 s and 339
s. `powerup_held` already ran at 100 ps and took 73 s at tt and 86 s at ss_hot.

## The comparator rebuilt by current density

The comparator's first stage ran at 80 uA in weak inversion into 10 kohm, its squarer at 13 uA,
and a 3 ns current-starved filter followed. Every current and load is now scaled together about
six times, at the same input-pair area: a 480 uA tail, 1.8 kohm loads, offset and hysteresis
sources of 59 and 9.5 uA, a 360 uA second stage and a 60 uA squarer. From the trip to the filter's
input the comparator takes 0.45 to 0.95 ns on the rising edge with 20 mV of overdrive and 0.37 to
0.97 ns on the falling edge with each sample's own falling trip as overdrive (`cmp_block`, 10
samples at each corner, schematic), against 1.2 ns. The old comparator took 9.2 to 10.2 ns from
the trip to `out` at ss_cold in the same bench, filter included.

The comparator alone spreads its trips by 2.7 mV (sigma at env/ref, `cmp_block` at ss_cold), as
the old one did (2.6 to 2.9 mV), so a first retune with a lower falling trip put samples near zero
(3.2 mV at env/ref at ss_cold). Io and Ih at 22.8 and 5.6 um (57 and 14 uA) gave 19.3 and
10.2 mV mean trips at ss_cold, but on the extracted core `trip_fall` was then 2.80 mV at ss_cold
against 3.3 mV and `trip_rise` 23.68 mV at ss_hot against 24 mV (`sens`, 10 samples). Io and Ih
are now 23.6 and 3.8 um (59 and 9.5 uA), which narrows the hysteresis from both sides: the
falling trip's lowest sample at ss_cold rose from 3.2 to 6.0 mV at env/ref (`cmp_block`, 10
samples). Loads twice as wide took sigma to 2.5 mV and a second stage of twice the area to
2.5 mV, at 0.2 ns more delay; neither was kept.

Once the filter's switches and the four-unit mirror were drawn, the extracted netlist's devices
came in another order, so each sample drew other mismatch, and `trip_fall` fell to 3.05 mV at
ss_cold (mean 6.66 mV, sigma 1.20 mV), while `trip_rise` was 22.22 mV at ss_hot (full run on
d764272). Ih is now 2 um (about 5 uA): `trip_fall` is 4.44 mV at ss_cold and `trip_rise`
20.90 mV at ss_hot (`sens`, 10 samples at each corner, extracted core, Ih at 2 um). The wider the
gap between Io - Ih and zero, the smaller the falling trip's spread at the input, since the
detector's square law divides an offset by the trip amplitude.

On a second fixed draw (`signoff sim signoff/giliso.toml sens --corner ss_hot,ss_cold --seed 2`,
10 samples at each corner, extracted core, a4c1a5e) `trip_rise` is 22.18 mV at ss_hot and
`trip_fall` 3.98 mV at ss_cold, so both rows hold on it too, with 1.8 and 0.7 mV to spare.
tt and ff_cold were not run on that draw.

## The replica reference cannot follow the slew's fast common mode

At ff_cold, 1 kV in 5 ns rings sp/sn in common mode at about 6 GHz (0.9 V peak) and ap/an at 5 to
6 GHz (0.23 V peak). The follower gates take 0.88 of it through their 250 fF couplings and the
replica gate a fifth, so env rises up to 94 mV above ref and the filter's input shows 1.5 ns
pulses (a copy of `cmti_pulse` on the schematic). Three attempts to let `ref` follow it:
- The bias resistors from the replica gate to the follower gates at 2 kohm instead of 19 kohm, so
  that the replica follows below 2 GHz: pulses 1.56 to 1.48 ns, but the gates now load ap/an and
  the carrier at ap-an fell 15 % (`det_block` at tt).
- 1 kohm and replica couplings of 3 um instead of 2 um: 1.34 ns, the carrier 28 % lower.
- The same fraction of 5 to 6 GHz at the replica gate as at the follower gates needs 250 fF from
  each of ap and an to it. The gate is a midpoint of ap and an, which is an AC ground for the
  carrier, so each coupling loads its side by its whole value. No version was kept.
A damper on the secondary's common mode, two 0.5 pF MIMs from sp and sn to a node and 56 ohm of
poly from it to vss_hs, takes the longest pulse at ff_cold from 1.22 to 0.70 ns on the extracted
core (`cmti_pulse`, not retuned). It is not built, since its 0.25 pF across the secondary has to
come out of the tuning capacitor in the drawn core.

On the extracted core with the rebuilt comparator the longest pulse at the filter's input is
1.22 ns at ff_cold, 0.83 ns at ss_hot, 0.80 ns at tt and 0.68 ns at ss_cold, all with the data
low, and with the data high no dropout reaches it at any corner (`make pulses`, with Io and Ih at
22.8 and 5.6 um). With the final trip currents ff_cold gives 1.26 ns and again no dropout
(`cmti_pulse` at ff_cold, all eight cases; the other corners were not rerun). The filter is sized
from it: 2.02 ns at ff_cold, its shortest corner, 1.6 times the pulse.

## A current-starved filter spread twice over the corners

The 3 ns filter of equal currents into a MIM took 2.0 to 2.4 ns at ff_cold and 4.3 to 5.2 ns at
ss_cold once scaled for a 2.5 ns minimum (`cmp_block`), because the bias current (14.1 against
22.5 uA), the MIM corner and the inverter's threshold all move the same way, and the two edges
differed by a quarter. The filter is now two complementary RC nodes driven from `zb`, compared by
a small differential pair, so both edges cross at half the supply: 2.02 to 4.01 ns over the
corners with 31 um resistors, the edges within 10 % of each other (`cmp_block`). The poly's corner sets most of what spread is left.

## The kick left the falling edge the longer one

With the kick the build-up is 0.4 to 1.2 ns, while the carrier's quenched decay and the
detector's release still take 2 to 4 ns, so tPHL was 1.5 ns longer than tPLH at tt and 2.2 ns at
ss_cold, and the worst delay at tt 7.65 ns (`link`, extracted, symmetric filter with 31 um
resistors). The slew's false pulses only ever come as short highs, so the filter's falling edge
need not be as long as its rising edge.

A first try put two switches straight onto the RC nodes, a 0.6/0.25 um pfet on fa and a
0.6/0.7 um nfet on fb. They cut the falling crossing to 0.81 to 2.50 ns against 2.03 to 3.79 ns
rising (`cmp_block`, schematic), but a switch onto the node itself makes the falling edge a
transistor's delay, which does not track the poly and the MIM over the corners.

Each filter resistor is now two parts in series, 16 um at the driver and 15 um at the MIM, and
a switch (a 2/0.15 um pfet for fa, a 1/0.15 um nfet for fb) shorts the driver-side part while the
carrier is off. The falling edge then runs on 15 um of the same poly into the same MIM, so it
tracks the rising one: 1.28 to 2.72 ns falling against 2.35 to 4.25 ns rising (`cmp_block`,
first sample, schematic). The pfet was first 1 um wide, which left ss_cold's falling edge at 0.71
of its rising one; at 2 um it is 0.66. On the extracted core the pulse-width distortion is now
0.23 ns at tt, 0.49 ns at ss_hot, 0.65 ns at ss_cold and 0.50 ns at ff_cold, and the worst delay
6.60 ns at tt and 9.67 ns at ss_cold (`link` on d764272's core, one run a corner). The mid nodes'
junctions slow the rising edge by 0.15 to 0.28 ns.

## The extracted band missed 20 dB at ss_hot

Judged inside the extracted core, with the detector as the preamplifier's load, the band was
19.6 dB at ss_hot (`pre_ac`). The stages' source capacitors are now 7 um instead of 7.5 um, which
moves the band's lower edge up: 21.6 dB at ss_hot, with `pre_gain` at 21.0 dB at ff_cold, its
lowest corner.

## A 100 ps step outside the bursts now holds the edges

With every burst starting from the kick instead of a kT/C seed, the start-up is no longer
sensitive to the solver's step after each seed breakpoint. At a 100 ps TMAX, `link` at tt moved
by 0.02 ns (7.718 to 7.737 ns worst delay, PWD 1.580 to 1.586 ns) and the longest false pulse of
`cmti_pulse` at ff_cold by 0.02 ns (1.183 to 1.201 ns), while a run of the latter took 27 s of
analysis instead of 73 s. The chain benches (`link`, `cmti`, `power`) now run at 100 ps; `sens`
keeps 10 ps, since it reads carrier peaks. The model's decks were tried at 100 ps too, but its
oscillator run then read the kick 4.81 and 4.65 mV on its two bursts at tt (2.19 and 2.28 mV at
ss_cold), outside the agreement the model asks of them (full run on 34b0915), so they keep 10 ps.

## The rebuilt comparator follows the first pulse late after power-up

With the ramps at the slow corners, the output rose 70 ns after the first data edge that follows
the ramps (1.0505 us in, 1.1205 us out at ss_cold), so `powerup` counted one early high at ss_hot
and ss_cold (extracted core, 34b0915 with the bench at 2.6 us). The high side's bias only wakes
at 1.03 to 1.05 us there, after the ramps end. The comparator's pmos reference `pbias`, mirrored
from one 20 uA unit, then had to slew about 400 um of L 1 um pfet gates, which took about 75 ns,
and the settle delay, charged from the same node, ended inside the first data pulse.

A latch that opened the output gate only while `det` was low was tried first (schematic). With
the one-unit mirror it kept the output low through that pulse, but the output then first followed
the rise at 2.05 us, so `powerup_ready` read 2.057 us at ss_hot and ss_cold, over its 2 us. With the
four-unit mirror below, ss_cold was ready at 1.057 us, but ss_hot still read 2.057 us, because
there the settle delay ended 2 ns after `det` had risen on the carrier. The latch was taken out.

The mirror is now four units (`XMbn` 16/1 um, `XMbp` 32/1 um, the same current density), so
`pbias` settles in about 20 ns and the comparator is working before `rdy` rises. `powerup` is
ready at 1.062 us at ss_cold and 1.070 us at ss_hot with no early high (extracted core,
d764272), and 1.055 and 1.054 us at tt and ff_cold on the schematic. The mirror adds 60 uA.

## The model's runs set the longest run of CI

On two cores (`taskset -c 0,1`, so `signoff` runs two at a time), a whole `.ci/run` on 133e203
summed 138.4 core-minutes, within the 180 that CI may take, but the `growth_log` fault's rerun of
`model` took 354 s at its slowest corner, over the 5 minutes a run may take, because the three
planted faults rerun their benches side by side. A `model` run is three transients at a 10 ps
TMAX (the transmitter's start-up, the receiver's envelope and a short chain), kept there since a
100 ps TMAX moved the kick outside the model's agreement. At a 20 ps TMAX the carrier's own
truncation error still sets the step inside a burst, and against the 10 ps runs of 133e203 the
kick moved by under 1.8 % at every corner (4.619 against 4.618 mV at tt, 1.861 against 1.893 mV
at ss_hot), the chain's delays by under 0.06 ns, `model_delay` from 0.360 to 0.371 ns and `ber`
from 231.9 to 229.6 decades at ss_cold (four corners, schematic cells with the extracted core,
four runs side by side on a shared machine). A run took 91 to 121 s instead of 150 to 186 s.

## The supply monitor read ok while its bias started

The first `hs_uvlo` had an 8 um long input pair on a mirror load, with `ok` taken from the mirror's
output through an inverter. On a slow ramp at tt, `nb` came up at 1.2 V and the pair's inversion
charge, which grows with L squared, pushed both pair drains above vdd. The mirror stayed off for
0.6 us while the output side of the pair pulled `o1` low, and `ok` was high from 1.21 to 1.22 V
of supply. The pair is now 2 um long and 128 um wide, it is connected so that a starved mirror
leaves `o1` low, and the second stage compares `o1`'s branch with a copy of the mirror's own
current, so that `x` falls only once `o1` rises above `dg`. Shown by the slow ramp of `uvlo`
at the four corners (one rise and one fall).

## A collapsed comparator read ok at ss, -40 C

At ss_cold the constant-gm loop keeps running down to about 0.7 V, but the first stage runs out
of headroom below 1.2 V, where `o1` and `dg` meet. With nothing else on `x`, the second stage then
read ok, and on the falling ramp `ok` rose again at 1.04 V and made three more edges down to
0.81 V. A weak keeper (three 20 um lvt pfets in series, 0.4 uA at tt) now holds `x` high
whenever both stages are dead. Shown by the slow ramp of `uvlo` at ss_cold, which runs down
to 0 V.

## The keeper on okb lost to leakage at 125 C

With only the long keeper pulling `okb` up, `okb` sat at 0.38 V at ss_hot while the supply rose
from 0.7 to 1.0 V, so `ok` followed the supply from 0.82 to 0.97 V, before the bias had started.
`okb` now also has the nand's own pfet on `y`, which pulls it up hard whenever the comparator
reads not ok. Shown by the slow ramp of `uvlo` at ss_hot.

## The low-side monitor chattered at its rising threshold

In `ls_uvlo` the nand's foot first took its gate from the switched local bias `nbl`, which only
the small pass transistor ties to `nb`. Each `ok` edge moved the foot's drain and kicked the tail
current through that gate, and on the slow ramp `ok` rose, fell 30 to 70 ns later and rose again
(ss_cold and ff_cold, side 1). The foot now sits on `nb`, which carries the bias's 50 fF, and only
the tail takes `nbl`. Shown by the slow ramp of `uvlo` at ss_cold and ff_cold, side 1.

## A 1:8 pnp pair multiplied the comparator's offset by 20

With eight pnps against one, the trip moved by 19.8 mV of supply per mV of offset at the
comparator's inputs, because the branch with the dVbe resistor changes its current less than
the other one, and the mismatch spread of V_on was 10.7 mV at tt. A 1:24 array gives 1.5 times
the dVbe and 14.5 mV per mV. Shown by the divider and branches alone with an ideal comparator
(DC sweep at tt).

## A 16 um mirror made the monitor's power-up slow

With a 16 um by 16 um mirror the spread of V_on was 8 to 11 mV, but the mirror's 2.9 pF gate took
the 2 uA tail about 0.6 us to slew once the bias had started, and after a 1 us ramp to 1.62 V at
ss_cold `ok` rose only at 2.2 us, later than the 2 us the channel has to follow. The mirror is
now 8 um by 8 um (0.7 pF), and `ok` rises 1.09 to 1.62 us after the ramp starts (ff_cold to
ss_hot). The spread of V_on, as sigma over 10 samples, now reads 4 to 19 mV over the corners and
two draws. Shown by `uvlo_powerup` at the four corners.

## The monitor falls 70 to 270 ns after a dip

When the supply dropped from its full level to 1.0 V in 10 ns, `ok` fell 74 ns after the dip
started at ss_cold and 215 to 269 ns at the other corners, against the 50 ns or so that the
channel leaves it. Three parts were slow. The pair's 0.9 pF gates behind 48 kohm at b made
`b - a` settle with about 45 ns, so a dip to 20 mV under V_off took some 200 ns just to turn
`b - a` negative. The first stage then pulled `o1` from near vdd down to `dg` with the tail's
differential current, about 0.3 uA at 15 mV and 125 C. The mirror's 0.7 pF gate added a pole near
70 ns.

This is fixed on 10311dc. The reference, the divider and the hysteresis scheme stay, at 0.6
times the resistance. Speed-up capacitors from the divider's top give each gate its share of a
supply step at once. A regular-Vt pair of 64 um2 behind lvt cascodes drives resistor loads
(gain 12, 5 ns pole), followed by a second resistor-loaded stage, a mirror stage and a Schmitt
inverter. On `uvlo_powerup` (schematic, nominal), `ok` falls 14 to 31 ns after the supply crosses
V_off on a dip to 1.0 V and 20 to 33 ns on a dip to 20 mV under V_off, stays high through a dip to
20 mV above V_off, and rises 0.78 to 1.02 us after a 1 us ramp starts, which is 34 to 108 ns after
the supply crosses V_on (tt, ss_hot, ss_cold and ff_cold, both sides). The high side at ss_hot is
the slowest rise, because `hs_bias` is still settling there. At tt each monitor draws 14.6 uA with
`ok` high, and the rows of `uvlo` hold on three draws of 10 samples.

## Standby through the input inverter alone left the carrier on too long

The first standby gate pulled `inb` high through a 1 um pfet while the input nfet's foot opened,
so `data` and then `key` fell. From `en` falling to `key` falling took 0.67 ns at tt against
0.25 ns from a data fall (a block deck of `ls_bias` and `tx_key` into 100 fF), and `out` fell
6.94 ns after `en`, later than the link's own falling delay of 6.56 ns. The cause was a small
pull-up fighting the keeper's nfet on a node loaded by the input pair. `en` now also enters the
ready gate, a nand of `rdy` and `en` with its own 6 um pfet onto `rdyb`, and the enable
inverter's nfet is 3 um. `key` then falls 0.22 ns after `en` at tt and 0.50 ns at ss_cold,
against 0.25 and 0.52 ns after a data fall. A 4 um pfet was tried first and matched the data
fall to within 3 ps, which left `out` after `en` level with the link's falling delay at ss_cold
(9.577 against 9.576 ns).
With the 6 um pfet, `out` falls 6.47 to 6.51 ns after `en` at tt, 9.53 to 9.55 ns at ss_cold
and 5.28 to 5.29 ns at ff_cold, against the link's falling delays of 6.55, 9.58 and 5.33 ns
(`standby` and `link`, extracted core).

## The standby pull-up lost to the keeper at ss_cold

With the pull-up on `inb` cut to 0.42 um, `standby` at ss_cold with the data held high drew
35 uA asleep. The operating point had `inb` at 0.48 V, held there by the keeper's nfet against
the pull-up, with the data inverter conducting. The pull-up is now 2 um, which holds `inb` at
`vdd` at every corner (0.06 nA at ss_cold). The input pair was then widened to 1.7 and 9.6 um,
so the key delays of `bias_block` stay within 2 ps of the cell without standby.

## The standby bench saw the receiver's comparator start high

At ss_hot, `standby` counted one early high in both runs. The output was high at the operating
point and fell 3.9 ns later, with no carrier and the low side asleep. The operating point left
the comparator's hysteresis undecided there, and the receiver settled by itself. `cmti`, which
also starts from an operating point, lands on the low state at ss_hot (data low, checked on
133e203). The bench now counts early highs from 20 ns on.

## Wider divider strings kept their slow tail

The first faster divider halved every resistor by doubling its width. After a dip to 20 mV under
V_off, `s` was still 5 mV above its final level 30 ns later. A string's distributed RC depends
only on its length for a given sheet, and the lower string was 1400 um of 0.35 um poly, about
67 ns end to end. The strings now stay at 0.35 um and are 0.6 times as long, and `s` is within
1 mV after 20 ns (hs_uvlo on hs_bias at tt, before the speed-up capacitors).

## Speed-up capacitors against the pair's gates missed at the corners

Capacitors from the divider's top to each gate were first sized against the pair's own gate
capacitance. Sized right at tt, they left `b - a` positive for 18 ns after the supply crossed
V_off at ff_cold, and the next size up made `ok` fall on a dip that ended 20 mV above V_off at
ss_hot and ff_cold. The mim corners (+-11 %) run opposite to the gate's, and the first stage's
Miller charge made the gates' share follow its gain. Each gate now has 0.13 pF of mim to vss
beside it, the pair has cascodes, and the capacitors sit 1 to 4 % short of the full share at
every corner. Shown by `uvlo_powerup`, whose third dip ends 20 mV above V_off.

## Large mim at the gates slowed the power-up at ss_cold

With 0.84 pF of mim beside each gate, `ok` rose at 1.17 us at ss_cold. Before the pnps
conduct, `s` follows the supply, and all the capacitance on the gates' side charges through
Rt, which left the divider 80 mV behind the supply at 1.39 V. 0.13 pF is enough to set the
capacitors' share, and brings the rise back to 0.99 us (hs_uvlo on hs_bias, 1 us ramp).

## A regular-Vt mirror collapsed the third stage at ss, -40 C

On a dip to 1.0 V at ss_cold, the third stage's regular-Vt pmos mirror ran out of headroom, its
pair pulled `x` low, and `ok` stayed high through the whole 300 ns dip. The mirror is lvt now,
and `ok` falls 31 ns after the supply crosses V_off there (`uvlo_powerup`).

## A keeper of long pfets held x at half the supply at 125 C

With the first monitor's keeper (three 20 um pfets) on `x` and no second stage to pull it up,
`x` sat at half the supply at ss_hot before the bias started, and `ok` followed the supply up to
1.05 V on the 1 us ramp. The keeper's channel is a large capacitance to vss, and the pull-ups
there are nanoamps. The keeper is gone. The output mirror is 1.5 times its diode and `x` has
its capacitance to vdd.

## The later stages woke first and read their own offset

On the slow ramp of `uvlo`, single mismatch samples read `ok` for 4 to 100 ns at 1.25 V, just as
the bias started, because a later stage was running while the first was not and read its own
offset. Four causes were found in turn. The second and third tails had been degenerated to
start early (tt, high side). The low side passed nb to the first tail through a 0.42 um nfet on
`en`, which at 1.25 V could not lift the tail's gate past 0.6 V (tt, low side). The first tail
had to discharge 0.6 pF of the pair's capacitance by 0.2 V before any current reached the loads
(ff_cold, high side). And `x` fell with `dx` while the third tail woke before its mirror (tt and
ss_hot, high side). Every tail is now a plain mirror on nb itself, 0.75 Mohm keeps 0.25 uA in
the first pair before nb starts, and `y` is a Schmitt inverter with 5 fF from `x` to vdd.
Shown by `uvlo` at the four corners with seeds 1, 2 and 3, no extra edge.

## The hysteresis switches' kick reversed the decision on a slow ramp

With a plain inverter on `x`, one low-side sample at ff_cold made two extra edges at V_on on the
slow ramp of `uvlo` (seed 3). As `ok` rose, the hysteresis switches lifted `s` by 13 mV, the
cascodes on `s` pulled both first-stage outputs down by 15 mV, and the second stage's mismatch
turned that into 4 mV against the decision while `x` still sat at the inverter's threshold. The
Schmitt inverter on `x` now holds `y` through the kick. Shown by `uvlo` with seeds 1, 2 and 3.

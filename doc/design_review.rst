Design review
=============

The plan was reviewed before any circuit existed (R1 to R14), the first chain was reviewed
when it landed (C1 to C11), and the signed-off channel was reviewed before the receiver was
rebuilt (D1 to D11, with D12 found on the monitors since). Each finding is listed once below
with the run or test that shows it today. "Full run" is the ``signoff run signoff/giliso.toml``
whose table is in the README, with the receiver core extracted. A bench named alone was run
with ``signoff sim signoff/giliso.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The preamplifier's DC offset reaches the max detector as if it were carrier, lowering
       the threshold towards an always-on sample.
     - High
     - ``rx_pre`` is AC-coupled into ``rx_det``, every follower gate is biased from one node, and
       the stages have no gain at DC (C9).
     - Full run, ``sens`` at 10 samples and 4 corners prints env - ref at zero carrier
       (-2.0 to 1.5 mV); ``no_false_detect`` 0 in all 40 samples.
   * - R2
     - The release trip was not budgeted, so a sample can stay high after its first burst.
     - High: the high-side switch stays on.
     - Both trips are budgeted at every corner and held by the rows ``trip_rise`` and
       ``trip_fall`` (C3).
     - Full run, ``trip_fall`` 3.9 mV at ss_cold (mean - 3 sigma, at least 3 mV); ``sens.false_detects`` 0 in every sample.
   * - R3
     - Two resistor-loaded stages give 12 to 15 dB at 2.8 GHz, not 20 dB.
     - High
     - Three stages, the gain held over the carrier's band by the row ``pre_gain``.
     - Full run, ``pre_gain`` 22.8 to 28.5 dB over 2.5 to 3.1 GHz (schematic of ``rx_pre``); the extracted ``rx_pre`` alone gives 21.5 to 26.2 dB.
   * - R4
     - The carrier's mode was not named, and the upper mode can carry.
     - High
     - The carrier is the lower mode, with the dots at lp and sp and the primary tuned below the
       secondary (R13).
     - ``pre_ac`` prints both modes with the cells; full run, ``link.carrier_ghz``
       2.62 to 2.94 GHz; ``carrier_split_low`` and ``carrier_split_high`` (C8).
   * - R5
     - The free pair rings down for about 5.5 ns, so the pulse-width budget fails.
     - High
     - A pfet quench across lp/ln while ``key`` is low.
     - Full run, ``pwd`` 1.1 to 2.0 ns with the carrier at 225 to 506 mV at the receiver input.
   * - R6
     - The start-up seed and the simulator set the delay, not the circuit.
     - Medium
     - Two-quadrature kT/C seeds in both tanks at the ``key`` edge, trapezoidal integration,
       chgtol 1e-16. Since the designed kick at the key edge (decision 8) every burst starts from
       a seed 37 to 471 times the kT/C sigma, so the zero-seed control now starts on time by
       design; it stays listed as ``seed_control``.
     - ``link --at seed_scale=0`` and ``--at seed_scale=10`` at tt, extracted: tPLH 7.585 and
       7.588 ns against 7.585 ns seeded.
   * - R7
     - The common-mode test passed by symmetry.
     - High
     - The ``cmti`` row holds also with the barrier split 105/95 fF; ``ref`` is a replica
       detector fed from the ap/an midpoint.
     - Full run, ``cmti`` at 4 corners, both data levels, both directions and both splits.
   * - R8
     - A bias stuck at zero passes the power and loop-gain rows.
     - High
     - Start-up that conducts at DC while the loop current is low; no loop gain is printed under
       1 uA; ``power`` prints only with the pattern carried and both biases up.
     - Full run, ``bias_ls_start``, ``bias_hs_start``, ``bias_ls_loop``, ``bias_hs_loop``.
   * - R9
     - The power-up row passed trivially with the input held low.
     - Medium
     - The data toggles as 1 MHz PWM through the ramps.
     - Full run, ``powerup_low`` and ``powerup_ready``.
   * - R10
     - A delay model that sums separately measured segments misses by 2 ns.
     - Medium
     - The model reads each edge at the receiver's own trips: growth from the replayed seed to
       the rising trip, quenched decay from the full carrier to the falling trip, and the
       receiver's lags measured on a burst with the same growth and decay, so release and
       ring-down are never summed as separate segments.
     - Full run, ``model_delay`` 0.30 to 0.67 ns against a two-burst chain run with the same
       seeds at each corner; the fault ``growth_log`` fails it; ``tests/test_model.py``.
   * - R11
     - The bit-error criterion assumed one Gaussian sample a bit.
     - Medium
     - The error rate counts the Rayleigh noise envelope's crossings of the rising trip at
       Rice's rate over its rms bandwidth (about 2 GHz, so some 200 chances a bit), Gaussian
       crossings at ``env``/``ref``, false falls with the carrier on, and start-up misses
       against the delay limit.
     - Full run, ``ber`` 13.2 decades at ss_cold, set by start-up misses; ``tests/test_noise.py``.
   * - R12
     - The plan had no simulation budget.
     - Medium
     - One transient a sample in ``sens``, ``cmti`` from a settled state, short idles.
     - ``.ci/run`` prints the wall time of every bench (C11).
   * - R13
     - With the dies at opposite capacitance corners the oscillator runs in the upper mode.
     - High
     - The primary is tuned below the secondary (0.89 and 0.74 pF).
     - Full run, ``carrier_split_low`` and ``carrier_split_high`` (C8).
   * - R14
     - The power-up count missed false highs that start while the data is high.
     - High
     - Every output rise before the ready instant counts, plus one for an output already high;
       a second bench holds the data low.
     - ``make check``; full run, ``powerup_low`` and ``powerup_held_low``.
   * - C1
     - ``bias_hs_loop`` was open as a tool fault, but the gap was in the locked row.
     - Low
     - The locked row carries its reason.
     - Full run, ``bias_hs_loop`` at every corner.
   * - C2
     - A 1 kV ramp in 20 ns at ff_cold with the 105/95 split gave output pulses of 1.3 and 1.8 ns.
       Reading ap - an showed two paths: a 1.65 mV differential step amplified to 37 mV by the
       DC-coupled stages, and the pair's upper mode at 3.8 GHz rung by each corner of the ramp
       (19 mV peak at the input for about 1 ns). The 10 ns ramp adds a 0.7 V common-mode ring at
       10 to 16 GHz that the replica follows only in part.
     - High
     - The stages are band-limited below the carrier (C9), which cleared the 20 ns ramp. A 3 ns
       pulse filter in ``rx_cmp``, equal on both edges, clears the 10 ns ramp.
     - Full run, ``cmti`` and ``cmti_stretch`` at every corner.
   * - C3
     - The falling trip at ap/an was 37 to 120 mV over 10 samples at tt, mean - 3 sigma about
       10 mV.
     - High: a sample can hold ``out`` high after a burst.
     - A larger offset current Io (13 uA against 3.5 uA of hysteresis), won in the schematic.
     - Full run, ``trip_rise`` and ``trip_fall`` (10 samples, every corner).
   * - C4
     - A failing corner printed no figure, and the bit grid started at t = 0.
     - Medium
     - The grid starts at the first input edge; ``errors`` is printed before the figures a lost
       edge voids.
     - ``make check`` (lost pulse, shifted idle, worst picks in both orders).
   * - C5
     - Seeds were drawn at 300 K at every corner.
     - Low
     - The seed sources scale with sqrt(T/300.15 K) from the circuit temperature.
     - ``link`` prints ``seed_gain``, 0.881 at ss_cold and 1.152 at ss_hot.
   * - C6
     - The 15-bit pattern was named as a 15-stage sequence.
     - Low
     - It is PRBS4 in code and documents.
     - ``giliso/stimulus.py``
   * - C7
     - Two review tables.
     - Low
     - This table is the only one.
     - This file.
   * - C8
     - The carrier at opposite die corners had no row.
     - Medium
     - Bench ``carrier_mode`` scales every MIM of each die's cells by 0.9 and 1.1 and the
       reverse, and runs one burst of the whole chain.
     - Full run, ``carrier_split_low`` and ``carrier_split_high``: 2.58 to 2.97 GHz.
   * - C9
     - The preamplifier's own offset can starve its last stage.
     - Medium
     - Each stage has one tail a side and a capacitor between the sources, so it has no gain at
       DC. The row ``band`` holds 20 dB less gain at 300 MHz than at 2.8 GHz.
     - Full run on 34b0915, ``band`` judged inside the extracted core: 21.6 dB at its worst
       corner (ss_hot), with the stages' source capacitors at 7 um.
   * - C10
     - Drawn leaves alone leave the wiring between them unchecked, and one MIM across sp/sn puts
       its whole bottom plate on sn.
     - Medium
     - ``rx_core`` is drawn as one cell with its leaves and wires; the tuning MIM is two
       anti-parallel halves; the coil's wire estimate is in ``top/rx.sp``.
     - ``signoff run signoff/rx_core.toml``: ``drc``, ``lvs`` and ``pex`` pass; every chain row of
       the full run uses the extracted core.
   * - C11
     - The simulation budget was spent.
     - Medium
     - One transient a run (``powerup`` and ``powerup_held``), fewer extracted fingers, the KLU
       solver for transients, a shorter ``link``.
     - ``.ci/run`` prints the wall time of every run, faults and ``rx_core`` included: the full
       run on 2fa4272, held to two cores, sums 156.2 core-minutes, longest run 291 s (``link``).
   * - D1
     - The comparator took ten times its budget: 5.6 to 11.4 ns against 1.2 ns, setting the
       worst delay (17.4 ns at ss_cold) and leaving ``ber`` 1.2 decades inside its limit.
     - High
     - ``rx_cmp`` rebuilt by current density at the same input-pair area, a pulse filter of two
       complementary RC nodes, and a designed kick in ``tx_osc``.
     - Rows ``cmp_rise`` and ``cmp_fall`` (``cmp_block``, 10 samples at each corner), ``delay``,
       ``delay_fast``, ``delay_typ`` and ``ber_margin`` in the full run.
   * - D2
     - The tank's crest forward-biases the quench pfets' drains against their n-well at ff, hot.
     - Low
     - The quench pfets get their own n-well ring inside a p-tap ring when ``tx`` is drawn.
     - Not shown yet: ``tx`` is not drawn.
   * - D3
     - The channel has no supply monitor, so ``out`` stays high with ``vdd_hs`` at 1.0 V.
     - High
     - Decision 9: ``hs_uvlo`` and ``ls_uvlo`` are built and meet their window on their own
       biases, and the low side has its standby pin. The monitors are not yet wired into the
       channel (D8).
     - Rows ``uvlo_*`` in the full run; ``brownout`` is not built and stands in
       ``signoff/pending``.
   * - D4
     - The datasheet's provenance named a machine path.
     - Low
     - The run is named by its command and commit only.
     - ``tests/test_datasheet.py`` checks the provenance line for the command, the commit and no
       absolute path.
   * - D5
     - The trip rows sat on one mismatch draw, with under 1 mV of margin on another.
     - Medium
     - ``trip_rise`` tightened to 24 mV and ``trip_fall`` to 3.3 mV, 10 % inside the former
       limits, on the configuration's draw. The redrawn core's new draw took ``trip_fall`` to
       3.05 mV, so the hysteresis current is now about 5 uA.
     - Full run, and ``sens --seed 2`` at ss_hot and ss_cold (22.18 and 3.98 mV, design notes).
   * - D6
     - A filter sized on today's false pulses lands near 5.5 ns at ss_cold, because ``ref``
       follows a fifth of the slew's fast common mode and ``env`` nearly all of it.
     - Medium
     - ``ref`` cannot follow a 5 to 6 GHz common mode without loading ap/an, which three recorded
       attempts show (design notes). The filter's rising edge is sized from the longest false
       pulse at its input on the extracted core (1.22 ns at ff_cold), and its falling edge is
       shorter, since no dropout reaches it with the data high. A damper on the secondary's
       common mode halves that pulse and is not built.
     - ``make pulses`` (recorded in the design notes), ``cmti_200`` in the full run.
   * - D7
     - The falling edge never has 20 mV of overdrive: at the -3 sigma sample it has about 9 mV.
     - Medium
     - The comparator's falling delay is shown at each sample's own falling trip.
     - Row ``cmp_fall`` (``cmp_block`` releases env - ref from 150 mV to zero, 10 samples at
       each corner).
   * - D8
     - The monitor's ``ok`` would bypass the settle delay: a supply returning in 10 ns moves
       env - ref for about 20 ns, and a V_on near 1.60 V is crossed after the first data edge.
     - High
     - V_on at most 1.55 V at mean + 3 sigma, shown on the monitors' own bench. The gating
       (``ok`` AND ``rdy`` ahead of the settle delay, and on ``key``) is not built. The
       monitors were rebuilt for speed first: on ``uvlo_powerup`` (nominal, schematic) ``ok``
       now rises 0.78 to 1.02 us after a 1 us ramp starts and falls 14 to 31 ns after the
       supply crosses V_off on a 10 ns dip (design notes).
     - Rows ``uvlo_on``, ``uvlo_off``, ``uvlo_hyst`` and ``uvlo_chatter`` (``uvlo``, 10 samples
       at each corner, both sides; on the rebuilt monitors, ``signoff sim ... uvlo`` on
       f046c5a: V_on at most 1.526 V, V_off at least 1.325 V, hysteresis at least 80.6 mV).
       The gating and ``brownout`` stand in ``signoff/pending``.
   * - D9
     - Standby on ``tx_key`` alone would leave 0.2 mA, and the start-up would fight a loop held
       off.
     - Medium
     - ``en`` into ``ls_bias`` (supply sense opened, start-up injector's source lifted to vdd,
       loop gates to vdd, ``nb`` to vss), ``tx_key`` (input inverter cut off, ``key`` held low)
       and ``tx_osc`` (re-mirror off); ``hs_bias`` keeps its core device for device.
       ``ls_uvlo`` has ``en`` but is not in the channel yet.
     - Rows ``standby_ua``, ``standby_ua_hot``, ``standby_exit`` and ``standby_exit_early``
       (``standby`` on the whole channel, data high and toggling). Every node's standby level is
       written by the bench's operating point (``standby_nodes.raw``), and the datasheet gives
       the levels off the rails from the full run; no row judges them.
   * - D10
     - New rows would overrun CI.
     - Medium
     - A budget of 180 core-minutes for the whole of CI, read on two cores; the model's
       transients at a 20 ps step; thresholds on the monitor alone; ``standby`` as one short run
       a case from its operating point; ``brownout`` not built yet.
     - The wall-time table that ``.ci/run`` prints, faults and ``rx_core`` included: 156.2
       core-minutes in the full run on 2fa4272 on two cores (``uvlo`` 5.3, ``standby`` 10.3 and
       the monitor's fault 10.4 of them), longest run 291 s; ``model`` runs took 136 s at most
       instead of 186 s.
   * - D11
     - Sensitivity is shown at 2.8 GHz only, while the carrier runs at 2.6 to 2.9 GHz.
     - Low
     - The trip rows' margins of D5 cover the falling trip's loss at 2.6 GHz.
       ``carrier_split_*`` is not run on a drawn transmitter, since ``tx`` is not drawn.
     - ``trip_rise`` and ``trip_fall`` in the full run; the drawn channel is not built.
   * - D12
     - On a slow supply ramp from zero, ``ok`` can pulse high well below V_on while ``rdy``
       is low.
     - Medium
     - Documented: ``ok`` is valid only with ``rdy``; D8's gating (not built) takes both.
     - None: ``uvlo`` passes 1.25 V in 1 us.

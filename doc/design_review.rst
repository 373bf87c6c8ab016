Design review
=============

Cases from a second review of the plan that held when run.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - With equal tanks of 0.83 pF and the dies at opposite capacitance corners (low side -10 %,
       high side +10 %), the two coupled modes show the same impedance at lp/ln (289 against 288
       ohm), and the upper mode near 3.67 GHz, storing less energy, grows faster and can carry.
     - High: the carrier leaves the band where sensitivity is shown.
     - The primary is tuned below the secondary (0.89 pF across lp/ln, 0.74 pF across sp/sn).
       The lower mode is then 2.80 GHz, and at the worst opposite corners the lower mode keeps
       381 ohm against 215 ohm. A row limiting the carrier frequency at opposite corners waits
       for the oscillator and preamp cells and stands in the pending list.
     - ``make ac`` (pair with tank stand-ins)
   * - The power-up count of false highs looked only at output rises while the delayed input was
       low, so a false high starting while the data is high passed.
     - High: the high-side switch can turn on during power-up.
     - The count takes every output rise before the ready instant, whatever the input level,
       plus one for an output already high; a run with data held low through the ramps is
       added. The counting rule is in ``giliso.measure.early_highs``; the bench is not built
       yet and stands in the pending list.
     - ``make check`` (``test_early_high_counted_whatever_the_input``)

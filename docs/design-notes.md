# Design notes

## Equal tanks let the upper mode win across dies

With both tanks at 0.83 pF, a low-side die at -10 % capacitance and a high-side die at +10 % give
the two coupled modes nearly the same impedance at lp/ln (289 and 288 ohm at 2.76 and 3.67 GHz).
The upper mode stores less energy for the same voltage, so it would start first. The cause is
that the mode margin came only from the coupling, which a die-to-die detuning cancels. The fix is
to tune the primary below the secondary (0.89 pF and 0.74 pF totals), which keeps the lower mode
ahead by 381 to 215 ohm at the worst opposite corners. Shown by `make ac` on the pair with ideal
tank capacitances.

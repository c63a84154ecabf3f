Reference step stopped at fast with the reference at zero
==========================================================

Failure
-------

After the bias change of the LFP bias note, ``signoff sim signoff/idac.toml reference_step --corner fast`` stopped at 27.7 us, while the reference was off and the core emptied, with "Timestep too small ... trouble with node rin". The run at slow and typical, and the LFP range's bench at every corner, finished.

Cause
-----

The bench's reference falls from 1 uA to exactly zero at 2 us. Its diode-connected NMOS pair (rin on top of ra) then carries no current at all, and rin drifts down on its own leakage, a node whose conductance falls toward zero as it goes. At ff and 70 °C gear integration shrank the step on it until it stopped. This was judged from the node that ngspice named and from the three hand runs below, not proven from the matrix.

Attempts and fix
----------------

Hand runs of the built fast deck (copied to a scratch folder, the kit's start-up file, one thread) all finished with the same figures: trapezoidal integration in place of gear, steps of 0.2 us at most in place of 1 us, and a reference that falls to 1 pA in place of zero each gave a peak of 1.00372 times the final supply current (28.533 uA) and an empty-core current of 0.377 uA. The benches of both ranges now take the 1 pA floor, a millionth of iref and far below the leakage of the empty core, which leaves the step the bench is written for. Runs after the fix (``signoff sim``, nominal, extracted array, the rest schematic): reference_step 1.145, 1.125 and 1.004 at slow, typical and fast, lfp_reference_step 1.034, 1.007 and 1.000 (limits 1.25 and 1.5).

Function, range-change and power-up benches
-------------------------------------------

The ``function``, ``lfp_function``, ``range_change`` and ``powerup`` benches ramped the supply with the reference at exactly zero and started it later. In the review of the LFP range, ``range_change`` at slow stopped on mismatch sample 2, 1.245 us into the supply ramp, with a time step too small at rin, the same empty node as above. These benches now start the reference from the same 1 pA floor.

The floor alone did not cure the range change. With it, ``signoff sim signoff/idac.toml range_change --corner slow --samples 10 -j 3`` stopped on sample 7 at 1.244 us, again at rin, while the other nine finished. A hand run of the built deck of sample 7 stopped at the same time. The same deck run only to 4 us finished, and so did the full deck with breakpoints every 100 ns for its first 20 us, through the supply ramp and the reference start (settling 17.29 us, peak ratio 1.016). The range-change bench now has those breakpoints. As above, the cause was judged from the node that ngspice named and from these hand runs: gear integration can stall on the reference's nearly empty diode while the supply ramps, depending on the steps it happens to take there. The function benches step by 50 ns at most, and the power-up bench ramps over 1 ms. The records at slow under mismatch after the change are in the note on start records.

Ten picoamperes for the empty core
----------------------------------

After the trickle into vswh was added (the start spike note), ``make crossings`` stopped ``reference_step`` at 28.6 us and ``start_dump`` at 26.0 us at the crossing of fast transistors with the low supply (ff, 1.08 V, 70 C), both with a time step too small at rin while the core emptied on the 1 pA floor. The same two benches at that crossing finished with a floor of 10 pA and of 100 pA alike (``signoff sim crossings/idac_crossings.toml reference_step start_dump --corner fast_low_supply``, nominal, extracted array, the rest schematic): reference_step 1.0057 and 1.0057, start_dump 0.0088 and 0.0088 LSB, with an empty-core current of 0.376 uA. The benches that empty the core (``reference_step``, ``lfp_reference_step`` and ``start_dump``) now hold the reference at 10 pA, 1e-5 of iref and still far below that leakage. The benches that ramp the supply keep the 1 pA floor above.

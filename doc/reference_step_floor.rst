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

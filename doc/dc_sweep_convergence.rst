DC sweep convergence
====================

Failure
-------

The linearity bench steps the code voltage through 256 codes in one DC sweep. At most steps Newton iteration from the previous code's solution did not converge, and ngspice fell back to dynamic gmin stepping at each of them. The first full sweep at typical took 8 minutes on one thread, against the 15 to 20 s planned.

Cause
-----

The failure needs the whole core. A single unit with its switch, the decoder alone, and the core with vbp, vcas and vswh held by ideal sources all step without gmin stepping. The core with its own bias and a stepped on input does not, with a diode load, a resistor load or a 1 kohm load alike. Relaxed tolerances (reltol up to 1e-2, vntol up to 1e-2, abstol up to 1e-6), more iterations (itl2 up to 1000), rshunt, larger gmin, pivoting options, smaller input steps with ramped pin levels, and intermediate codes that only add bits did not remove it. The exact mechanism was not found. The results are not affected, since every point converges in the end and the transfer is smooth (DNL 0.002 LSB at typical).

Fix
---

The deck runs with ``.options klu noopiter itl2=10``. KLU roughly halves the points that need gmin stepping, and a short iteration limit hands over to gmin stepping early. A full sweep now takes about 4.5 minutes on one thread at typical. This remains far above the plan's estimate, and sets the CI run time, since the dnl and inl rows run 11 sweeps at each of three corners.

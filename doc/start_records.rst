Start records at slow under mismatch
====================================

These records hold the benches that start the reference, each run once outside CI at slow under ten mismatch samples, on the circuit with the trickle into vswh (the bias note) and with the reference's 1 pA floor and the range-change bench's breakpoints (the reference-step floor note). The array is extracted and the rest is schematic. A sample is the kit's mismatch draw with the seed of its number, the same draw in every bench. The runs were:

- ``signoff sim signoff/idac.toml function --corner slow --samples 10 -j 3``
- ``signoff sim signoff/idac.toml range_change --corner slow --samples 10 -j 3``
- ``signoff sim signoff/idac.toml start_dump --corner slow --samples 10 -j 3``

.. list-table::
   :header-rows: 1

   * - Sample
     - function, worst error (LSB)
     - function, reset error from 15 us (LSB)
     - function, full scale (uA)
     - range_change (us)
     - range_change_peak
     - start_dump (LSB)
   * - nominal
     - 0.020
     - 0.020
     - 25.403
     - 17.38
     - 1.0138
     - 0.0090
   * - 1
     - 0.269
     - 0.021
     - 26.662
     - 16.52
     - 1.0094
     - 0.0095
   * - 2
     - 0.153
     - 0.020
     - 25.651
     - 16.98
     - 1.0108
     - 0.0090
   * - 3
     - 0.050
     - 0.019
     - 24.027
     - 17.96
     - 1.0159
     - 0.0083
   * - 4
     - 0.084
     - 0.019
     - 24.222
     - 18.21
     - 1.0181
     - 0.0085
   * - 5
     - stopped, see below
     - –
     - –
     - 16.65
     - 1.0097
     - 0.0094
   * - 6
     - 0.153
     - 0.020
     - 25.389
     - 17.24
     - 1.0126
     - 0.0088
   * - 7
     - 0.099
     - 0.020
     - 26.462
     - 17.29
     - 1.0158
     - 0.0094
   * - 8
     - 0.245
     - 0.020
     - 25.994
     - 17.23
     - 1.0145
     - 0.0091
   * - 9
     - 0.250
     - 0.019
     - 24.521
     - 17.43
     - 1.0132
     - 0.0088
   * - 10
     - 0.114
     - 0.019
     - 24.835
     - 17.55
     - 1.0141
     - 0.0086

Every finished sample meets the limits of the rows (function 0.5 LSB, range_change 200 us, range_change_peak 1.25, start_dump 0.5 LSB). Under mismatch the function bench's worst error comes from the written codes, against their own endpoint line, and no longer from the reset window, which reads 0.019 to 0.021 LSB in every finished sample.

The function bench stopped on sample 5 at 35.9953 us, just as the code pins change 5 ns ahead of the write at 36 us, with a time step too small at irefpin, the reference's output. The same sample stopped at 36 us before the start circuit and the floor were changed. Hand runs of the built deck of sample 5 to 40 us stopped at the same time as it stands, and passed that point with any one of trapezoidal integration, reltol of 5e-5, trtol of 1, or a largest step of 25 or 10 ns. The whole deck with reltol of 5e-5 gave a worst error of 0.147 LSB, a reset error of 0.020 LSB and full scale of 26.517 uA (``measure.function`` on its record, as the sign-off reads it). The bench itself is unchanged, since no single setting was shown to cure the stall rather than move it.

The start_dump column was run with the reference's 1 pA floor. Since the crossings the benches that empty the core hold it at 10 pA (the reference-step floor note), and the sign-off run of a clean clone that the README quotes, with that floor, gave start_dump_mismatch 0.0083 to 0.0095 LSB over the same ten samples at slow.

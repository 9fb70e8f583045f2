Trim codes of 32 mismatch samples at tt, make tester on 2026-12-23 (transistors with the drawn integrator extracted, engine RTL against the model's trim view, 2174 s on eight cores beside other runs):

.. list-table::
   :header-rows: 1

   * - Code
     - Samples
   * - 31
     - 4
   * - 32
     - 12
   * - 33
     - 8
   * - 34
     - 7
   * - 35
     - 1

.. list-table::
   :header-rows: 1

   * - Offset (mV)
     - Least
     - Most
     - Sigma
     - Worst magnitude
   * - untrimmed
     - -3.815
     - +1.610
     - 1.205
     - 3.815
   * - after trim, at 27 C and 1.2 V
     - -0.396
     - +0.827
     - 0.382
     - 0.827

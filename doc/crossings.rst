Crossings
=========

The signed-off corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. Each block's shortest bench was also run once at the
crossings that the specification's ranges allow. These runs sit outside CI. Their configuration is
crossings/kappa.toml, which includes signoff/kappa.toml and adds four corners, and ``make
crossings`` runs the access, sensitivity, retention and start-up benches there without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd, temperature
     - Passives
     - vpp
   * - ss_cold_high
     - ss
     - 1.32 V, -40 C
     - wcs
     - 2.3 V
   * - ff_hot_low
     - ff
     - 1.08 V, 105 C
     - bcs
     - 2.5 V
   * - ss_fast_passives
     - ss
     - 1.08 V, -40 C
     - bcs
     - 2.3 V
   * - ff_slow_passives
     - ff
     - 1.32 V, 105 C
     - wcs
     - 2.5 V

Results
-------

All figures below come from ``signoff sim crossings/kappa.toml`` on the circuit as committed with
this note, with the sense strip extracted from its layout and every other block on the schematic.
The access, retention and start-up figures are from one ``make crossings`` run. The sensitivity
figures are from a second run of that bench alone at all four corners, after the fix described at
the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - word line to output (ns)
     - 4.38
     - 4.45
     - 4.57
     - 4.42
   * - 25 mV reads in error (8 reads)
     - 0
     - 0
     - 0
     - 0
   * - applied signal (mV)
     - 24.96 to 25.15
     - 24.99 to 25.07
     - 24.98 to 25.05
     - 24.97 to 25.09
   * - residual coupling (mV)
     - 4.4
     - 4.8
     - 5.1
     - 6.4
   * - held one (V)
     - 1.176
     - 1.009
     - 1.012
     - 1.238
   * - held zero (V)
     - -0.009
     - 0.023
     - -0.002
     - 0.026
   * - held one's signal (mV)
     - 172.3
     - 146.1
     - 128.5
     - 201.5
   * - held zero's signal (mV)
     - 149.7
     - 85.8
     - 105.1
     - 117.0
   * - highest low line at start-up (V)
     - 0.026
     - 0.024
     - 0.031
     - 0.021

Every row holds at every crossing. The bitlines end compensation 49 to 130 mV below vbl here.

What the crossings found
------------------------

- Before the drivers were widened, access at ss_fast_passives took 5.40 ns, and the same slow
  sense showed at ss_cold on the drawn strip (5.34 ns). The drivers became 2u/1u, and ss_cold is a
  signed-off corner, so access_time covers the case from then on (design notes, slow sense at
  ss_cold on the drawn strip).
- At ff_slow_passives the sensitivity bench's secant was ill-conditioned for one cell and the
  applied signal came out at 23.53 mV. The bench was mended (design notes), and the figures above
  are from the mended bench.

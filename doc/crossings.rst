Crossings
=========

The corners of the specification pair slow devices with high passives and fast
devices with low ones, each at one end of the supply and temperature ranges.
The crossings pair them the other way. We run the ac, noise, stability and wake
benches at three of them, from ``crossings/bacwin_crossings.toml``, which holds
the binding rows of those benches and stays outside ``signoff/`` so that CI
does not run it. The fourth crossing of the specification, slow and cold, is
the locked corner ss_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Why it is run
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 85 C
     - low
     - least overdrive for the fast devices, with their most leakage
   * - ss_hot_low_rc
     - ss
     - 1.71 V
     - 85 C
     - low
     - least gm into the least load resistance
   * - ff_cold_high_rc
     - ff
     - 1.89 V
     - -40 C
     - high
     - most gain, with the largest drop across R_L

Results
-------

From ``make crossings`` (``signoff run crossings/bacwin_crossings.toml``), on
the schematic of the four blocks with their estimated wire loads, with the
input network chosen by the chi sweep (Ls 0.250 nH, Lg 3.147 nH, Lsh 2.511 nH)
and CHARGE_CYCLES = 7. The run ended SIGNOFF PASS, so no row misses at a
crossing. The least count that settles is printed by the wake bench
(``least_charge_cycles``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low_vdd
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - Least gain in band
     - at least 10 dB
     - 16.02 dB
     - 15.49 dB
     - 16.76 dB
   * - Greatest S11 in band
     - at most -7 dB
     - -9.71 dB
     - -8.96 dB
     - -9.79 dB
   * - Greatest noise figure in band
     - at most 5.5 dB
     - 3.47 dB
     - 3.69 dB
     - 2.08 dB
   * - Least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 32.9
     - 46.9
     - 33.7
   * - Greatest Rollett delta
     - at most 1
     - 0.687
     - 0.694
     - 0.655
   * - Supply current in power-down
     - at most 2 uA
     - 0.0026 uA
     - 0.0010 uA
     - 0.0009 uA
   * - Enable to READY, current settled
     - at most 200 ns
     - 180.39 ns
     - 180.42 ns
     - 180.38 ns
   * - Least CHARGE_CYCLES that settles
     -
     - 3
     - 4
     - 4
   * - Supply current on
     -
     - 8.95 mA
     - 9.52 mA
     - 9.24 mA

The mismatch samples and the ESD bench were not run at the crossings. The
ESD bench is a DC run on the pair alone, whose worst corners are the locked
cold ones.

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

From ``make crossings`` (``signoff run crossings/bacwin_crossings.toml``), with
the ESD pair, the core and the follower simulated from their extracted layouts
and the bias block from its schematic, the input network chosen by the chi
sweep (Ls 0.400 nH, Lg 2.856 nH, Lsh 2.331 nH) and CHARGE_CYCLES = 7. The run
took 3 minutes and ended SIGNOFF PASS, so no row misses at a crossing. The
least count that settles was printed by the wake bench
(``least_charge_cycles``), which now leaves it to the wake_count bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low_vdd
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - Least gain in band
     - at least 10 dB
     - 15.65 dB
     - 15.60 dB
     - 16.60 dB
   * - Greatest S11 in band
     - at most -7 dB
     - -12.23 dB
     - -11.12 dB
     - -12.29 dB
   * - Greatest noise figure in band
     - at most 5.5 dB
     - 3.47 dB
     - 3.74 dB
     - 2.08 dB
   * - Least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 24.9
     - 32.7
     - 23.8
   * - Greatest Rollett delta
     - at most 1
     - 0.750
     - 0.790
     - 0.684
   * - Supply current in power-down
     - at most 2 uA
     - 0.0041 uA
     - 0.0023 uA
     - 0.0024 uA
   * - Enable to READY, current settled
     - at most 200 ns
     - 180.39 ns
     - 180.43 ns
     - 180.38 ns
   * - Least CHARGE_CYCLES that settles
     -
     - 3
     - 4
     - 4
   * - Supply current on
     -
     - 9.13 mA
     - 9.11 mA
     - 9.46 mA

The mismatch samples and the ESD bench were not run at the crossings. The
ESD bench is a DC run on the pair alone, whose worst corners are the locked
cold ones. Before the blocks were drawn the same run on the schematic, with
estimated wire loads and the first chi (Ls 0.25 nH), also passed, with a least
gain of 15.49 dB and a worst S11 of -8.96 dB, both at ss_hot_low_rc.

Crossings of the ranges
=======================

The corners of the specification pair slow transistors with slow passives,
cold and at 2.5 V, and fast with fast, hot and at 3.6 V. The specification's
ranges also allow the crossings below, and each block's shortest bench was run
once at each of them, without mismatch, with the drawn ota from its
extraction. The corners are defined in benches/crossings.toml and the runs are
made by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - VIN
     - VDDL
     - Temperature
   * - slow_cold_high
     - ss
     - wcs
     - 3.6 V
     - 1.32 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - 2.5 V
     - 1.08 V
     - 85 C
   * - ss_bcs
     - ss
     - bcs
     - 2.5 V
     - 1.08 V
     - -40 C
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 85 C

The figures below are from the run of ``make crossings`` at commit 65b2aa4,
with the release sink of stage2 as a current mirror. The phase margin at no
load is a second run of the stability bench at each crossing with the load at
zero. Every row of the specification and of the project that these benches
feed was met at every crossing, and the comparator made no wrong decision in
its bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_high
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - ota open-loop gain (ota_gain.gain_dB)
     - at least 70 dB (ota)
     - 83.4
     - 76.6
     - 82.6
     - 79.1
   * - offset before trim at mid code (offset.offset_mV)
     - at most 20 mV
     - 0.72
     - 0.66
     - 0.51
     - 0.85
   * - smaller one-sided trim range (offset.span_mV)
     - at least 20 mV
     - 24.7
     - 24.9
     - 20.4
     - 26.0
   * - trim LSB at the input (offset.lsb_mV)
     - 
     - 0.79
     - 0.80
     - 0.66
     - 0.84
   * - comparator decision time (comparator.decision_ns)
     - 
     - 8.0
     - 13.6
     - 13.1
     - 8.8
   * - comparator kickback (comparator.kickback_mV)
     - 
     - 28.1
     - 35.7
     - 24.3
     - 40.2
   * - calsw break before make (calsw.bbm_ns)
     - 
     - 15.2
     - 31.7
     - 24.8
     - 20.1
   * - OUT1 held past the falling clock edge (calsw.reset_overlap_ns)
     - 
     - 141
     - 79
     - 96
     - 128
   * - load regulation (loadreg.delta_mV)
     - at most 3 mV
     - 0.37
     - 0.24
     - 0.56
     - 0.20
   * - lowest phase margin over 0.1 to 10 mA at 2.5 V and 3.6 V (stability.pm_deg)
     - at least 45 deg
     - 65.4
     - 61.8
     - 66.8
     - 62.8
   * - lowest phase margin at no load, 2.5 V and 3.6 V (stability.pm_deg)
     - at least 45 deg
     - 62.0
     - 59.0
     - 64.2
     - 64.7
   * - PSRR at 100 kHz, 10 mA (psrr.psrr_100k_dB)
     - at least 50 dB, stretch
     - 58.7
     - 59.3
     - 57.3
     - 57.0
   * - PSRR at 1 MHz, 10 mA (psrr.psrr_1meg_dB)
     - at least 40 dB
     - 46.0
     - 54.6
     - 51.7
     - 51.0
   * - load-step recovery, worst edge (load_step.recovery_us)
     - at most 50 us
     - 31.4
     - 32.7
     - 32.6
     - 26.2
   * - load-step peak, either edge (load_step.peak_mV)
     - at most 15 mV
     - 8.2
     - 8.8
     - 7.9
     - 8.9


Note that the trim range at ss_bcs is 20.4 mV, close to its limit of 20 mV,
with an LSB of 0.66 mV against 0.80 mV at the other crossings. This crossing
sets the margin of trim_span, and it is not among the corners that CI runs.

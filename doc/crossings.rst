Crossings of the specification's ranges
=======================================

The specification's corners (tt, slow and fast) hold the process, the passives, the control rail, the
input voltage and the temperature together. The ranges also allow the combinations between them,
so before the corners count as closed we run each block's shortest testbench once at four
crossings, outside CI. Every figure below comes from the schematic (signoff sim --schematic),
and is judged against the row of the specification or of the project that uses it. A row is
judged at every crossing where its bench and its operating point (its at) match the run, whatever
corners it names, because no crossing is one of the specification's corners.

This file is written by make crossings from the runs, so it should not be edited by hand.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors
     - Capacitors
     - VCTL (V)
     - Temperature (C)
     - VIN (V)
   * - slow_hot
     - ss
     - wcs
     - wcs
     - 1.08
     - 85
     - 3.0
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.08
     - 85
     - 3.0
   * - slow_fast_passives
     - ss
     - bcs
     - bcs
     - 1.08
     - -20
     - 3.0
   * - fast_slow_passives
     - ff
     - wcs
     - wcs
     - 1.32
     - 85
     - 3.6

The power stage, the ramps and the PWM comparators act only inside the converter, so their
shortest testbench is the converter at 200 mA. Each block is run by these testbenches:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks
     - Set by the run
   * - converter
     - power_stage, ramp, pwm_comparator
     - iload = 0.2
   * - enable_low
     - power_stage
     - vin = 3.6
   * - error_amp_loop
     - error_amp
     -
   * - ea_offset
     - error_amp
     -
   * - noise
     - error_amp
     -
   * - balance_offset
     - balance_core, vt_string
     -
   * - cmfb_loop
     - balance_core, vt_string
     -

The load step, the balance step and the converter at 30 and 100 mA are not run here.
The mismatch rows (ea_offset_mismatch, vcf_error_mismatch) bound the spread of 30 samples, and
we run no samples here, so their figure below is the offset without mismatch. Meeting the limit
is then necessary but not sufficient. enable_low runs at VIN 3.6 V, the operating point of its
rows, at every crossing.

Runs
----

The circuits are those of commit a35832e.
The work tree had no uncommitted changes under cells or benches.

The whole run took 26.7 min of wall time with 3 runs at once, and 57.2 min of ngspice CPU time over 28 runs that printed their cost.
The configuration that the runs use is written to build/crossings/crossings.toml. It takes the
cells, SPICE settings and testbenches of the project's configuration and none of its rows, and
includes the crossing corners from benches/crossings.toml.

Summary
-------

Every run completed and every figure met its row.

The worst figure of each row over the crossings, and the crossings where a failed run left it unjudged:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Crossing
     - Status
     - Not judged at
   * - regulation
     - -24 to 24
     - -11.928
     - mV
     - fast_slow_passives
     - met
     -
   * - ripple
     - at most 10
     - 9.4587
     - mV
     - fast_slow_passives
     - met
     -
   * - ripple_stretch (stretch)
     - at most 5
     - 9.4587
     - mV
     - fast_slow_passives
     - missed
     -
   * - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - 2.9577
     - V
     - fast_hot_low
     - met
     -
   * - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - 2.3489
     - V
     - fast_slow_passives
     - met
     -
   * - enable_low_q1
     - at most 3
     - 1.4878
     - V
     - fast_hot_low
     - met
     -
   * - enable_low_q2
     - at most 3
     - 2.2985
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q3
     - at most 3
     - 0.49869
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q4
     - at most 3
     - 0.49506
     - V
     - slow_fast_passives
     - met
     -
   * - error_amp_phase_margin
     - at least 45
     - 89.362
     - deg
     - fast_hot_low
     - met
     -
   * - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - 1.193
     - mV
     - slow_hot
     - met
     -
   * - output_noise (named for tt and slow)
     - at most 60
     - 30.134
     - uV
     - slow_hot
     - met
     -
   * - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - 12.646
     - mV
     - fast_slow_passives
     - met
     -
   * - cmfb_phase_margin
     - at least 50
     - 57.529
     - deg
     - fast_hot_low
     - met
     -

slow_hot
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/slow_hot/converter``
     - 0
     - 785
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_hot/enable_low``
     - 0
     - 72
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/balance_offset``
     - 0
     - 2
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - first_top
     - 0.47326
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.20487
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.44364
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.2041
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0013202
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.4978
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.4978
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4979
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.33005
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00030824
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00028542
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.2045
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.2039
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.5074
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.5071
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.9879
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.1128
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.61494
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - 4.056
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 1.3202
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 1.3202
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - met
   * - converter
     - vcf_error_mv
     - -2.153
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - 0.006
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 72.524
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - -0.0016865
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.29791
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.012493
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.6782
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6508
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.6993
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.7075
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.4807
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.5419
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.551
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.3238
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.6993
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.7075
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8154
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.9296
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.3597
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.85548
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.3787
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.2237
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.42383
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.42142
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2213
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.42142
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8171
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.2673
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.3597
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.85548
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.1914e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -80.551
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 12.991
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 82.137
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 99.449
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.1914
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2012
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -146.73
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 1.193
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 146.73
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 30.134
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 20.089
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5018
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.7501
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 1.81
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 1.81
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 22.752
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 1.8702e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -106.1
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 3.3721
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.012975
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 73.904
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 18.702
     - MHz
     -
     -
     - no row here

fast_hot_low
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/fast_hot_low/converter``
     - 0
     - 727
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_hot_low/enable_low``
     - 0
     - 75
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/balance_offset``
     - 0
     - 2
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - first_top
     - 0.49632
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.1585
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.40699
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1989
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0070478
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.4953
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.4959
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4947
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.3261
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00032307
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00029915
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1952
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.2019
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.5099
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.5076
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.988
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.0973
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.60201
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -1.059
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 7.0478
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 7.0478
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - -4.729
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -1.175
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 76.868
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.014471
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.31436
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.015208
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.9577
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6253
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.5572
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.7415
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.6697
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.6535
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.7541
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.3475
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.9577
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.7415
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.808
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.9708
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.336
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.93162
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.4878
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1247
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.3249
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.31232
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1121
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.31232
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8103
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.1972
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.336
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.93162
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.8476e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -90.638
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 12.89
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 84.272
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 89.362
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.8476
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2011
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -216.14
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 1.118
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 216.14
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 28.374
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 18.916
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5033
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.0717
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 3.271
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 3.271
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 13.933
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.5714e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -122.47
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 4.3303
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.010705
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 57.529
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 25.714
     - MHz
     -
     -
     - no row here

slow_fast_passives
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/slow_fast_passives/converter``
     - 0
     - 769
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_fast_passives/enable_low``
     - 0
     - 73
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/balance_offset``
     - 0
     - 2
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/cmfb_loop``
     - 0
     - 2

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - first_top
     - 0.47017
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.14642
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.38995
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.2059
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0023402
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.4948
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.4946
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4949
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.30295
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00029772
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00027567
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.2061
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.2048
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.5076
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.5069
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.9889
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.101
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.60629
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - 5.941
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 2.3402
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 2.3402
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - met
   * - converter
     - vcf_error_mv
     - -5.23
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - 0.25
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 78.553
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - -0.0037875
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.29118
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.015507
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.8202
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6353
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.5904
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.7848
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.601
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.6199
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.6851
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.3815
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.8202
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.7848
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8211
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.9435
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.43
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.84137
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.305
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.2985
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.49869
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.49506
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2949
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.49506
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8211
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.333
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.4301
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.84137
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 4.0075e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -78.827
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 17.571
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 84.403
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 101.17
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 4.0075
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2004
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -300.71
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 0.444
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 300.71
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 23.699
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 15.799
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.5014
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.9346
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 1.381
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 1.381
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 25.15
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.699e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -114.4
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 4.0121
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.010475
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 65.598
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 26.99
     - MHz
     -
     -
     - no row here

fast_slow_passives
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Exit
     - Wall (s)
   * - converter
     - ``signoff sim build/crossings/crossings.toml converter --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --at iload=0.2 --out build/crossings/runs/fast_slow_passives/converter``
     - 0
     - 876
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_slow_passives/enable_low``
     - 0
     - 78
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/error_amp_loop``
     - 0
     - 1
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/ea_offset``
     - 0
     - 1
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/balance_offset``
     - 0
     - 2
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/cmfb_loop``
     - 0
     - 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Unit
     - Row
     - Limit
     - Status
   * - converter
     - first_top
     - 0.504
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.22215
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.50078
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1881
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0094587
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.8074
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.8074
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.8074
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.32202
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00041776
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00031649
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1835
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1924
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.819
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.8185
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 3.5901
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.4031
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.59571
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -11.928
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 9.4587
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 9.4587
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 7.388
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -0.059
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 78.766
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.020769
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.33102
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.014528
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.7064
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.9225
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.7443
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.9964
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 2.0113
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 2.3489
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 2.2096
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.7025
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.7443
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 2.3489
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8059
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 2.0952
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.4227
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.92245
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.4692
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1396
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.33983
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.33089
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1307
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.33089
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8102
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.1989
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.4227
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.92245
     - V
     -
     -
     - no row here
   * - error_amp_loop
     - crossover_hz
     - 2.8785e+06
     - Hz
     -
     -
     - no row here
   * - error_amp_loop
     - phase_at_crossover
     - -73.251
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_gain
     - 28.958
     -
     -
     -
     - no row here
   * - error_amp_loop
     - dc_loop_phase
     - 81.567
     -
     -
     -
     - no row here
   * - error_amp_loop
     - phase_margin_deg
     - 106.75
     - deg
     - error_amp_phase_margin
     - at least 45
     - met
   * - error_amp_loop
     - crossover_mhz
     - 2.8785
     - MHz
     -
     -
     - no row here
   * - ea_offset
     - fb_null
     - 1.2008
     -
     -
     -
     - no row here
   * - ea_offset
     - vc_slope
     - -326.2
     -
     -
     -
     - no row here
   * - ea_offset
     - vout_offset_mv
     - 0.822
     - mV
     - ea_offset_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -24 to 24
     - met
   * - ea_offset
     - fb_gain
     - 326.2
     -
     -
     -
     - no row here
   * - noise
     - vout_noise_uvrms
     - 28.324
     - uV
     - output_noise (named for tt and slow)
     - at most 60
     - met
   * - noise
     - input_noise_uvrms
     - 18.883
     - uV
     -
     -
     - no row here
   * - balance_offset
     - vcf_null
     - 1.8126
     -
     -
     -
     - no row here
   * - balance_offset
     - vd_slope
     - -1.9929
     -
     -
     -
     - no row here
   * - balance_offset
     - vcf_error_mv
     - 12.646
     - mV
     - vcf_error_mismatch (3sigma of 30 samples, named for tt, slow and fast)
     - -100 to 100
     - met
   * - balance_offset
     - vcf_setpoint_error_mv
     - 12.646
     - mV
     -
     -
     - no row here
   * - balance_offset
     - dda_gain
     - 25.908
     -
     -
     -
     - no row here
   * - cmfb_loop
     - crossover_hz
     - 2.2561e+07
     - Hz
     -
     -
     - no row here
   * - cmfb_loop
     - phase_at_crossover
     - -112.06
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_gain
     - 3.3225
     -
     -
     -
     - no row here
   * - cmfb_loop
     - dc_loop_phase
     - -0.0095577
     -
     -
     -
     - no row here
   * - cmfb_loop
     - phase_margin_deg
     - 67.94
     - deg
     - cmfb_phase_margin
     - at least 50
     - met
   * - cmfb_loop
     - crossover_mhz
     - 22.561
     - MHz
     -
     -
     - no row here

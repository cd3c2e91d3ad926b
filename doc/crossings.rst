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

The circuits are those of commit f493994.
The work tree had no uncommitted changes under cells or benches.

The whole run took 25.5 min of wall time with 3 runs at once, and 59.5 min of ngspice CPU time over 28 runs that printed their cost.
The configuration that the runs use is written to build/crossings/crossings.toml. It takes the
cells, SPICE settings and testbenches of the project's configuration and none of its rows, and
includes the crossing corners from benches/crossings.toml.

Summary
-------

These runs failed or missed a row:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Blocks
     - Failure
   * - slow_hot
     - converter
     - power_stage, ramp, pwm_comparator
     - row regulation missed: -86.241 mV against -24 to 24
   * - slow_hot
     - converter
     - power_stage, ramp, pwm_comparator
     - row ripple missed: 48.071 mV against at most 10
   * - fast_hot_low
     - converter
     - power_stage, ramp, pwm_comparator
     - row ripple missed: 11.576 mV against at most 10
   * - slow_fast_passives
     - converter
     - power_stage, ramp, pwm_comparator
     - row ripple missed: 16.244 mV against at most 10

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
     - -86.241
     - mV
     - slow_hot
     - missed
     -
   * - ripple
     - at most 10
     - 48.071
     - mV
     - slow_hot
     - missed
     -
   * - ripple_stretch (stretch)
     - at most 5
     - 48.071
     - mV
     - slow_hot
     - missed
     -
   * - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - 2.7334
     - V
     - fast_slow_passives
     - met
     -
   * - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - 2.3428
     - V
     - fast_slow_passives
     - met
     -
   * - enable_low_q1
     - at most 3
     - 1.485
     - V
     - fast_slow_passives
     - met
     -
   * - enable_low_q2
     - at most 3
     - 2.3003
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q3
     - at most 3
     - 0.50047
     - V
     - slow_fast_passives
     - met
     -
   * - enable_low_q4
     - at most 3
     - 0.49926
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
     - 697
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_hot/enable_low``
     - 0
     - 75
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/error_amp_loop``
     - 0
     - 2
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_hot --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_hot/ea_offset``
     - 0
     - 2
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
     - 3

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
     - 0.47254
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.20412
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.44389
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1138
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.048071
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.7238
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.6469
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.8007
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.29287
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00029904
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00027689
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1385
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.0904
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.6101
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.8445
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.9892
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.9224
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 1.1956
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -86.241
     - mV
     - regulation
     - -24 to 24
     - missed
   * - converter
     - ripple_mvpp
     - 48.071
     - mV
     - ripple
     - at most 10
     - missed
   * - converter
     - ripple_mvpp
     - 48.071
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 223.76
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - 153.77
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 100.25
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.070967
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.2918
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.014905
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.0504
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.8847
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.0852
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 0.026079
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 0.1393
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.8571
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.6712
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.5059
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.0852
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.8847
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
     - 1.9442
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.3595
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.85882
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.3844
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.2221
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.42219
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.41572
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2156
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.41572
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
     - 2.2662
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.3595
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.85882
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
     - 894
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_hot_low/enable_low``
     - 0
     - 70
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/error_amp_loop``
     - 0
     - 2
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/ea_offset``
     - 0
     - 2
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/balance_offset``
     - 0
     - 3
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner fast_hot_low --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_hot_low/cmfb_loop``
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
     - 0.4956
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.15774
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.40736
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1902
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.011576
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.4493
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.4477
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4477
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.42271
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00032016
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.00029645
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.185
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1961
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.4555
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.4802
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 2.9844
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.2488
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.79913
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -9.832
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 11.576
     - mV
     - ripple
     - at most 10
     - missed
   * - converter
     - ripple_mvpp
     - 11.576
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - -50.664
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -0.05
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 62.526
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.042341
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.31238
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.015934
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.5463
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6241
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.6031
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.6935
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.4997
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.7765
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.6992
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.3048
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.6031
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.7765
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
     - 1.9822
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.3361
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.93547
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.4713
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1222
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.32234
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.32883
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1287
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.32883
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
     - 2.1959
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.3361
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.93547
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
     - 870
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/slow_fast_passives/enable_low``
     - 0
     - 71
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/error_amp_loop``
     - 0
     - 2
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/ea_offset``
     - 0
     - 2
   * - noise
     - ``signoff sim build/crossings/crossings.toml noise --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/noise``
     - 0
     - 1
   * - balance_offset
     - ``signoff sim build/crossings/crossings.toml balance_offset --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/balance_offset``
     - 0
     - 3
   * - cmfb_loop
     - ``signoff sim build/crossings/crossings.toml cmfb_loop --corner slow_fast_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/slow_fast_passives/cmfb_loop``
     - 0
     - 3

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
     - 0.46963
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.14597
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.39065
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1932
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.016244
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.469
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.4715
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.4679
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.324
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00029656
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.0002746
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.2031
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1881
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.4987
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.4904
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
     - 2.2905
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.8216
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -6.774
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 16.244
     - mV
     - ripple
     - at most 10
     - missed
   * - converter
     - ripple_mvpp
     - 16.244
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - -30.966
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -3.57
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 65.276
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - -0.041298
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.29097
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.016377
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.5388
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.6337
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.6831
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.7553
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 1.5731
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 1.7278
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 1.7157
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.3986
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.6831
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 1.7553
     - V
     - switch_vgs_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - enable_low
     - q1_fall
     - 1.8212
     -
     -
     -
     - no row here
   * - enable_low
     - q2_fall
     - 1.9462
     -
     -
     -
     - no row here
   * - enable_low
     - q3_fall
     - 2.4298
     -
     -
     -
     - no row here
   * - enable_low
     - q4_fall
     - 0.84561
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.3008
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.3003
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.50047
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.49926
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.2991
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.49926
     - V
     -
     -
     - no row here
   * - enable_low
     - q1_vds_peak_v
     - 1.8212
     - V
     -
     -
     - no row here
   * - enable_low
     - q2_vds_peak_v
     - 2.3321
     - V
     -
     -
     - no row here
   * - enable_low
     - q3_vds_peak_v
     - 2.4298
     - V
     -
     -
     - no row here
   * - enable_low
     - q4_vds_peak_v
     - 0.84561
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
     - 836
   * - enable_low
     - ``signoff sim build/crossings/crossings.toml enable_low --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --at vin=3.6 --out build/crossings/runs/fast_slow_passives/enable_low``
     - 0
     - 81
   * - error_amp_loop
     - ``signoff sim build/crossings/crossings.toml error_amp_loop --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/error_amp_loop``
     - 0
     - 2
   * - ea_offset
     - ``signoff sim build/crossings/crossings.toml ea_offset --corner fast_slow_passives --schematic --samples 0 --seed 1 -j 1 --out build/crossings/runs/fast_slow_passives/ea_offset``
     - 0
     - 2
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
     - 3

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
     - 0.50344
     -
     -
     -
     - no row here
   * - converter
     - first_bottom
     - 0.22151
     -
     -
     -
     - no row here
   * - converter
     - ramp_high
     - 0.50617
     -
     -
     -
     - no row here
   * - converter
     - vout_mean
     - 1.1934
     -
     -
     -
     - no row here
   * - converter
     - vout_pp
     - 0.0062893
     -
     -
     -
     - no row here
   * - converter
     - vcf_mean
     - 1.8072
     -
     -
     -
     - no row here
   * - converter
     - vcf_early
     - 1.8072
     -
     -
     -
     - no row here
   * - converter
     - vcf_late
     - 1.8072
     -
     -
     -
     - no row here
   * - converter
     - pvin
     - 0.31185
     -
     -
     -
     - no row here
   * - converter
     - pctl
     - 0.00040127
     -
     -
     -
     - no row here
   * - converter
     - ictl
     - -0.000304
     -
     -
     -
     - no row here
   * - converter
     - vout_first
     - 1.1904
     -
     -
     -
     - no row here
   * - converter
     - vout_last
     - 1.1961
     -
     -
     -
     - no row here
   * - converter
     - vcf_first
     - 1.8181
     -
     -
     -
     - no row here
   * - converter
     - vcf_last
     - 1.8177
     -
     -
     -
     - no row here
   * - converter
     - vin_mean
     - 3.5905
     -
     -
     -
     - no row here
   * - converter
     - cfp_mean
     - 2.406
     -
     -
     -
     - no row here
   * - converter
     - cfn_mean
     - 0.59879
     -
     -
     -
     - no row here
   * - converter
     - vout_error_mv
     - -6.631
     - mV
     - regulation
     - -24 to 24
     - met
   * - converter
     - ripple_mvpp
     - 6.2893
     - mV
     - ripple
     - at most 10
     - met
   * - converter
     - ripple_mvpp
     - 6.2893
     - mV
     - ripple_stretch (stretch)
     - at most 5
     - missed
   * - converter
     - vcf_error_mv
     - 7.203
     - mV
     -
     -
     - no row here
   * - converter
     - vcf_drift_mv
     - -0.026
     - mV
     -
     -
     - no row here
   * - converter
     - efficiency_pct
     - 79.833
     - \%
     -
     -
     - no row here
   * - converter
     - stored_w
     - 0.013284
     - W
     -
     -
     - no row here
   * - converter
     - control_current_ma
     - 0.31854
     - mA
     -
     -
     - no row here
   * - converter
     - divider_ma
     - 0.014539
     - mA
     -
     -
     - no row here
   * - converter
     - q1_vds_peak_v
     - 2.6842
     - V
     -
     -
     - no row here
   * - converter
     - q1_vgs_peak_v
     - 1.9192
     - V
     -
     -
     - no row here
   * - converter
     - q2_vds_peak_v
     - 2.7334
     - V
     -
     -
     - no row here
   * - converter
     - q2_vgs_peak_v
     - 1.9962
     - V
     -
     -
     - no row here
   * - converter
     - q3_vds_peak_v
     - 2.0136
     - V
     -
     -
     - no row here
   * - converter
     - q3_vgs_peak_v
     - 2.3428
     - V
     -
     -
     - no row here
   * - converter
     - q4_vds_peak_v
     - 2.2119
     - V
     -
     -
     - no row here
   * - converter
     - q4_vgs_peak_v
     - 1.7057
     - V
     -
     -
     - no row here
   * - converter
     - switch_vds_peak_v
     - 2.7334
     - V
     - switch_vds_stress (stretch, bounded by a goal)
     - at most 3
     - met
   * - converter
     - switch_vgs_peak_v
     - 2.3428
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
     - 2.1071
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
     - 0.92742
     -
     -
     -
     - no row here
   * - enable_low
     - q1_vds_v
     - 1.485
     - V
     - enable_low_q1
     - at most 3
     - met
   * - enable_low
     - q2_vds_v
     - 2.1317
     - V
     - enable_low_q2
     - at most 3
     - met
   * - enable_low
     - q3_vds_v
     - 0.33184
     - V
     - enable_low_q3
     - at most 3
     - met
   * - enable_low
     - q4_vds_v
     - 0.31508
     - V
     - enable_low_q4
     - at most 3
     - met
   * - enable_low
     - cfp_v
     - 2.1149
     - V
     -
     -
     - no row here
   * - enable_low
     - cfn_v
     - 0.31508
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
     - 2.1976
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
     - 0.92742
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
